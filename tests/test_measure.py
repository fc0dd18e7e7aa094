import math

import numpy as np
import pytest

from booquad import measure


def lowpass(freqs, f0, quality, gain=1.0):
    s = 2j * math.pi * np.asarray(freqs)
    w0 = 2 * math.pi * f0
    return gain * w0 ** 2 / (s ** 2 + s * w0 / quality + w0 ** 2)


FREQS = np.geomspace(1e3, 20e6, 500)


def test_f3db_of_butterworth_is_its_pole_frequency():
    print("f3db of a 1 MHz Butterworth")
    assert measure.f3db(FREQS, lowpass(FREQS, 1e6, 1 / math.sqrt(2))) == pytest.approx(1e6, rel=2e-3)


def test_f3db_of_first_order_section():
    response = 1 / (1 + 1j * FREQS / 2.5e5)
    assert measure.f3db(FREQS, response) == pytest.approx(2.5e5, rel=2e-3)


def test_f3db_tracks_q():
    # Q of 1 puts the -3 dB point at 1.27 f0
    assert measure.f3db(FREQS, lowpass(FREQS, 1e6, 1.0)) == pytest.approx(1.272e6, rel=3e-3)


def test_f3db_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.f3db(FREQS, np.ones_like(FREQS))
    with pytest.raises(measure.MeasureError):
        measure.f3db(FREQS[::-1], lowpass(FREQS[::-1], 1e6, 0.7))
    garbled = lowpass(FREQS, 1e6, 0.7)
    garbled[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.f3db(FREQS, garbled)
    with pytest.raises(measure.MeasureError):
        measure.f3db([], [])


@pytest.mark.parametrize("f0, quality", [(1e6, 0.707), (0.8e6, 0.5), (1.2e6, 2.0)])
def test_fit_lowpass_recovers_pole(f0, quality):
    found_f0, found_q, gain = measure.fit_lowpass(FREQS, lowpass(FREQS, f0, quality, 0.8),
                                                  fmax=2.5e6)
    assert found_f0 == pytest.approx(f0, rel=1e-6)
    assert found_q == pytest.approx(quality, rel=1e-6)
    assert gain == pytest.approx(0.8, rel=1e-6)


def test_fit_lowpass_refuses_highpass():
    s = 2j * math.pi * FREQS
    with pytest.raises(measure.MeasureError):
        measure.fit_lowpass(FREQS, s ** 2 / (s ** 2 + s * 1e6 + 4e13))


def sampled(function, stop, count=20000, jitter=True):
    rng = np.random.default_rng(7)
    times = np.linspace(0, stop, count)
    if jitter:
        times[1:-1] += rng.uniform(-0.2, 0.2, count - 2) * (stop / count)
    return times, function(times)


def test_thd_of_known_harmonics():
    frequency = 100e3
    times, values = sampled(lambda t: np.sin(2 * math.pi * frequency * t)
                            + 0.01 * np.sin(2 * math.pi * 3 * frequency * t)
                            + 0.003 * np.sin(2 * math.pi * 2 * frequency * t + 1), 60e-6)
    expected = 10 * math.log10(0.01 ** 2 + 0.003 ** 2)
    assert measure.thd_dbc(times, values, frequency) == pytest.approx(expected, abs=0.1)
    assert measure.harmonic_dbc(times, values, frequency, 3) == pytest.approx(-40, abs=0.1)


def test_thd_needs_enough_periods():
    times, values = sampled(lambda t: np.sin(2 * math.pi * 1e5 * t), 20e-6)
    with pytest.raises(measure.MeasureError):
        measure.thd_dbc(times, values, 1e5, periods=4)


def test_rejection_of_two_tones_and_its_sign():
    times, values = sampled(lambda t: 0.2 * np.sin(2 * math.pi * 1e5 * t)
                            + 0.01 * np.sin(2 * math.pi * 5e6 * t + 0.3), 30e-6, count=60000)
    assert measure.rejection_db(times, values, 1e5, 5e6, 20e-6) == pytest.approx(26.02, abs=0.05)
    assert measure.rejection_db(times, values, 5e6, 1e5, 20e-6) == pytest.approx(-26.02, abs=0.05)


def test_rejection_refuses_incoherent_window():
    times, values = sampled(lambda t: np.sin(2 * math.pi * 1e5 * t), 30e-6)
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(times, values, 1e5, 5.1e6 + 3e3, 20e-6)


def test_integrated_white_noise():
    freqs = np.geomspace(1e2, 1e8, 300)
    density = np.full_like(freqs, 10e-9)
    expected = 10e-9 * math.sqrt(10e6 - 1e3)
    assert measure.integrated_noise(freqs, density, 1e3, 10e6) == pytest.approx(expected, rel=1e-3)


def test_integrated_noise_refuses_short_data():
    freqs = np.geomspace(1e4, 1e6, 30)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(freqs, np.ones_like(freqs), 1e3, 10e6)


def two_pole_loop(freqs, dc_gain, pole1, pole2):
    s = 2j * math.pi * freqs
    return dc_gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


def injections(freqs, gain, input_impedance, output_impedance):
    """Probe readings of an amplifier -A with output impedance Zo driving Zi."""
    voltage_ratio = gain + output_impedance / input_impedance
    vy = np.ones_like(gain)
    vx = -voltage_ratio * vy
    iy = np.ones_like(gain)
    ix = (1 + gain) * input_impedance / output_impedance * iy
    return vx, vy, ix, iy


def test_tian_recovers_loop_gain_with_loading():
    freqs = np.geomspace(1e4, 1e9, 400)
    gain = two_pole_loop(freqs, 100, 1e5, 50e6)
    input_impedance = 1 / (2j * math.pi * freqs * 1e-12) + 1e3
    output_impedance = np.full_like(gain, 5e3)
    loop = measure.loop_gain_tian(*injections(freqs, gain, input_impedance, output_impedance))
    expected = gain * input_impedance / (input_impedance + output_impedance)
    assert np.allclose(loop, expected, rtol=1e-9)


def test_phase_margin_of_two_pole_loop():
    freqs = np.geomspace(1e3, 1e10, 3000)
    margin, crossing = measure.phase_margin(freqs, two_pole_loop(freqs, 1000, 1e4, 10e6))
    # unity near 7.9 MHz, where the second pole takes 38 deg
    assert crossing == pytest.approx(7.86e6, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(7.86e6 / 1e4)) + 90
                                   - math.degrees(math.atan(7.86e6 / 10e6)), abs=0.3)


def test_phase_margin_refuses_reversed_probe():
    freqs = np.geomspace(1e3, 1e10, 300)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freqs, -two_pole_loop(freqs, 1000, 1e4, 10e6))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freqs, two_pole_loop(freqs, 0.5, 1e4, 10e6))


def test_settle_time_of_exponential():
    tau = 1e-6
    times = np.linspace(0, 20e-6, 20001)
    values = np.where(times < 2e-6, 0.0, 0.9 + 0.1 * np.exp(-(times - 2e-6) / tau))
    settle = measure.settle_time(times, values, 0.9, 0.02, 2e-6)
    assert settle == pytest.approx(tau * math.log(5), rel=2e-3)


def test_settle_time_from_below_and_never():
    times = np.linspace(0, 20e-6, 20001)
    values = 0.9 - 0.1 * np.exp(-times / 2e-6)
    assert measure.settle_time(times, values, 0.9, 0.02, 0) == pytest.approx(2e-6 * math.log(5),
                                                                             rel=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, values + 0.05, 0.9, 0.02, 0)


def test_code_error_interpolates_crossing():
    codes = [12, 13, 14]
    metric = [-0.6, -0.2, 0.2]
    assert measure.crossing_code(codes, metric) == pytest.approx(13.5)
    assert measure.code_error(codes, metric, 13) == pytest.approx(0.5)
    assert measure.code_error(codes, [-0.6, -0.1, 0.3], 13) == pytest.approx(0.25)
    with pytest.raises(measure.MeasureError):
        measure.crossing_code(codes, [0.1, 0.2, 0.3])


@pytest.mark.parametrize("order", [("node1", "node2"), ("node2", "node1")])
def test_worst_picks_lowest_in_either_order(order):
    figures = dict(zip(order, (61.0, 57.5) if order[0] == "node1" else (57.5, 61.0)))
    assert measure.worst(figures) == ("node2", 57.5)
    assert measure.worst(figures, lowest=False) == ("node1", 61.0)


def test_worst_refuses_empty_or_missing():
    with pytest.raises(measure.MeasureError):
        measure.worst({})
    with pytest.raises(measure.MeasureError):
        measure.worst({"node1": float("nan")})


@pytest.mark.parametrize("sign", [1, -1])
def test_step_overshoot_of_second_order_step(sign):
    times = np.linspace(0, 10e-6, 20001)
    zeta = 0.5
    w0 = 2 * math.pi * 1e6
    moving = times >= 1e-6
    tau = times[moving] - 1e-6
    wd = w0 * math.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * w0 * tau) * (np.cos(wd * tau) + zeta / math.sqrt(1 - zeta ** 2)
                                                * np.sin(wd * tau))
    values = np.full_like(times, 0.9)
    values[moving] = 0.9 + sign * 0.05 * response
    expected = 100 * math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2))
    assert measure.step_overshoot(times, values, 1e-6) == pytest.approx(expected, rel=0.01)


def test_step_overshoot_of_flat_or_late_step():
    times = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.step_overshoot(times, np.ones_like(times), 0.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.step_overshoot(times, times, 2e-6)


NOISE_TOTALS = {
    "onoise_total": 21 ** 0.5 * 1e-6,
    "onoise_total.m.xdut.xloop.xgm3.xota.xtailp1.msky130_fd_pr__nfet_01v8_lvt": 4e-6,
    "onoise_total.m.xdut.xloop.xgm3.xota.xtailp1.msky130_fd_pr__nfet_01v8_lvt.id": 3.9e-6,
    "onoise_total.m.xdut.xloop.xgm3.xota.xtailp1.msky130_fd_pr__nfet_01v8_lvt.1overf": 0.9e-6,
    "onoise_total_r.xdut.xbuffer_outp.xr1.rbody": 2e-6,
    "onoise_total_r.xdut.xbuffer_outp.xr1.rbody_thermal": 2e-6,
    "onoise_total_r.xdut.xbuffer_outp.xr1.rbody_1overf": 0.0,
    "onoise_total_rin_p": 1e-6,
    "onoise_total_rin_p_thermal": 1e-6,
}


def test_noise_shares_group_device_power_by_block():
    shares = measure.noise_shares(NOISE_TOTALS)
    assert shares == pytest.approx({"gm3": 1600 / 21, "buffer_outp": 400 / 21, "bench": 100 / 21})


def test_noise_shares_refuse_a_total_that_the_devices_do_not_make():
    totals = dict(NOISE_TOTALS, onoise_total=2 * NOISE_TOTALS["onoise_total"])
    with pytest.raises(measure.MeasureError):
        measure.noise_shares(totals)


@pytest.mark.parametrize("totals", [{}, {"onoise_total": 0.0}, {"onoise_total": 1e-6}])
def test_noise_shares_refuse_missing_totals(totals):
    with pytest.raises(measure.MeasureError):
        measure.noise_shares(totals)


def test_limit_margin_sign_and_size():
    assert measure.limit_margin(0.90, 0.85, 0.95) == pytest.approx(0.05)
    assert measure.limit_margin(0.97, 0.85, 0.95) == pytest.approx(-0.02)
    assert measure.limit_margin(0.83, 0.85, 0.95) == pytest.approx(-0.02)
    assert measure.limit_margin(-52.0, high=-45) == pytest.approx(7.0)
    assert measure.limit_margin(0.25, low=1 / 3) == pytest.approx(-1 / 12)


def test_within_holds_both_ends():
    assert measure.within(0.657, 0.657, 0.757)
    assert measure.within(0.757, 0.657, 0.757)
    assert not measure.within(0.758, 0.657, 0.757)
    assert not measure.within(-44.9, high=-45)
    assert measure.within(-45.1, high=-45)


def test_limit_margin_refuses_missing_limit_or_value():
    with pytest.raises(measure.MeasureError):
        measure.limit_margin(0.9)
    with pytest.raises(measure.MeasureError):
        measure.limit_margin(float("nan"), 0.85, 0.95)
    with pytest.raises(measure.MeasureError):
        measure.within(None, 0.85, 0.95)


@pytest.mark.parametrize("order", [("seed_a", "seed_b"), ("seed_b", "seed_a")])
def test_worst_against_two_sided_limit_in_either_order(order):
    print("worst of 0.86 V and 0.93 V in a 0.85 to 0.95 V band")
    figures = dict(zip(order, (0.86, 0.93)))
    assert measure.worst_against(figures, 0.85, 0.95) == (order[0], 0.86)
    figures = dict(zip(order, (0.93, 0.86)))
    assert measure.worst_against(figures, 0.85, 0.95) == (order[1], 0.86)
    figures = dict(zip(order, (0.83, 0.96)))
    assert measure.worst_against(figures, 0.85, 0.95) == (order[0], 0.83)


@pytest.mark.parametrize("values", [(-52.0, -57.0), (-57.0, -52.0)])
def test_worst_against_upper_limit_takes_the_highest(values):
    figures = dict(zip(("tt", "ss"), values))
    name, value = measure.worst_against(figures, high=-45)
    assert value == -52.0 and figures[name] == -52.0


def test_worst_against_refuses_empty_or_garbled():
    with pytest.raises(measure.MeasureError):
        measure.worst_against({}, 0.85, 0.95)
    with pytest.raises(measure.MeasureError):
        measure.worst_against({"seed_a": 0.9, "seed_b": float("nan")}, 0.85, 0.95)
    with pytest.raises(measure.MeasureError):
        measure.worst_against({"seed_a": 0.9})


def test_spread_is_the_sample_deviation():
    mean, sigma = measure.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    # The population deviation would be 1.118, the sample deviation is sqrt(5/3).
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    mean, sigma = measure.spread([-0.010, -0.020])
    assert mean == pytest.approx(-0.015)
    assert sigma == pytest.approx(0.005 * math.sqrt(2))


@pytest.mark.parametrize("values", [[], [0.9], [0.9, float("nan")], [0.9, None], ["0.9", "x"],
                                    None])
def test_spread_refuses_short_or_garbled_input(values):
    with pytest.raises(measure.MeasureError):
        measure.spread(values)


def test_until_cuts_with_an_interpolated_end():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 10.0, 20.0, 30.0])
    cut_times, cut_values = measure.until(times, values, 2.5)
    assert list(cut_times) == [0.0, 1.0, 2.0, 2.5]
    assert list(cut_values) == pytest.approx([0.0, 10.0, 20.0, 25.0])
    with pytest.raises(measure.MeasureError):
        measure.until(times, values, 3.5)


def test_levels_at_sample_times():
    times = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.8, 1.8])
    assert list(measure.levels_at(times, values, [0.5, 2.0])) == pytest.approx([0.9, 1.8])
    with pytest.raises(measure.MeasureError):
        measure.levels_at(times, values, [2.5])


GROUP_TOTALS = {
    "onoise_total": 30 ** 0.5 * 1e-6,
    "onoise_total.m.xdut.xloop.xgm3.xota.xtailp1.msky130_fd_pr__nfet_01v8_lvt": 3e-6,
    "onoise_total.m.xdut.xloop.xgm3.xota.xtailp1.msky130_fd_pr__nfet_01v8_lvt.id": 3e-6,
    "onoise_total_r.xdut.xloop.xgm3.xota.xrtailp1.rbody": 1e-6,
    "onoise_total_r.xdut.xloop.xgm3.xota.xrtailp1.rbody_thermal": 1e-6,
    "onoise_total.m.xdut.xloop.xgm2.xslice1.xswitch.msky130_fd_pr__nfet_01v8": 2e-6,
    "onoise_total.m.xdut.xloop.xgm2.xslice1.xswitch.msky130_fd_pr__nfet_01v8.id": 2e-6,
    "onoise_total.m.xdut.xbuffer_outp.xsink3.msky130_fd_pr__nfet_01v8_lvt": 4e-6,
    "onoise_total.m.xdut.xbuffer_outp.xsink3.msky130_fd_pr__nfet_01v8_lvt.id": 4e-6,
    "onoise_total_rin_p": 0.0,
    "onoise_total_rin_p_thermal": 0.0,
}


def test_noise_groups_split_blocks_by_device_group():
    groups = measure.noise_groups(GROUP_TOTALS)
    print(f"groups: {groups}")
    assert groups == pytest.approx({("gm3", "tails"): 1000 / 30, ("gm2", "degeneration"): 400 / 30,
                                    ("buffer_outp", "follower_sink"): 1600 / 30,
                                    ("bench", "all"): 0.0})


def test_noise_groups_of_a_drawn_gm_cell_come_from_its_map():
    totals = {
        "onoise_total": 5e-6,
        "onoise_total.m.xdut.xloop.xgm1.x12.msky130_fd_pr__pfet_01v8_lvt": 4e-6,
        "onoise_total.m.xdut.xloop.xgm1.x12.msky130_fd_pr__pfet_01v8_lvt.id": 4e-6,
        "onoise_total.m.xdut.xloop.xgm1.x3.msky130_fd_pr__nfet_01v8_lvt": 3e-6,
        "onoise_total.m.xdut.xloop.xgm1.x3.msky130_fd_pr__nfet_01v8_lvt.id": 3e-6,
        "onoise_total_r.xdut.xloop.xgm1.x58.x0.rbody": 0.0,
        "onoise_total_r.xdut.xloop.xgm1.x58.x0.rbody_thermal": 0.0,
    }
    drawn = {"gm1": {"x12": "sources", "x3": "pair", "x58": "degeneration"}}
    groups = measure.noise_groups(totals, drawn=drawn)
    assert groups == pytest.approx({("gm1", "sources"): 64.0, ("gm1", "pair"): 36.0,
                                    ("gm1", "degeneration"): 0.0})
    with pytest.raises(measure.MeasureError, match="x3 of the drawn gm1"):
        measure.noise_groups(totals, drawn={"gm1": {"x12": "sources", "x58": "degeneration"}})


def test_noise_groups_refuse_a_total_that_the_devices_do_not_make():
    with pytest.raises(measure.MeasureError):
        measure.noise_groups(dict(GROUP_TOTALS, onoise_total=1e-6))


def test_noise_of_drawn_followers_goes_to_each_follower():
    totals = {
        "onoise_total": 5e-6,
        "onoise_total.m.xdut.xfollowers.x26.msky130_fd_pr__nfet_01v8_lvt": 4e-6,
        "onoise_total.m.xdut.xfollowers.x26.msky130_fd_pr__nfet_01v8_lvt.id": 4e-6,
        "onoise_total_r.xdut.xfollowers.x7.x0.rbody": 3e-6,
        "onoise_total_r.xdut.xfollowers.x7.x0.rbody_thermal": 3e-6,
    }
    followers = {"x26": ("buffer_outp", "follower"), "x7": ("buffer_outn", "follower_sink")}
    assert measure.noise_shares(totals, followers=followers) == pytest.approx(
        {"buffer_outp": 64.0, "buffer_outn": 36.0})
    assert measure.noise_groups(totals, followers=followers) == pytest.approx(
        {("buffer_outp", "follower"): 64.0, ("buffer_outn", "follower_sink"): 36.0})
    with pytest.raises(measure.MeasureError, match="drawn followers"):
        measure.noise_shares(totals)


def test_noise_of_schematic_followers_steps_through_their_cell():
    totals = {
        "onoise_total": 5e-6,
        "onoise_total.m.xdut.xfollowers.xbuffer_outp.xfollower.msky130_fd_pr__nfet_01v8_lvt": 4e-6,
        "onoise_total.m.xdut.xfollowers.xbuffer_outp.xfollower.msky130_fd_pr__nfet_01v8_lvt.id": 4e-6,
        "onoise_total.m.xdut.xloop.xarrays.xc1.xswitch0p.msky130_fd_pr__nfet_01v8": 3e-6,
        "onoise_total.m.xdut.xloop.xarrays.xc1.xswitch0p.msky130_fd_pr__nfet_01v8.id": 3e-6,
    }
    assert measure.noise_shares(totals) == pytest.approx({"buffer_outp": 64.0, "c1": 36.0})
    assert measure.noise_groups(totals) == pytest.approx(
        {("buffer_outp", "follower"): 64.0, ("c1", "all"): 36.0})
