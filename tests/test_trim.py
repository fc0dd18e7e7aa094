import math

import pytest

from booquad import trim


class Biquad:
    """Loop equations of the filter: node 1 bandpass, node 2 lowpass."""

    def __init__(self, gm=200e-6, c_fixed=22.4e-12, c_lsb=0.68e-12, gm2_fixed=74 * 3.54e-6,
                 gm2_lsb=3.54e-6, gm4_ratio=1.0):
        self.gm = gm
        self.c_fixed = c_fixed
        self.c_lsb = c_lsb
        self.gm2_fixed = gm2_fixed
        self.gm2_lsb = gm2_lsb
        self.gm4 = gm * gm4_ratio
        self.calls = []

    def capacitance(self, cap_code):
        return self.c_fixed + cap_code * self.c_lsb

    def __call__(self, cap_code, q_code, frequency):
        self.calls.append((cap_code, q_code, frequency))
        s = 2j * math.pi * frequency
        c = self.capacitance(cap_code)
        gm2 = self.gm2_fixed + q_code * self.gm2_lsb
        denominator = s * s * c * c + s * c * gm2 + self.gm * self.gm4
        lowpass = self.gm * self.gm / denominator
        bandpass = s * c * self.gm / denominator
        return lowpass, bandpass


def expected_cap_code(model):
    target = model.gm / (2 * math.pi * 1e6)
    return round((target - model.c_fixed) / model.c_lsb)


@pytest.mark.parametrize("gm", [170e-6, 200e-6, 235e-6])
def test_trim_lands_nearest_codes(gm):
    model = Biquad(gm=gm, gm2_fixed=gm / 200e-6 * 74 * 3.54e-6, gm2_lsb=gm / 200e-6 * 3.54e-6)
    print(f"trim of a model with Gm {gm * 1e6:.0f} uS")
    result = trim.trim(model)
    assert result.cap_code == expected_cap_code(model)
    cap_codes = sorted(result.cap_metric_db)
    assert all(result.cap_metric_db[a] < result.cap_metric_db[b]
               for a, b in zip(cap_codes, cap_codes[1:]))
    metric = result.q_metric_db
    assert abs(metric[result.q_code]) <= min(abs(value) for value in metric.values()) + 1e-12
    # every call of the Q search uses the landed capacitor code
    assert all(call[0] == result.cap_code for call in model.calls if call[1] != 4)


def test_trim_q_code_follows_gm2():
    weak = trim.trim(Biquad(gm2_fixed=74 * 3.54e-6)).q_code
    strong = trim.trim(Biquad(gm2_fixed=77 * 3.54e-6)).q_code
    assert weak > strong


def test_trim_range_exhausted_names_code():
    with pytest.raises(trim.TrimError, match="code 31 .*not enough"):
        trim.trim(Biquad(gm=300e-6))
    with pytest.raises(trim.TrimError, match="code 0 .*not enough"):
        trim.trim(Biquad(gm=120e-6))


def test_trim_refuses_non_finite_response():
    model = Biquad()

    def broken(cap_code, q_code, frequency):
        if cap_code == 16:
            return float("nan"), 1.0
        return model(cap_code, q_code, frequency)

    with pytest.raises(trim.TrimError, match=r"cap_code 16, q_code 4, 1e\+06 Hz"):
        trim.trim(broken)


def test_trim_refuses_response_moving_the_wrong_way():
    model = Biquad()

    def reversed_bits(cap_code, q_code, frequency):
        return model(31 - cap_code, q_code, frequency)

    with pytest.raises(trim.TrimError):
        trim.trim(reversed_bits)


class ObserveLine:
    """observe as the register holds it, with a log of what the trim did."""

    def __init__(self, stuck=None):
        self.level = False
        self.stuck = stuck
        self.log = []

    def set(self, level):
        self.log.append(("set", level))
        self.level = level if self.stuck is None else self.stuck

    def read(self):
        self.log.append(("read", self.level))
        return self.level


def test_trim_searches_in_trim_mode_and_ends_in_service():
    model = Biquad()
    line = ObserveLine()
    seen = []

    def response(cap_code, q_code, frequency):
        seen.append(line.level)
        return model(cap_code, q_code, frequency)

    result = trim.trim(response, observe=line)
    print(f"trim landed {result.cap_code}/{result.q_code}, observe log {line.log}")
    assert seen and all(seen)
    assert line.log == [("set", True), ("set", False), ("read", False)]
    assert result.cap_code == expected_cap_code(model)


def test_trim_fails_when_observe_reads_back_high():
    with pytest.raises(trim.TrimError, match="observe reads back high"):
        trim.trim(Biquad(), observe=ObserveLine(stuck=True))
