"""Production trim of the capacitor and Q codes."""

import math
from dataclasses import dataclass, field

CAP_BITS = 5
Q_BITS = 3
TONE_HZ = 1.0e6
REFERENCE_HZ = 1.0e4
DROP_DB = 3.0
Q_DURING_CAP_SEARCH = 4


class TrimError(RuntimeError):
    """The trim cannot land a code."""


@dataclass
class TrimResult:
    cap_code: int
    q_code: int
    cap_metric_db: dict = field(default_factory=dict)
    q_metric_db: dict = field(default_factory=dict)


def _magnitude(value, what, cap_code, q_code, frequency):
    try:
        magnitude = abs(complex(value))
    except (TypeError, ValueError) as error:
        raise TrimError(f"{what} at cap_code {cap_code}, q_code {q_code}, {frequency:g} Hz "
                        f"is not a number: {value!r}") from error
    if not math.isfinite(magnitude) or magnitude <= 0:
        raise TrimError(f"{what} at cap_code {cap_code}, q_code {q_code}, {frequency:g} Hz "
                        f"is not a finite, nonzero number: {value!r}")
    return magnitude


def successive_approximation(bits, metric):
    """Largest code whose metric stays below zero, bit by bit from the top.

    metric rises with the code. Returns the code and every value seen.
    """
    seen = {}
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        seen[trial] = metric(trial)
        if seen[trial] < 0:
            code = trial
    if code not in seen:
        seen[code] = metric(code)
    return code, seen


def _nearer(code, seen, metric, bits, name, frequency):
    """Pick the code nearer the crossing, code or code + 1."""
    top = (1 << bits) - 1
    if code >= top or (code == 0 and seen[0] >= 0):
        raise TrimError(f"{name} search ended at code {code} of 0..{top} at {frequency:g} Hz: "
                        "the trim range is not enough")
    above = code + 1
    if above not in seen:
        seen[above] = metric(above)
    low, high = seen[code], seen[above]
    if not low < 0 <= high:
        raise TrimError(f"{name} metric does not rise with the code at {frequency:g} Hz: "
                        f"code {code} gives {low:.3f} dB, code {above} gives {high:.3f} dB")
    landed = code if -low <= high else above
    if landed in (0, top):
        raise TrimError(f"{name} search ended at code {landed} of 0..{top} at {frequency:g} Hz: "
                        "the trim range is not enough")
    return landed


def cap_metric_db(response, cap_code, q_code, tone_hz=TONE_HZ):
    """|BP| over |LP| at the tone, in dB; rises with the capacitor code."""
    lp, bp = response(cap_code, q_code, tone_hz)
    lp_magnitude = _magnitude(lp, "lowpass", cap_code, q_code, tone_hz)
    bp_magnitude = _magnitude(bp, "bandpass", cap_code, q_code, tone_hz)
    return 20 * math.log10(bp_magnitude / lp_magnitude)


def q_metric_db(response, cap_code, q_code, tone_hz=TONE_HZ, reference_hz=REFERENCE_HZ,
                drop_db=DROP_DB):
    """Drop of |LP| from the reference to the tone, less the target, in dB.

    More gm2 lowers the peak, so the metric rises with the Q code.
    """
    tone, _ = response(cap_code, q_code, tone_hz)
    reference, _ = response(cap_code, q_code, reference_hz)
    tone_magnitude = _magnitude(tone, "lowpass", cap_code, q_code, tone_hz)
    reference_magnitude = _magnitude(reference, "lowpass", cap_code, q_code, reference_hz)
    return -(20 * math.log10(tone_magnitude / reference_magnitude) + drop_db)


def trim(response, tone_hz=TONE_HZ, reference_hz=REFERENCE_HZ, drop_db=DROP_DB,
         q_start=Q_DURING_CAP_SEARCH, observe=None):
    """Land cap_code, then q_code.

    response(cap_code, q_code, frequency) returns the complex lowpass and
    bandpass responses (lp, bp) at one frequency. observe, where the part has the
    observation followers' switch, has set(level) and read(); the searches run with
    it set, and the trim ends by clearing it and reading it back.
    """
    if observe is not None:
        observe.set(True)
    result = _search(response, tone_hz, reference_hz, drop_db, q_start)
    if observe is not None:
        observe.set(False)
        if observe.read():
            raise TrimError("observe reads back high after the trim: the part would stay "
                             "in trim mode")
    return result


def _search(response, tone_hz, reference_hz, drop_db, q_start):
    def cap_metric(code):
        return cap_metric_db(response, code, q_start, tone_hz)

    code, cap_seen = successive_approximation(CAP_BITS, cap_metric)
    cap_code = _nearer(code, cap_seen, cap_metric, CAP_BITS, "cap_code", tone_hz)

    def q_metric(code):
        return q_metric_db(response, cap_code, code, tone_hz, reference_hz, drop_db)

    code, q_seen = successive_approximation(Q_BITS, q_metric)
    q_code = _nearer(code, q_seen, q_metric, Q_BITS, "q_code", tone_hz)
    return TrimResult(cap_code, q_code, cap_seen, q_seen)
