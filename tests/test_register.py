import math
import re
import subprocess

import pytest

from booquad import register
from booquad.benches import LOAD_SETTLE, WINDOW, WINDOW_START, host_frames


def rising_edges(host):
    return [time for time, level in host.lines["sclk"].changes if level == 1]


def replay(host):
    """(word, observe) at each load, and edges clocked, as the register's frame takes them.

    Nine bits since the last load make a tester frame, whose first bit is observe;
    a load after any other count clears observe.
    """
    shifted, loads, reads = [], [], 0
    for edge in rising_edges(host):
        if host.lines["sload"].level(edge):
            observe = shifted[0] if len(shifted) == 9 else 0
            loads.append((int("".join(map(str, shifted[-8:])), 2), observe))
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


def test_tester_bits_put_observe_ahead_of_the_word():
    assert register.tester_bits(0b01101100, 1) == [1, 0, 1, 1, 0, 1, 1, 0, 0]
    assert register.tester_bits(0b01101100, 0) == [0, 0, 1, 1, 0, 1, 1, 0, 0]
    assert register.TESTER_BITS == 9


@pytest.mark.parametrize("observe", [2, -1, None, "1", 0.5])
def test_tester_bits_refuse_an_observe_that_is_not_a_bit(observe):
    with pytest.raises(ValueError):
        register.tester_bits(0, observe)


def test_tester_bits_refuse_a_word_out_of_range():
    with pytest.raises(ValueError):
        register.tester_bits(256, 1)


def test_tester_frame_shifts_nine_bits_and_strobes_on_the_tenth_edge():
    host = register.HostScript(sclk_hz=5e6)
    load_edge = host.load_tester(0b10110010, 1)
    edges = rising_edges(host)
    assert len(edges) == 10
    assert edges == pytest.approx([(index + 0.5) * 200e-9 for index in range(10)])
    assert [host.lines["sdi"].level(edge) for edge in edges[:9]] == [1, 1, 0, 1, 1, 0, 0, 1, 0]
    assert [host.lines["sload"].level(edge) for edge in edges] == [0] * 9 + [1]
    assert load_edge == pytest.approx(edges[-1])
    assert host.time == pytest.approx(10 * 200e-9)
    assert host.lines["sload"].level(host.time) == 0


def test_host_load_is_unchanged_beside_the_tester_frame():
    plain = register.HostScript(sclk_hz=5e6)
    plain.load(0b10110010)
    tester = register.HostScript(sclk_hz=5e6)
    tester.load_tester(0b10110010, 0)
    assert len(rising_edges(plain)) == 9
    assert len(rising_edges(tester)) == 10


@pytest.mark.parametrize("order, expected", [
    ("tester, host", [(0b10010011, 1), (0b01101100, 0)]),
    ("host, tester", [(0b01101100, 0), (0b10010011, 1)]),
])
def test_only_the_tester_frame_sets_observe_in_either_order(order, expected):
    host = register.HostScript()
    host.reset()
    for step in order.split(", "):
        if step == "tester":
            host.load_tester(0b10010011, 1)
        else:
            host.load(0b01101100)
    loads, _ = replay(host)
    assert loads == expected


def test_a_readback_ahead_of_a_tester_frame_makes_it_no_tester_frame():
    host = register.HostScript()
    host.reset()
    host.read()
    host.load_tester(0b10010011, 1)
    loads, reads = replay(host)
    assert reads == 17
    assert loads == [(0b10010011, 0)]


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


def test_read_with_observe_samples_sdo_with_sload_high_and_sclk_idle():
    host = register.HostScript(sclk_hz=5e6)
    host.load(0b01101100)
    samples = host.read(observe=True)
    edges = rising_edges(host)
    assert len(samples) == 9
    assert len(edges) == 9 + 8
    assert samples[:8] == pytest.approx([(9 + index + 0.25) * 200e-9 for index in range(8)])
    assert samples[8] == pytest.approx((9 + 8 + 0.75) * 200e-9)
    assert host.lines["sload"].level(samples[8]) == 1
    assert host.lines["sclk"].level(samples[8]) == 0
    assert all(edge < samples[8] - 150e-9 for edge in edges)
    assert host.lines["sload"].level(host.time) == 0
    assert host.time == pytest.approx((9 + 8 + 1) * 200e-9)
    loads, _ = replay(host)
    assert loads == [(0b01101100, 0)]


def test_read_observe_alone_clocks_nothing():
    host = register.HostScript(sclk_hz=5e6)
    sample = host.read_observe()
    assert not rising_edges(host)
    assert sample == pytest.approx(150e-9)
    assert [level for _, level in host.lines["sload"].changes] == [1, 0]


def test_bench_frames_set_observe_then_reload_before_the_window():
    host, checks, samples = host_frames(0b01101100)
    loads, reads = replay(host)
    assert loads == [(0b10010011, 1), (0b01101100, 0)]
    assert reads == 9 + 8 + 8
    assert [(word, observe) for _, word, observe in checks] == [
        (0b10010011, 1), (0b01101100, 0), (0b01101100, 0)]
    assert checks[0][0] > rising_edges(host)[9]
    last_load = rising_edges(host)[18]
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


def test_read_tester_takes_the_word_then_observe():
    levels = [1.8 * bit for bit in register.bits(0b01101100)] + [1.8]
    assert register.read_tester(levels, 0.9) == (0b01101100, 1)
    levels[-1] = 0.1
    assert register.read_tester(levels, 0.9) == (0b01101100, 0)


def test_read_tester_does_not_read_observe_first():
    levels = [1.8] + [1.8 * bit for bit in register.bits(0b01101100)]
    assert register.read_tester(levels, 0.9) == (0b10110110, 0)


@pytest.mark.parametrize("levels", [[0.0] * 8, [0.0] * 10, [0.0] * 8 + [math.inf],
                                    [0.0] * 8 + [None], [0.0] * 8 + ["high"]])
def test_read_tester_refuses_a_bad_read(levels):
    with pytest.raises(register.RegisterError):
        register.read_tester(levels, 0.9)


def test_high_bits_counts_levels_above_half_the_supply():
    assert register.high_bits([0.0, 1.8, 0.91, 0.89], 0.9) == 2
    assert register.high_bits([0.02], 0.9) == 0


@pytest.mark.parametrize("levels", [[], [0.0, math.nan], [None]])
def test_high_bits_refuse_a_bad_read(levels):
    with pytest.raises(register.RegisterError):
        register.high_bits(levels, 0.9)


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


def run_on_rtl(host, probes, folder):
    """Drive the RTL with the host's lines in Icarus; return (word, observe, sdo) at each probe."""
    blocks = []
    for name, line in host.lines.items():
        steps = [f"{name} = 1'b{line.initial};"]
        now = 0.0
        for time, level in line.changes:
            steps.append(f"#({(time - now) * 1e9:.4f}) {name} = 1'b{level};")
            now = time
        blocks.append("    initial begin " + " ".join(steps) + " end")
    assert list(probes) == sorted(probes), "probes must come in time order"
    steps, now = [], 0.0
    for time in probes:
        steps.append(f'#({(time - now) * 1e9:.4f}) $display("probe %b %b %b", '
                     "{cap_code, q_code}, observe, sdo);")
        now = time
    blocks.append("    initial begin " + " ".join(steps) + " $finish; end")
    bench = folder / "host_tb.sv"
    bench.write_text("`timescale 1ns / 1ps\n"
                     "module host_tb;\n"
                     "    logic rst_n, sclk, sdi, sload, sdo, observe;\n"
                     "    logic [4:0] cap_code;\n"
                     "    logic [2:0] q_code;\n"
                     "    booquad_trim dut (.*);\n" + "\n".join(blocks) + "\nendmodule\n")
    image = folder / "host_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "host_tb", "-o", str(image), str(register.RTL),
                    str(bench)], check=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True,
                            text=True).stdout
    rows = re.findall(r"^probe ([01x]{8}) ([01x]) ([01x])$", output, re.MULTILINE)
    assert len(rows) == len(probes), output
    return [(int(word, 2), int(observe), int(sdo)) for word, observe, sdo in rows]


def test_bench_frames_on_the_rtl(tmp_path):
    landed = 0b10110101
    host, checks, samples = host_frames(landed)
    probes = sorted([time for time, _, _ in checks] + samples)
    states = dict(zip(probes, run_on_rtl(host, probes, tmp_path)))
    assert [states[time][:2] for time, _, _ in checks] == [
        (word, observe) for _, word, observe in checks]
    assert [states[time][2] for time in samples] == register.bits(landed)


@pytest.mark.parametrize("order, expected", [("tester, host", 0), ("host, tester", 1)])
def test_observe_read_on_the_rtl_in_either_order(tmp_path, order, expected):
    host = register.HostScript()
    host.reset()
    for step in order.split(", "):
        if step == "tester":
            host.load_tester(0b10010011, 1)
        else:
            host.load(0b01101100)
    samples = host.read(observe=True)
    states = run_on_rtl(host, samples, tmp_path)
    word = 0b01101100 if expected == 0 else 0b10010011
    assert [sdo for _, _, sdo in states[:8]] == register.bits(word)
    assert states[8] == (word, expected, expected)


def test_tester_frame_after_a_readback_on_the_rtl(tmp_path):
    host = register.HostScript()
    host.reset()
    host.read()
    host.load_tester(0b10010011, 1)
    states = run_on_rtl(host, [host.read_observe()], tmp_path)
    assert states == [(0b10010011, 0, 0)]
