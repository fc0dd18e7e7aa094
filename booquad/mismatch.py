"""Mismatch sweep of the trimmed filter."""

import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from booquad import benches, kit, measure, netlist
from booquad.crossings import (F3DB, FILTER_LIMITS, Limit, describe, filter_figures, judged,
                               labelled, recorder, stage, write_rows)
from booquad.filtersim import TRIM_TEMP, FilterSession

CORNERS = ["tt_27C_1v80", "ss_n40C_1v62", "ff_n40C_1v98"]
FIRST_SEED = 1001
SAMPLES = 30
SUPPLY_ENDS = {"1v62": 1.62, "1v98": 1.98}

LIMITS = {
    "cap_code": FILTER_LIMITS["trim"]["cap_code"],
    "q_code": FILTER_LIMITS["trim"]["q_code"],
    **{f"f3db_27C_{name}_mhz": F3DB for name in SUPPLY_ENDS},
    **{name: FILTER_LIMITS["response"][name]
       for name in ("pole_q", "lp_gain", "output_cm_v", "node1_cm_v", "node2_cm_v",
                    "output_offset_mv")},
    "thd_dbc": FILTER_LIMITS["thd"]["thd_dbc"],
    "tune_code": FILTER_LIMITS["tuning"]["tune_code"],
}

SIGMA = Limit(None, None, "")

COLUMNS = ["corner", "sample", "figure", "value", "low", "high", "held_to", "status", "note"]


def run_sample(corner, seed, drawn=()):
    """Trim one mismatch draw, then measure it at both supply ends and its own conditions."""
    figures, errors = {}, {}
    names = list(LIMITS)
    workdir = netlist.ROOT / "build" / "mismatch" / corner / f"seed_{seed}"
    with labelled(f"{corner} seed {seed}"):
        try:
            ctx = netlist.context(corner, workdir=workdir, seed=seed, drawn=drawn)
            with FilterSession(ctx, "mismatch", save=benches.LEVEL_NODES) as sim:
                result = benches.trimmed(sim)
                figures.update(cap_code=result.cap_code, q_code=result.q_code)

                # Read f-3dB at 27 C at both supply ends
                for name, vdd in SUPPLY_ENDS.items():
                    print(f"response at {TRIM_TEMP:g} C {vdd:g} V", flush=True)
                    sim.set(result.cap_code, result.q_code, vdd=vdd, temp=TRIM_TEMP)
                    record = recorder(figures, {"f3db_mhz": f"f3db_27C_{name}_mhz"})
                    stage(figures, errors, [f"f3db_27C_{name}_mhz"],
                          lambda: benches.response_ac(sim, record))

                # Measure pole, levels and THD at the corner's own conditions, trim's tune code held
                print(f"response at {ctx.label}", flush=True)
                stage(figures, errors, ["tune_code"],
                      lambda: benches.fixed_point(sim, recorder(figures)))
                sim.set(result.cap_code, result.q_code)
                filter_figures(sim, result, figures, errors, names)
        except Exception as error:
            # Keep a trim or session that fails as rows that failed to run.
            print(f"failed: {describe(error)}", flush=True)
            for name in names:
                errors.setdefault(name, describe(error))

    # Count a figure that is not a number as one that failed to run
    for name, value in list(figures.items()):
        if not math.isfinite(value):
            errors[name] = f"figure is not a finite number: {value!r}"
            del figures[name]
    return {name: figures[name] for name in names if name in figures}, errors


def entry(corner, sample, figure, limit, value=None, status=None, note=""):
    return {"corner": corner, "sample": sample, "figure": figure,
            "value": "" if value is None else f"{value:.6g}",
            "low": "" if limit.low is None else f"{limit.low:.6g}",
            "high": "" if limit.high is None else f"{limit.high:.6g}",
            "held_to": limit.held_to, "status": status, "note": note}


def sample_rows(corner, seed, figures, errors):
    rows = []
    for figure, limit in LIMITS.items():
        if figure in figures:
            rows.append(entry(corner, seed, figure, limit, figures[figure],
                              judged(figures[figure], limit)))
        else:
            rows.append(entry(corner, seed, figure, limit, status="failed to run",
                              note=errors.get(figure, "not measured")))
    return rows


def summary_rows(corner, samples):
    """Mean, sigma, 3 sigma and worst of each figure over the samples of one corner.

    samples maps each seed to (figures, errors). The worst is the sample
    nearest to the limit or farthest beyond it, and the 3 sigma row the
    end of mean +/- 3 sigma nearer the limit. A figure with no limit
    takes the sample of largest magnitude as its worst.
    """
    rows = []
    for figure, limit in LIMITS.items():
        values = {seed: figures[figure] for seed, (figures, _) in samples.items()
                  if figure in figures}
        failed = len(samples) - len(values)
        counts = f"{len(values)} of {len(samples)} samples ran"
        if len(values) < 2:
            rows.append(entry(corner, "worst", figure, limit, status="failed to run",
                              note=f"{counts}, too few for statistics"))
            continue
        mean, sigma = measure.spread(list(values.values()))
        rows.append(entry(corner, "mean", figure, limit, mean, "recorded", counts))
        rows.append(entry(corner, "sigma", figure, SIGMA, sigma, "recorded", counts))
        if limit.low is None and limit.high is None:
            seed, value = measure.worst({seed: abs(value) for seed, value in values.items()},
                                        lowest=False)
            value = values[seed]
            status = "recorded"
        else:
            ends = {"mean - 3 sigma": mean - 3 * sigma, "mean + 3 sigma": mean + 3 * sigma}
            end, level = measure.worst_against(ends, limit.low, limit.high)
            rows.append(entry(corner, "3 sigma", figure, limit, level,
                              judged(level, limit), f"{end}; {counts}"))
            seed, value = measure.worst_against(values, limit.low, limit.high)
            missed = sum(not measure.within(other, limit.low, limit.high)
                         for other in values.values())
            counts += f", {missed} missed"
            status = "missed" if missed else "failed to run" if failed else "met"
        rows.append(entry(corner, "worst", figure, limit, value, status,
                          f"seed {seed}; {counts}"))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(kit.CORNERS),
                        help=f"corner to sample, repeatable (default {' and '.join(CORNERS)})")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--first-seed", type=int, default=FIRST_SEED)
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--drawn", action="append", default=[],
                        help="extracted netlist that stands in for its block, repeatable")
    args = parser.parse_args(argv)
    if args.samples < 1:
        parser.error("--samples must be at least 1")
    corners = args.corner or CORNERS
    seeds = range(args.first_seed, args.first_seed + args.samples)

    jobs = [(corner, seed) for corner in corners for seed in seeds]
    results = {}
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {job: pool.submit(run_sample, *job, tuple(args.drawn)) for job in jobs}
        for (corner, seed), future in futures.items():
            try:
                results[corner, seed] = future.result()
            except Exception as error:
                # A worker that dies fails every figure of its sample.
                print(f"{corner} seed {seed}: failed: {describe(error)}", flush=True)
                results[corner, seed] = {}, {name: describe(error) for name in LIMITS}

    rows = []
    for corner in corners:
        samples = {seed: results[corner, seed] for seed in seeds}
        for seed, (figures, errors) in samples.items():
            rows += sample_rows(corner, seed, figures, errors)
        rows += summary_rows(corner, samples)
    source = (f"the filter with {', '.join(Path(path).stem for path in args.drawn)} extracted "
              "from the layout (C only)" if args.drawn else "the schematic")
    write_rows(args.out, f"generated by booquad/mismatch.py (make mismatch) from {source}, "
               f"seeds {seeds[0]} to {seeds[-1]} at each corner, each sample trimmed at 1.80 V "
               "and 27 C; f-3dB at 27 C at both supply ends, the rest at the corner's own "
               "supply and temperature; do not edit", COLUMNS, rows)
    for row in rows:
        if row["sample"] == "worst":
            print(f"{row['corner']} {row['figure']}: worst {row['value']} ({row['note']}) "
                  f"{row['status']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
