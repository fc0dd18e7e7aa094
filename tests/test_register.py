import math
import re

import pytest

from booquad import register
from booquad.benches import LOAD_SETTLE, WINDOW, WINDOW_START, host_frames


def rising_edges(host):
    return [time for time, level in host.lines["sclk"].changes if level == 1]


def replay(host):
    """Words loaded and edges clocked, as the register's frame takes them."""
    shifted, loads, reads = [], [], 0
    for edge in rising_edges(host):
        if host.lines["sload"].level(edge):
            loads.append(int("".join(map(str, shifted[-8:])), 2))
            shifted = []
        else:
            shifted.append(host.lines["sdi"].level(edge))
            reads += 1
    return loads, reads


def test_word_packs_cap_code_above_q_code():
    assert register.word(13, 4) == 0b01101100
    assert register.bits(0b01101100) == [0, 1, 1, 0, 1, 1, 0, 0]
    with pytest.raises(ValueError):
        register.word(32, 0)
    with pytest.raises(ValueError):
        register.word(0, 8)


def test_reset_word_matches_the_rtl():
    text = register.RTL.read_text()
    cap = re.search(r"RESET_CAP_CODE\s*=\s*5'd(\d+)", text)
    q_code = re.search(r"RESET_Q_CODE\s*=\s*3'd(\d+)", text)
    assert cap and q_code, "reset parameters not found in the RTL"
    assert (int(cap.group(1)), int(q_code.group(1))) == (register.RESET_CAP_CODE,
                                                          register.RESET_Q_CODE)


@pytest.mark.parametrize("landed", range(256))
def test_first_word_differs_from_landed_and_reset(landed):
    first = register.first_word(landed)
    assert first != landed
    assert first != register.RESET_WORD
    assert 0 <= first < 256


def test_first_word_flips_every_bit_of_the_typical_word():
    print("typical landing is the reset word")
    assert register.first_word(register.RESET_WORD) == 0b10010011


def test_frame_shifts_msb_first_and_strobes_on_the_ninth_edge():
    host = register.HostScript(sclk_hz=5e6)
    load_edge = host.load(0b10110010)
    edges = rising_edges(host)
    assert len(edges) == 9
    assert edges == pytest.approx([(index + 0.5) * 200e-9 for index in range(9)])
    assert [host.lines["sdi"].level(edge) for edge in edges[:8]] == [1, 0, 1, 1, 0, 0, 1, 0]
    assert [host.lines["sload"].level(edge) for edge in edges] == [0] * 8 + [1]
    assert load_edge == pytest.approx(edges[-1])
    assert host.time == pytest.approx(9 * 200e-9)
    assert host.lines["sload"].level(host.time) == 0


def test_data_changes_half_a_period_from_each_rising_edge():
    host = register.HostScript(sclk_hz=5e6)
    host.load(0b01010101)
    edges = rising_edges(host)
    for time, _ in host.lines["sdi"].changes + host.lines["sload"].changes:
        gap = min(abs(time - edge) for edge in edges)
        assert gap == pytest.approx(100e-9)


def test_pwl_points_have_real_edges():
    host = register.HostScript(sclk_hz=5e6)
    host.reset()
    points = host.lines["rst_n"].points(1.8, edge=3e-9)
    assert points[0] == (0.0, 1.8)
    expected = [(50e-9, 1.8), (53e-9, 0), (250e-9, 0), (253e-9, 1.8)]
    assert [time for time, _ in points[1:]] == pytest.approx([time for time, _ in expected])
    assert [level for _, level in points[1:]] == [level for _, level in expected]
    source = host.sources(1.8)[0]
    assert source.startswith("vhost_rst_n host_rst_n 0 pwl(0 1.8 5e-08 1.8 5.3e-08 0")


def test_edges_may_not_overlap():
    line = register.Line(0)
    line.set(10e-9, 1)
    line.set(11e-9, 0)
    with pytest.raises(ValueError):
        line.points(1.8, edge=3e-9)
    with pytest.raises(ValueError):
        line.set(5e-9, 1)


def test_reset_starts_high_and_falls():
    host = register.HostScript()
    host.reset()
    rst_n = host.lines["rst_n"]
    assert rst_n.initial == 1
    assert [level for _, level in rst_n.changes] == [0, 1]
    assert host.time > rst_n.changes[-1][0]


def test_readback_clocks_eight_edges_with_samples_before_each():
    host = register.HostScript(sclk_hz=5e6)
    samples = host.read()
    edges = rising_edges(host)
    assert len(edges) == len(samples) == 8
    for sample, edge in zip(samples, edges):
        assert edge - sample == pytest.approx(50e-9)
    assert not host.lines["sload"].changes


def test_bench_frames_load_both_words_before_the_window():
    host, checks, samples = host_frames(0b01101100)
    loads, reads = replay(host)
    assert loads == [0b10010011, 0b01101100]
    assert reads == 8 + 8 + 8
    assert [word for _, word in checks] == [0b10010011, 0b01101100, 0b01101100]
    last_load = rising_edges(host)[17]
    assert last_load + LOAD_SETTLE <= WINDOW_START
    assert checks[1][0] >= last_load + LOAD_SETTLE
    assert min(samples) > WINDOW_START + WINDOW
    assert checks[2][0] > max(samples)
    assert host.time > checks[2][0]


def test_bit_errors_against_half_the_supply():
    word = 0b01101100
    levels = [1.8 * bit for bit in register.bits(word)]
    assert register.bit_errors(levels, word, 0.9) == 0
    levels[0] = 1.2
    levels[7] = 0.95
    assert register.bit_errors(levels, word, 0.9) == 2
    assert register.read_word(levels, 0.9) == 0b11101101


def test_bit_errors_of_a_reversed_word():
    word = 0b01101100
    reversed_levels = [1.8 * bit for bit in reversed(register.bits(word))]
    assert register.bit_errors(reversed_levels, word, 0.9) == 4


@pytest.mark.parametrize("levels", [[0.0] * 7, [0.0] * 9, [0.0] * 7 + [math.nan]])
def test_bit_errors_refuse_a_bad_read(levels):
    with pytest.raises(register.RegisterError):
        register.bit_errors(levels, 0, 0.9)


def test_cosim_model_names_the_image_in_the_working_folder(tmp_path):
    line = register.cosim_model(tmp_path / "Run_27C" / "booquad_trim.vvp")
    assert line == '.model booquad_trim d_cosim simulation="ivlng" sim_args=["booquad_trim.vvp"]'
    with pytest.raises(register.RegisterError):
        register.cosim_model(tmp_path / "Booquad_trim.vvp")


def test_rtl_compiles_into_the_run_folder(tmp_path):
    image = register.compile_rtl(tmp_path)
    assert image == (tmp_path / "booquad_trim.vvp").resolve()
    assert image.stat().st_size > 0


def test_rtl_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module booquad_trim(input logic a; endmodule\n")
    with pytest.raises(register.RegisterError):
        register.compile_rtl(tmp_path, source=broken)
