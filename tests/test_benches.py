import numpy as np
import pytest

from booquad import benches, tuning
from booquad.filtersim import MID_TUNE_CODE
from booquad.netlist import Context
from booquad.trim import TrimResult

# Pole of the stand-in filter at each tune code: the held code reads low, the fixed point on target
POLES_MHZ = {MID_TUNE_CODE: 0.90, 70: 1.00}
FIXED_POINT = 70


class FakeFilter:
    """A Butterworth lowpass whose pole follows the held tune code, in place of ngspice."""

    def __init__(self, ctx, *args, **kwargs):
        self.ctx = ctx
        self.tune_code = MID_TUNE_CODE
        self.held = []
        self.analysed_at = []
        FakeFilter.last = self

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def trim(self):
        return TrimResult(12, 4, {}, {})

    def set(self, cap_code, q_code, **params):
        pass

    def hold_tune(self, code):
        self.held.append(code)
        self.tune_code = code

    def ac(self, start, stop, points_per_decade):
        self.analysed_at.append(self.tune_code)
        freqs = np.logspace(np.log10(start), np.log10(stop), 200)
        s = 1j * freqs / (POLES_MHZ[self.tune_code] * 1e6)
        lowpass = 1 / (s * s + s / 0.7071 + 1)
        return freqs, (lowpass, lowpass * s)

    def operating_point(self, vectors):
        return [0.35, 0.35, 0.9, 0.9, 0.9, 0.9]


def run_response(monkeypatch, capsys, temp):
    ctx = Context(None, None, None, "tt_27C_1v80", 1.8, temp, "")
    monkeypatch.setattr(benches, "FilterSession", FakeFilter)
    monkeypatch.setattr(tuning, "tune_point",
                        lambda ctx: tuning.TunePoint(FIXED_POINT, 200.0, 200.2))
    benches.bench_response(ctx)
    output = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    with capsys.disabled():
        print(output, flush=True)
    return {name: float(value) for name, value in printed.items()}, FakeFilter.last


def test_response_reads_the_specification_rows_at_the_held_code(monkeypatch, capsys):
    print("response at -40 C: held code, then the fixed point", flush=True)
    printed, sim = run_response(monkeypatch, capsys, -40.0)
    assert printed["f3db_mhz"] == pytest.approx(0.90, rel=2e-3)
    assert printed["f3db_tuned_mhz"] == pytest.approx(1.00, rel=2e-3)
    assert printed["pole_q_tuned"] == pytest.approx(0.7071, rel=1e-2)
    assert printed["tune_code"] == FIXED_POINT
    assert sim.analysed_at == [MID_TUNE_CODE, FIXED_POINT]
    assert sim.held[-1] == MID_TUNE_CODE


def test_response_at_the_trim_temperature_skips_the_fixed_point(monkeypatch, capsys):
    print("response at 27 C: held code only", flush=True)
    printed, sim = run_response(monkeypatch, capsys, 27.0)
    assert printed["f3db_mhz"] == pytest.approx(0.90, rel=2e-3)
    assert "f3db_tuned_mhz" not in printed and "tune_code" not in printed
    assert sim.analysed_at == [MID_TUNE_CODE]
