import math
import shutil
import subprocess

import numpy as np
import pytest

from booquad import model, record, spice

GM = 200e-6
C = 32e-12
QP = 1 / math.sqrt(2)


def test_denominator_is_the_loop_equations():
    print("denominator with C1 = C2 against s^2 C^2 + s C (gm2 + 4 go) + Gm^2 + go (gm2 + 3 go)")
    go, gm2 = 0.9e-6, GM / QP
    one, linear, constant = model.lowpass_denominator(GM, go, gm2, C, C)
    assert one == 1.0
    assert linear * C * C == pytest.approx(C * (gm2 + 4 * go), rel=1e-12)
    assert constant * C * C == pytest.approx(GM ** 2 + go * (gm2 + 3 * go), rel=1e-12)


def test_three_outputs_on_node_1_and_one_on_node_2():
    # Unequal capacitors tell which node carries which output conductance.
    go, gm2 = 1e-6, 280e-6
    _, linear, _ = model.lowpass_denominator(GM, go, gm2, 30e-12, 40e-12)
    assert linear == pytest.approx((gm2 + 3 * go) / 30e-12 + go / 40e-12, rel=1e-12)
    _, swapped, _ = model.lowpass_denominator(GM, go, gm2, 40e-12, 30e-12)
    assert swapped != pytest.approx(linear, rel=1e-4)


def test_pole_and_q_sensitivities():
    print("pole moves as wp (1 + 0.71 e), Q as Qp (1 - 2.1 e)")
    wp_hz = GM / C / (2 * math.pi)
    f0, quality = model.pole(GM, 0.0, GM / QP, C, C)
    assert f0 == pytest.approx(wp_hz, rel=1e-12)
    assert quality == pytest.approx(QP, rel=1e-12)
    e = 1e-4
    f0, quality = model.pole(GM, e * GM, GM / QP, C, C)
    assert (f0 / wp_hz - 1) / e == pytest.approx(0.71, abs=0.01)
    assert (quality / QP - 1) / e == pytest.approx(-2.1, abs=0.05)


def test_lowpass_response_gain_and_f3db():
    freqs = np.geomspace(1e3, 20e6, 2000)
    response = model.lowpass_response(freqs, GM, 0.0, GM / QP, C, C)
    assert abs(response[0]) == pytest.approx(1.0, abs=1e-4)
    from booquad import measure
    assert measure.f3db(freqs, response) == pytest.approx(GM / C / (2 * math.pi), rel=2e-3)
    go = 0.01 * GM
    lossy = model.lowpass_response(freqs, GM, go, GM / QP, C, C)
    assert abs(lossy[0]) == pytest.approx(GM ** 2 / (GM ** 2 + go * (GM / QP + 3 * go)), rel=1e-4)


def _currents(gm, a3, fifth=0.0, amplitude=model.FULL_SCALE):
    volts = np.array(model.dc_points(amplitude))
    return gm * (volts - a3 * volts ** 3 + fifth * volts ** 5)


def test_third_order_recovers_a_cubic():
    print("Gm and a3 from twelve DC points")
    gm, a3 = model.third_order(model.FULL_SCALE, _currents(202e-6, 0.31))
    assert gm == pytest.approx(202e-6, rel=1e-9)
    assert a3 == pytest.approx(0.31, rel=1e-9)


def test_third_order_keeps_the_full_scale_hd3():
    print("a fifth-order cell: the fitted cubic keeps the full-scale tone's fundamental and HD3")
    gm, a3 = model.third_order(model.FULL_SCALE, _currents(200e-6, 0.3, fifth=2.0))
    theta = np.linspace(0, 2 * math.pi, 4096, endpoint=False)
    volts = model.FULL_SCALE * np.cos(theta)
    fitted = np.abs(np.fft.rfft(gm * (volts - a3 * volts ** 3)))
    true = np.abs(np.fft.rfft(200e-6 * (volts - 0.3 * volts ** 3 + 2.0 * volts ** 5)))
    assert fitted[1] == pytest.approx(true[1], rel=1e-9)
    assert fitted[3] == pytest.approx(true[3], rel=1e-9)
    assert a3 != pytest.approx(0.3, rel=1e-3)


def test_third_order_refuses_bad_input():
    with pytest.raises(model.ModelError):
        model.third_order(model.FULL_SCALE, -_currents(200e-6, 0.3))
    garbled = _currents(200e-6, 0.3)
    garbled[4] = np.nan
    with pytest.raises(model.ModelError):
        model.third_order(model.FULL_SCALE, garbled)
    with pytest.raises(model.ModelError):
        model.third_order(model.FULL_SCALE, [1e-6, 2e-6])
    with pytest.raises(model.ModelError):
        model.third_order(0.0, _currents(200e-6, 0.3))


def test_noise_fit_finds_white_level_and_corner():
    print("white 30 nV and a 40 kHz corner from a density")
    freqs = np.geomspace(10, 10e6, 61)
    density = 30e-9 * np.sqrt(1 + 40e3 / freqs)
    white, corner = model.noise_fit(freqs, density)
    assert white == pytest.approx(30e-9, rel=1e-6)
    assert corner == pytest.approx(40e3, rel=1e-6)
    white, corner = model.noise_fit(freqs, 30e-9 * np.ones_like(freqs))
    assert corner == pytest.approx(0, abs=1e-6)


def test_noise_fit_refuses_bad_input():
    freqs = np.geomspace(10, 10e6, 61)
    density = 30e-9 * np.sqrt(1 + 40e3 / freqs)
    with pytest.raises(model.ModelError):
        model.noise_fit(freqs, -density)
    garbled = density.copy()
    garbled[3] = np.nan
    with pytest.raises(model.ModelError):
        model.noise_fit(freqs, garbled)
    with pytest.raises(model.ModelError):
        model.noise_fit(freqs[:2], density[:2])
    with pytest.raises(model.ModelError):
        # falling power against 1/f: more noise at high frequency
        model.noise_fit(freqs, 30e-9 * np.sqrt(freqs / 10))


def test_error_pct_is_absolute_and_refuses_nonsense():
    assert model.error_pct(1.02e6, 1.0e6) == pytest.approx(2.0)
    assert model.error_pct(0.98e6, 1.0e6) == pytest.approx(2.0)
    assert model.error_pct(1.0e6, 0.98e6) == pytest.approx(2.0408, rel=1e-4)
    with pytest.raises(model.ModelError):
        model.error_pct(1.0e6, 0.0)
    with pytest.raises(model.ModelError):
        model.error_pct(float("nan"), 1.0e6)


PARAMETERS = {"gm": 202e-6, "a3": 0.31, "go": 1.0e-6, "gm2": 285e-6, "c1": 32.2e-12,
              "c2": 31.9e-12, "noise_white": 30e-9, "noise_corner": 38e3}


def test_model_card_carries_every_parameter():
    card = model.model_card(PARAMETERS)
    for name in model.MODEL_PARAMETERS:
        assert f" {name}=" in card
    with pytest.raises(KeyError):
        model.model_card({"gm": 1e-4})


def test_missing_osdi_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", tmp_path / "nothing.osdi")
    with pytest.raises(model.ModelError):
        model.model_ac_deck(PARAMETERS, tmp_path / "deck.sp")


def test_verilog_a_model_follows_the_formula(tmp_path, monkeypatch):
    print("compile model/booquad.va and compare its response and noise with the formulas")
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    osdi = tmp_path / "booquad.osdi"
    subprocess.run(["openvaf", str(model.netlist.ROOT / "model" / "booquad.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    monkeypatch.setattr(model, "OSDI", osdi)
    parameters = dict(PARAMETERS, go=2e-6)
    deck = model.model_ac_deck(parameters, tmp_path / "model_ac.sp")
    figures = spice.read_figures(spice.run_batch(deck, tmp_path))
    freqs, real, imag = (np.array(column) for column in spice.read_table(
        tmp_path / "model_ac.txt", 3))
    gm, go, gm2, c1, c2 = (parameters[name] for name in ("gm", "go", "gm2", "c1", "c2"))
    expected = model.lowpass_response(freqs, gm, go, gm2, c1, c2)
    assert np.max(np.abs(real + 1j * imag - expected) / np.abs(expected)) < 1e-6

    print("output noise: gm1 and gm4 through the lowpass, gm3 through (s C1 + gm2 + 3 go) / gm more")
    grid = np.geomspace(*model.OUTPUT_NOISE_BAND, 20000)
    lowpass = model.lowpass_response(grid, gm, go, gm2, c1, c2)
    node1 = (2j * math.pi * grid * c1 + gm2 + 3 * go) / gm
    density = parameters["noise_white"] ** 2 * (1 + parameters["noise_corner"] / grid)
    power = density * np.abs(lowpass) ** 2 * (2 + np.abs(node1) ** 2)
    total = math.sqrt(np.trapezoid(power, grid))
    assert figures["model_noise_uvrms"] == pytest.approx(total * 1e6, rel=0.005)


def test_spectrum_figures_pick_tone_harmonics_and_spur():
    count = 4000
    amplitude = np.full(count, 1e-9)
    amplitude[100] = 0.2
    amplitude[300] = 0.002
    amplitude[21] = 0.04
    amplitude[63] = 0.013
    amplitude[100 + 2 * 21] = 2e-4
    figures = record.spectrum_figures(amplitude, 100e3, 21e3, 0.05)
    assert figures["thd_dbc"] == pytest.approx(-40.0, abs=1e-3)
    assert figures["hd3_dbc"] == pytest.approx(-40.0, abs=1e-6)
    assert figures["interferer"] == pytest.approx(0.8)
    assert figures["worst_spur_hz"] == pytest.approx(142e3)
    assert figures["worst_spur_dbc"] == pytest.approx(-60.0, abs=1e-6)


def test_spectrum_figures_refuse_a_missing_tone():
    with pytest.raises(model.ModelError):
        record.spectrum_figures(np.zeros(4000), 100e3, 21e3, 0.05)


def test_interferer_harmonics_avoid_the_tone():
    for frequency in record.INTERFERER_HZ:
        bins = record.interferer_bins(frequency, 20000)
        assert not any(index % 100 == 0 for index in bins), frequency


def test_square_fundamental():
    assert record.square_fundamental(1.0, 1e3, 0.0) == pytest.approx(4 / math.pi)
    assert record.square_fundamental(1.0, 1e6, 50e-9) < 4 / math.pi
