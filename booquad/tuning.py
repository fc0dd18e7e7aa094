"""Tune code that holds the gm cell's Gm at its trimmed value."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from booquad import kit, netlist
from booquad.filtersim import (MID_TUNE_CODE, TOP_TUNE_CODE, TRIM_TEMP, TRIM_VDD, TUNE_BITS,
                               FilterSession, tune_params)
from booquad.trim import Q_DURING_CAP_SEARCH, Q_BITS, successive_approximation

TESTBENCH = netlist.BENCHES / "booquad_tune_point_tb.spice"
GM_HZ = 100e3
ROOM_CODES = 4


@dataclass
class TunePoint:
    code: int
    reference_us: float
    gm_us: float

    @property
    def room(self):
        return min(self.code, TOP_TUNE_CODE - self.code)


class TuneBench(FilterSession):
    """The gm cell and gm2 with their own bias generator and DAC, outputs held at vcm."""

    def __init__(self, ctx):
        super().__init__(ctx, "tune_point", testbench=TESTBENCH)

    def gm_us(self, code, vdd, temp, q_code=Q_DURING_CAP_SEARCH):
        """Gm of the gm cell and of gm2 at one tune code and one condition, in uS."""
        params = tune_params(code)
        params.update({f"q_b{bit}": (q_code >> bit) & 1 for bit in range(Q_BITS)})
        self.set(None, None, vdd=vdd, temp=temp, **params)
        vectors = ["i(vgm_p)", "i(vgm_n)", "v(gm_inp)", "v(gm_inn)",
                   "i(vgm2_p)", "i(vgm2_n)", "v(gm2_inp)", "v(gm2_inn)"]
        _, values = self.table(f"ac lin 1 {GM_HZ:g} {GM_HZ:g}", vectors)
        gm_p, gm_n, in_p, in_n, gm2_p, gm2_n, in2_p, in2_n = (value[0] for value in values)
        gm = abs(gm_n - gm_p) / abs(in_p - in_n) * 1e6
        gm2 = abs(gm2_n - gm2_p) / abs(in2_p - in2_n) * 1e6
        if not (np.isfinite(gm) and np.isfinite(gm2) and gm > 0 and gm2 > 0):
            raise RuntimeError(f"Gm at tune code {code}, {temp:g} C, {vdd:g} V is not a "
                               f"positive number: gm cell {gm!r}, gm2 {gm2!r}")
        return gm, gm2


def nearest_code(metric):
    """Tune code whose metric lies nearest zero, for a metric that rises with the code."""
    code, seen = successive_approximation(TUNE_BITS, metric)
    if code == 0 and seen[0] >= 0:
        return 0
    if code == TOP_TUNE_CODE:
        return code
    # The search has seen the code above, since it tried that code's bit and found it high
    above = code + 1
    return code if -seen[code] <= seen[above] else above


def fixed_point(bench, vdd, temp):
    """The code at which the gm cell's Gm here equals its mid-code value at 27 C and 1.80 V.

    This is the code that an ideal tuning loop would hold at these conditions.
    """
    reference, _ = bench.gm_us(MID_TUNE_CODE, TRIM_VDD, TRIM_TEMP)
    gms = {}

    def metric(code):
        gms[code], _ = bench.gm_us(code, vdd, temp)
        return gms[code] - reference

    code = nearest_code(metric)
    if code not in gms:
        metric(code)
    return TunePoint(code, reference, gms[code])


def tune_point(ctx):
    """Fixed point of the run's own conditions, from a session of its own.

    At the trim's own conditions the point is the mid code by definition, so no session runs.
    """
    if ctx.vdd == TRIM_VDD and ctx.temp == TRIM_TEMP:
        return TunePoint(MID_TUNE_CODE, None, None)
    with TuneBench(ctx) as bench:
        return fixed_point(bench, ctx.vdd, ctx.temp)


def step_figures(gms, low, high):
    """Largest and smallest step of Gm in percent, and the largest ratio of adjacent steps,
    over the codes low to high."""
    codes = range(low, high + 1)
    values = np.array([gms[code] for code in codes])
    steps = np.diff(values) / values[:-1] * 100
    if np.any(steps <= 0):
        raise ValueError(f"Gm does not rise at every code from {low} to {high}")
    ratios = np.maximum(steps[1:] / steps[:-1], steps[:-1] / steps[1:])
    return float(steps.max()), float(steps.min()), float(ratios.max()) if len(ratios) else 1.0


def sweep(ctx, temperatures=(-40.0, 125.0)):
    """Gm and gm2 at every code at the run's supply and both temperature ends."""
    with TuneBench(ctx) as bench:
        reference, reference2 = bench.gm_us(MID_TUNE_CODE, TRIM_VDD, TRIM_TEMP)
        tables = {temp: [bench.gm_us(code, ctx.vdd, temp) for code in range(TOP_TUNE_CODE + 1)]
                  for temp in temperatures}
    print(f"gm_mid_27c_us = {reference:.5g}", flush=True)
    print(f"gm_over_gm2_mid_27c = {reference / reference2:.5g}", flush=True)

    # Find the code that each end needs
    codes = {}
    for temp, table in tables.items():
        label = temperature_label(temp)
        gms = [gm for gm, _ in table]
        codes[temp] = nearest_code(lambda code: gms[code] - reference)
        room = min(codes[temp], TOP_TUNE_CODE - codes[temp])
        print(f"{label}: Gm {gms[0]:.4g} to {gms[-1]:.4g} uS over the codes", flush=True)
        print(f"tune_code_{label} = {codes[temp]}", flush=True)
        print(f"tune_room_{label} = {room}", flush=True)
        print(f"gm_error_{label}_pct = {(gms[codes[temp]] / reference - 1) * 100:.4g}", flush=True)

    # Print the steps over the codes used and over every code
    low, high = min(codes.values()), max(codes.values())
    for temp, table in tables.items():
        label = temperature_label(temp)
        gms = [gm for gm, _ in table]
        for span, (first, last) in (("used", (low, high)), ("all", (0, TOP_TUNE_CODE))):
            largest, smallest, ratio = step_figures(gms, first, last)
            print(f"step_largest_{span}_{label}_pct = {largest:.4g}", flush=True)
            print(f"step_smallest_{span}_{label}_pct = {smallest:.4g}", flush=True)
            print(f"step_adjacent_ratio_{span}_{label} = {ratio:.4g}", flush=True)
        ratios = [gm / gm2 for gm, gm2 in table]
        spread = (max(ratios[low:high + 1]) / min(ratios[low:high + 1]) - 1) * 100
        print(f"gm_over_gm2_{label} = {ratios[codes[temp]]:.5g}", flush=True)
        print(f"gm_over_gm2_spread_used_{label}_pct = {spread:.4g}", flush=True)
    return codes


def temperature_label(temp):
    return f"{'n' if temp < 0 else ''}{abs(temp):g}c"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(kit.CORNERS))
    parser.add_argument("--drawn", action="append", default=[],
                        help="extracted netlist that stands in for its schematic")
    args = parser.parse_args(argv)
    for corner in args.corner or ["tt_27C_1v80"]:
        workdir = netlist.ROOT / "build" / "tuning" / corner
        ctx = netlist.context(corner, workdir=workdir, drawn=args.drawn)
        print(f"tune sweep at {ctx.label}", flush=True)
        sweep(ctx)
    return 0


if __name__ == "__main__":
    sys.exit(main())
