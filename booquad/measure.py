"""Figures taken from simulated responses and waveforms."""

import math
import re

import numpy as np


class MeasureError(ValueError):
    """A figure that cannot be taken from the data given."""


def _arrays(*named):
    out = []
    length = None
    for name, values in named:
        if values is None:
            raise MeasureError(f"{name} is missing")
        array = np.asarray(values)
        if array.ndim != 1 or array.size < 2:
            raise MeasureError(f"{name} needs at least two points, got shape {array.shape}")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name} holds a value that is not finite")
        if length is not None and array.size != length:
            raise MeasureError(f"{name} has {array.size} points, expected {length}")
        length = array.size
        out.append(array)
    return out


def _rising(name, values):
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} must rise strictly")


def f3db(freqs, response, reference=None):
    """Lowest frequency where |response| falls 3.01 dB below the reference.

    The reference is |response| at the first frequency unless given.
    Crossing is interpolated in dB against log frequency.
    """
    freqs, response = _arrays(("frequency", freqs), ("response", response))
    _rising("frequency", freqs)
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise MeasureError("response has a zero magnitude")
    base = magnitude[0] if reference is None else abs(reference)
    level = 20 * np.log10(magnitude / base) + 10 * math.log10(2)
    below = np.nonzero(level < 0)[0]
    if below.size == 0:
        raise MeasureError("response never falls 3 dB below its reference")
    index = below[0]
    if index == 0:
        raise MeasureError("response is already 3 dB down at the first frequency")
    upper, lower = level[index - 1], level[index]
    share = upper / (upper - lower)
    logf = math.log10(freqs[index - 1]) + share * math.log10(freqs[index] / freqs[index - 1])
    return 10 ** logf


def fit_lowpass(freqs, response, fmax=None):
    """Fit K w0^2 / (s^2 + s w0/Q + w0^2) to a complex response.

    Returns (f0, Q, K). 1/H = a s^2 + b s + c is linear in a, b, c,
    so the fit is one least-squares solve over the points up to fmax.
    """
    freqs, response = _arrays(("frequency", freqs), ("response", response))
    _rising("frequency", freqs)
    keep = freqs <= (fmax if fmax is not None else freqs[-1])
    if np.count_nonzero(keep) < 3:
        raise MeasureError("fewer than three points below the fit limit")
    # Normalise s to the band so that the three columns are of one size.
    w_ref = 2 * math.pi * math.sqrt(freqs[keep][0] * freqs[keep][-1])
    s = 2j * math.pi * freqs[keep] / w_ref
    inverse = 1 / response[keep]
    basis = np.stack([s ** 2, s, np.ones_like(s)], axis=1)
    weight = 1 / np.abs(inverse)
    rows = np.concatenate([(basis * weight[:, None]).real, (basis * weight[:, None]).imag])
    rhs = np.concatenate([(inverse * weight).real, (inverse * weight).imag])
    (a, b, c), *_ = np.linalg.lstsq(rows, rhs, rcond=None)
    if a <= 0 or b <= 0 or c <= 0:
        raise MeasureError(f"response does not fit a stable second-order lowpass (a={a:.3g}, "
                           f"b={b:.3g}, c={c:.3g})")
    w0 = w_ref * math.sqrt(c / a)
    return w0 / (2 * math.pi), math.sqrt(a * c) / b, 1 / c


def coherent_spectrum(times, values, period, periods, points_per_period=256):
    """Amplitude spectrum of the last whole periods of a waveform.

    Bin k of the result is the tone at k / (periods * period).
    """
    times, values = _arrays(("time", times), ("waveform", values))
    _rising("time", times)
    span = period * periods
    start = times[-1] - span
    if start < times[0] - 1e-15 * span:
        raise MeasureError(f"waveform spans {times[-1] - times[0]:.4g} s, "
                           f"shorter than {periods} periods ({span:.4g} s)")
    count = periods * points_per_period
    grid = start + span * np.arange(count) / count
    samples = np.interp(grid, times, values)
    spectrum = np.fft.rfft(samples) / count
    amplitude = 2 * np.abs(spectrum)
    amplitude[0] /= 2
    return amplitude


def thd_dbc(times, values, frequency, periods=4, harmonics=7, points_per_period=256):
    """THD in dBc from a coherent window of whole periods."""
    if frequency <= 0:
        raise MeasureError("fundamental frequency must be positive")
    amplitude = coherent_spectrum(times, values, 1 / frequency, periods, points_per_period)
    fundamental = amplitude[periods]
    if fundamental <= 0:
        raise MeasureError("no fundamental in the waveform")
    bins = [k * periods for k in range(2, harmonics + 1) if k * periods < amplitude.size]
    if len(bins) < harmonics - 1:
        raise MeasureError("sampling too coarse for the harmonics asked")
    power = sum(amplitude[b] ** 2 for b in bins)
    if power <= 0:
        return -300.0
    return 10 * math.log10(power / fundamental ** 2)


def harmonic_dbc(times, values, frequency, order, periods=4, points_per_period=256):
    """Level of one harmonic against the fundamental, in dBc."""
    amplitude = coherent_spectrum(times, values, 1 / frequency, periods, points_per_period)
    return 20 * math.log10(max(amplitude[order * periods], 1e-30) / amplitude[periods])


def tone_amplitudes(times, values, frequencies, window):
    """Amplitudes of tones that each fit a whole number of times in the window."""
    amplitude = None
    counts = []
    for frequency in frequencies:
        count = frequency * window
        if abs(count - round(count)) > 1e-6 or round(count) < 1:
            raise MeasureError(f"{frequency:g} Hz does not fit a whole number of periods "
                               f"in {window:g} s")
        counts.append(int(round(count)))
    step = 1 / (16 * max(frequencies))
    points_per_period = int(round(window / step))
    amplitude = coherent_spectrum(times, values, window, 1, points_per_period)
    return [amplitude[count] for count in counts]


def rejection_db(times, values, pass_frequency, stop_frequency, window, input_ratio=1.0):
    """Passband tone over stopband tone at the output, in dB.

    input_ratio is the stopband input amplitude over the passband input
    amplitude, so unequal input tones are referred back to equal ones.
    """
    passband, stopband = tone_amplitudes(times, values, [pass_frequency, stop_frequency], window)
    if stopband <= 0 or passband <= 0:
        raise MeasureError("a tone is missing from the waveform")
    return 20 * math.log10(passband / stopband * input_ratio)


def integrated_noise(freqs, density, fmin, fmax):
    """RMS of a noise density (per root hertz) integrated from fmin to fmax."""
    freqs, density = _arrays(("frequency", freqs), ("noise density", density))
    _rising("frequency", freqs)
    if fmin < freqs[0] * (1 - 1e-9) or fmax > freqs[-1] * (1 + 1e-9):
        raise MeasureError(f"band {fmin:g} to {fmax:g} Hz is outside the data "
                           f"({freqs[0]:g} to {freqs[-1]:g} Hz)")
    if np.any(density < 0):
        raise MeasureError("noise density is negative")
    grid = np.geomspace(fmin, fmax, 2000)
    power = np.exp(np.interp(np.log(grid), np.log(freqs), np.log(np.maximum(density, 1e-300) ** 2)))
    return math.sqrt(np.trapezoid(power, grid))


def loop_gain_tian(vx, vy, ix, iy):
    """Loop gain from a voltage and a current injection at one break.

    vx, vy: voltages on the driving and the loop-input side of the probe
    under voltage injection. ix, iy: currents from the probe node into the
    driving side and into the loop-input side under current injection.
    """
    vx, vy, ix, iy = (np.asarray(a, dtype=complex) for a in (vx, vy, ix, iy))
    for name, array in (("vx", vx), ("vy", vy), ("ix", ix), ("iy", iy)):
        if array.size < 2 or not np.all(np.isfinite(array)):
            raise MeasureError(f"{name} is missing or not finite")
    if not vx.size == vy.size == ix.size == iy.size:
        raise MeasureError("injection vectors differ in length")
    voltage_ratio = -vx / vy
    current_ratio = ix / iy
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(freqs, loop_gain):
    """Phase margin in degrees and the unity-gain frequency of a loop gain.

    The loop gain is taken with the sign that makes a negative-feedback
    loop positive at low frequency.
    """
    freqs, loop_gain = _arrays(("frequency", freqs), ("loop gain", loop_gain))
    _rising("frequency", freqs)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at the first frequency is not above 1")
    if np.real(loop_gain[0]) <= 0:
        raise MeasureError("loop gain is not positive at low frequency (positive feedback or a "
                           "reversed probe)")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls below 1")
    index = below[0]
    upper = math.log(magnitude[index - 1])
    lower = math.log(magnitude[index])
    share = upper / (upper - lower)
    phase = np.unwrap(np.angle(loop_gain))
    crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
    logf = math.log(freqs[index - 1]) + share * math.log(freqs[index] / freqs[index - 1])
    return 180 + math.degrees(crossing_phase), math.exp(logf)


def settle_time(times, values, target, tolerance, start):
    """Time from start until the waveform last enters target +/- tolerance."""
    times, values = _arrays(("time", times), ("waveform", values))
    _rising("time", times)
    if start < times[0] or start >= times[-1]:
        raise MeasureError(f"start {start:g} s is outside the waveform")
    after = times >= start
    outside = np.abs(values - target) > tolerance
    if outside[-1]:
        raise MeasureError(f"waveform ends at {values[-1]:.4g}, outside {target:g} +/- {tolerance:g}")
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0
    return times[late[-1] + 1] - start


def until(times, values, end):
    """A waveform cut at a time, with a point interpolated there."""
    times, values = _arrays(("time", times), ("waveform", values))
    _rising("time", times)
    if not times[0] < end <= times[-1]:
        raise MeasureError(f"end {end:g} s is outside the waveform")
    keep = times < end
    return np.append(times[keep], end), np.append(values[keep], np.interp(end, times, values))


def levels_at(times, values, instants):
    """Waveform levels at given times, interpolated."""
    times, values = _arrays(("time", times), ("waveform", values))
    _rising("time", times)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if np.any(instants < times[0]) or np.any(instants > times[-1]):
        raise MeasureError(f"a sample time lies outside {times[0]:g} to {times[-1]:g} s")
    return np.interp(instants, times, values)


def crossing_code(codes, metric, target=0.0):
    """Fractional code at which a monotonic metric crosses the target."""
    codes, metric = _arrays(("code", codes), ("metric", metric))
    _rising("code", codes)
    offset = metric - target
    for index in range(len(codes) - 1):
        low, high = offset[index], offset[index + 1]
        if low == 0:
            return float(codes[index])
        if low * high < 0:
            return codes[index] + (codes[index + 1] - codes[index]) * low / (low - high)
    if offset[-1] == 0:
        return float(codes[-1])
    raise MeasureError("metric does not cross its target over the codes given")


def code_error(codes, metric, landed, target=0.0):
    """Distance in LSB from the landed code to the metric's crossing."""
    return abs(landed - crossing_code(codes, metric, target))


def worst(figures, lowest=True):
    """Name and value of the worst figure: the lowest, or the highest."""
    if not figures:
        raise MeasureError("no figures to compare")
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"figure {name} is not a finite number: {value!r}")
    pick = min if lowest else max
    name = pick(figures, key=figures.get)
    return name, figures[name]


def step_overshoot(times, values, step_time):
    """Overshoot of a step response, in percent of the step.

    The level before the step is the last sample before step_time and the
    final level is the last sample. Overshoot is the travel past the final
    level in the direction of the step.
    """
    times, values = _arrays(("time", times), ("waveform", values))
    _rising("time", times)
    before = np.nonzero(times < step_time)[0]
    if before.size == 0 or step_time >= times[-1]:
        raise MeasureError(f"step at {step_time:g} s is outside the waveform")
    initial = values[before[-1]]
    final = values[-1]
    step = final - initial
    if step == 0:
        raise MeasureError("the waveform does not move")
    after = values[times >= step_time]
    beyond = (after - final) / step
    return max(0.0, float(beyond.max())) * 100


def _noise_block(name, prefix):
    """Block that holds a noise source: gm1 to gm4, c1, c2, a buffer, the bias, or the bench."""
    path = name[len(prefix) + 1:].split(".")
    if len(path[0]) == 1:
        path = path[1:]
    if not path or path[0] != "xdut":
        return "bench"
    path = path[1:]
    # Step through the levels that only group blocks: the loop, both arrays, the four followers
    # A drawn level's devices are numbered (x12), and stay with the level.
    while len(path) > 1 and path[0] in GROUPING_LEVELS and re.match(r"^x[a-z]", path[1]):
        path = path[1:]
    return path[0].removeprefix("x") if path else "bench"


def _device_powers(totals, prefix):
    """Noise power of each device over the total's, checked against the total."""
    if prefix not in totals:
        raise MeasureError(f"no {prefix} among the noise totals")
    total = totals[prefix]
    if not math.isfinite(total) or total <= 0:
        raise MeasureError(f"{prefix} is {total!r}")
    names = sorted(name for name in totals if name.startswith(prefix) and name != prefix)
    devices = [name for index, name in enumerate(names) if _heads(names, index)]
    if not devices:
        raise MeasureError("no device noise totals found")
    powers = {name: totals[name] ** 2 for name in devices}
    summed = sum(powers.values())
    if not math.isclose(summed, total ** 2, rel_tol=0.02):
        raise MeasureError(f"device noise sums to {math.sqrt(summed):.4g} V, "
                           f"not the total {total:.4g} V")
    return {name: 100 * power / total ** 2 for name, power in powers.items()}


def noise_shares(totals, prefix="onoise_total", followers=None):
    """Share of the output noise power of each block, in percent.

    totals maps ngspice's integrated noise vectors (rms, the whole band) to
    their values: the total under prefix, and each device and its sources.
    A device's total is the vector whose name heads the names of its sources.
    followers maps the devices of the drawn followers to their follower.
    """
    shares = {}
    for name, share in _device_powers(totals, prefix).items():
        block = _noise_block(name, prefix)
        if block == "followers":
            block = _noise_group(name, prefix, followers=followers)[0]
        shares[block] = shares.get(block, 0.0) + share
    return dict(sorted(shares.items()))


# Device groups by instance name inside a block, first match wins
NOISE_GROUPS = [
    ("replica", r"^xr?rep"),
    ("tails", r"^xr?(fix)?tail[pn]\d+$"),
    ("sources", r"^xr?src|^xpsrc[pn]$|^xpdeg[pn]$"),
    ("degeneration", r"^xdegen|^xfixdeg|^xdeg[pn]$|^x(fix)?switch$"),
    ("sinks", r"^xr?sink|^xndeg|^xncas"),
    ("pair", r"^x(fix)?in[pn]$"),
    ("cascodes", r"^xpcas"),
]


GM_CELLS = ("gm1", "gm3", "gm4")
GROUPING_LEVELS = ("xloop", "xarrays", "xfollowers")


def _noise_group(name, prefix, drawn=None, followers=None):
    """Device group of a noise source inside its block, or "all" for a block taken whole.

    drawn maps each drawn transconductor (gm1 to gm4) to a map of its instances, which carry no
    names of their own, to groups, and followers maps those of the drawn followers to their
    follower and group.
    """
    block = _noise_block(name, prefix)
    instances = [word for word in name[len(prefix) + 1:].split(".")[1:] if word.startswith("x")]
    if block == "followers":
        inside = instances[instances.index("xfollowers") + 1:] if "xfollowers" in instances else []
        if followers is None or not inside or inside[0] not in followers:
            raise MeasureError(f"{name} of the drawn followers has no follower")
        return followers[inside[0]]
    # Drop the path down to the block, then the gm cell's transconductor and gm2's slices.
    while instances and instances[0] in ("xdut",) + GROUPING_LEVELS:
        instances = instances[1:]
    inside = [word for word in instances[1:] if word != "xota" and not re.match(r"^xslice", word)]
    if not block.startswith("gm") and not block.startswith("buffer") or not inside:
        return block, "all"
    if block.startswith("buffer"):
        return block, "follower" if inside[-1] == "xfollower" else "follower_sink"
    if drawn and block in drawn:
        # The cell's own instance comes first; a kit resistor adds one of its own below it.
        if inside[0] not in drawn[block]:
            raise MeasureError(f"{inside[0]} of the drawn {block} has no device group")
        return block, drawn[block][inside[0]]
    if "xcmfb" in inside:
        return block, "cmfb"
    for group, pattern in NOISE_GROUPS:
        if re.search(pattern, inside[-1]):
            return block, group
    return block, "other"


def noise_groups(totals, prefix="onoise_total", drawn=None, followers=None):
    """Share of the output noise power of each device group in each block, in percent."""
    shares = {}
    for name, share in _device_powers(totals, prefix).items():
        key = _noise_group(name, prefix, drawn, followers)
        shares[key] = shares.get(key, 0.0) + share
    return dict(sorted(shares.items()))


def _heads(names, index):
    """True if a later name in the sorted list extends names[index] by '.' or '_'."""
    name = names[index]
    for later in names[index + 1:]:
        if not later.startswith(name):
            return False
        if later[len(name)] in "._":
            return True
    return False


def limit_margin(value, low=None, high=None):
    """Distance from a value to the nearer limit, negative outside the limits."""
    if low is None and high is None:
        raise MeasureError("no limit given")
    if value is None or not math.isfinite(value):
        raise MeasureError(f"value is not a finite number: {value!r}")
    margins = []
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    return min(margins)


def within(value, low=None, high=None):
    """Whether a value meets its limits, both ends included."""
    return limit_margin(value, low, high) >= 0


def worst_against(figures, low=None, high=None):
    """Name and value of the figure nearest to its limit, or farthest beyond it."""
    if not figures:
        raise MeasureError("no figures to compare")
    margins = {name: limit_margin(value, low, high) for name, value in figures.items()}
    name = min(margins, key=margins.get)
    return name, figures[name]


def spread(values):
    """Mean and sample standard deviation of at least two finite values."""
    try:
        numbers = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"values are not numbers: {values!r}") from error
    (array,) = _arrays(("values", numbers))
    return float(np.mean(array)), float(np.std(array, ddof=1))
