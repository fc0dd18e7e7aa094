"""Blocks and the whole filter at the crossings."""

import argparse
import contextlib
import csv
import io
import sys
from collections import namedtuple
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from booquad import benches, blocks, kit, measure, netlist
from booquad.filtersim import FilterSession
from booquad.trim import CAP_BITS, Q_BITS

Limit = namedtuple("Limit", "low high held_to")
RECORDED = Limit(None, None, "no limit")

F3DB = Limit(0.98, 1.02, "the specification's, at 27 C")
F3DB_HELD = Limit(0.96, 1.04, "the specification's stretch row, every code held from the trim")
TUNE_ROOM = Limit(4, None, "four codes from each end of the tune range")
NODE_CM = Limit(0.85, 0.95, "the project's node common-mode band")
LANDING = "at least two codes from each end of the range"

FILTER_LIMITS = {
    "trim": {
        "cap_code": Limit(2, (1 << CAP_BITS) - 3, LANDING),
        "q_code": Limit(2, (1 << Q_BITS) - 3, LANDING),
    },
    "tuning": {
        "tune_code": RECORDED,
        "tune_code_room": TUNE_ROOM,
        "tune_gm_error_pct": RECORDED,
    },
    "response": {
        "f3db_mhz": F3DB,
        "pole_q": Limit(0.657, 0.757, "the specification's"),
        "lp_gain": Limit(0.95, 0.99, "the project's output gain row"),
        "output_cm_v": Limit(0.20, 0.45, "the project's output level row"),
        "node1_cm_v": NODE_CM,
        "node2_cm_v": NODE_CM,
        "output_offset_mv": RECORDED,
    },
    "thd": {
        "thd_dbc": Limit(None, -45, "the specification's, 400 mVpp differential at 100 kHz"),
    },
    "headroom": {
        "source_margin_mv": Limit(20, None, "the PMOS fold source 20 mV above vdsat"),
        "cascode_margin_mv": Limit(0, None, "drain-source voltage above vdsat"),
        "tail_margin_mv": Limit(0, None, "drain-source voltage above vdsat"),
        "tail_ua": RECORDED,
    },
}

BRANCH = "every fold branch above a third of its quiescent current (Design review, R1)"
BUDGETS = "booquad architecture, section Budgets"
SATURATION = "drain-source voltage above vdsat"
BLOCK_LIMITS = {
    "gmcell_dc": {
        "branch_min_ratio": Limit(1 / 3, None, BRANCH),
        "branch_quiescent_uA": RECORDED,
    },
    "gmcell_cm": {
        "static_cm_error": Limit(-3, 3, f"the CMFB budget of 3 mV static error ({BUDGETS})"),
        "static_cm_error_after_step": Limit(-3, 3, f"the CMFB budget of 3 mV static error "
                                                   f"({BUDGETS})"),
        "cm_overshoot": Limit(None, 20, "50 mV step under 20 % overshoot (Design review, R4)"),
    },
    "gm2_dc": {
        "branch_min_over_quiescent": Limit(1 / 3, None, BRANCH),
        "branch_quiescent_ua": RECORDED,
    },
    "bias_units": {
        "tail_error_pct": RECORDED,
        "source_error_pct": RECORDED,
        "sink_error_pct": RECORDED,
        "source_margin_mv": Limit(0, None, SATURATION),
        "sink_margin_mv": Limit(0, None, SATURATION),
        "source_cascode_margin_mv": Limit(0, None, SATURATION),
        "sink_cascode_margin_mv": Limit(0, None, SATURATION),
    },
    "capbank_codes": {
        "ratio_code0": RECORDED,
        "ratio_code31": RECORDED,
        "step_min_pf": Limit(0, None, "capacitance rising with every code, as the trim needs"),
        "tau_lsb_ns": Limit(None, 1.6, f"the switch budget of 1.6 ns ({BUDGETS})"),
        "tau_msb_ns": Limit(None, 1.6, f"the switch budget of 1.6 ns ({BUDGETS})"),
    },
    "buffer_ac": {
        "output_dc_v": RECORDED,
        "gain_10k": RECORDED,
        "pole_mhz": Limit(20, None, "the buffer budget, pole above 20 MHz into 2 pF "
                                    f"({BUDGETS})"),
        "sink_vds_margin_mv": Limit(0, None, SATURATION),
    },
}

COLUMNS = ["crossing", "bench", "figure", "value", "low", "high", "held_to", "status", "note"]


class Prefixed(io.TextIOBase):
    """A stream that marks every line with the run it comes from."""

    def __init__(self, prefix, stream):
        self.prefix = prefix
        self.stream = stream
        self.pending = ""

    def write(self, text):
        self.pending += text
        *lines, self.pending = self.pending.split("\n")
        for line in lines:
            self.stream.write(f"{self.prefix}: {line}\n")
        self.stream.flush()
        return len(text)

    def flush(self):
        self.stream.flush()


def labelled(prefix):
    return contextlib.redirect_stdout(Prefixed(prefix, sys.stdout))


def describe(error):
    return f"{type(error).__name__}: {error}".replace("\n", " ")[:300]


def judged(value, limit):
    """Status of a figure against its limit."""
    if limit.low is None and limit.high is None:
        return "recorded"
    return "met" if measure.within(value, limit.low, limit.high) else "missed"


def row(crossing, bench, figure, limit, value=None, error=None):
    entry = {"crossing": crossing, "bench": bench, "figure": figure, "value": "",
             "low": "" if limit.low is None else f"{limit.low:.6g}",
             "high": "" if limit.high is None else f"{limit.high:.6g}",
             "held_to": limit.held_to, "status": "failed to run", "note": ""}
    if error is not None:
        entry["note"] = error
    elif value is None:
        entry["note"] = "not measured"
    else:
        entry["value"] = f"{value:.6g}"
        try:
            entry["status"] = judged(value, limit)
        except measure.MeasureError as error:
            entry["note"] = describe(error)
    return entry


def bench_rows(crossing, bench, limits, figures, error=None):
    """One row per expected figure; a figure not printed failed to run."""
    rows = []
    for figure, limit in limits.items():
        if figure in figures:
            rows.append(row(crossing, bench, figure, limit, figures[figure]))
        else:
            rows.append(row(crossing, bench, figure, limit,
                            error=error or "figure not printed by the bench"))
    return rows


def stage(figures, errors, names, step):
    """Run one step of a session; figures it did not reach keep its error."""
    try:
        step()
    except Exception as error:
        # Record any failure and go on, so a crossing that breaks still gets its rows.
        print(f"failed: {describe(error)}", flush=True)
        for name in names:
            if name not in figures:
                errors[name] = describe(error)


def recorder(figures, keep=None):
    """Print each figure and keep it, or only those that keep renames."""
    def record(name, value, digits=4):
        benches.report(name, value, digits)
        if keep is None:
            figures[name] = value
        elif name in keep:
            figures[keep[name]] = value
    return record


def filter_figures(sim, result, figures, errors, names):
    """Measure the trimmed filter's pole, levels and THD at the session's conditions."""
    record = recorder(figures)
    stage(figures, errors, names, lambda: benches.response_ac(sim, record))
    stage(figures, errors, names, lambda: benches.response_levels(sim, record))
    stage(figures, errors, names, lambda: benches.headroom(sim, record))
    stage(figures, errors, names, lambda: benches.thd_figures(sim, result, record))


def run_blocks(crossing):
    rows = []
    with labelled(crossing):
        for deck, limits in BLOCK_LIMITS.items():
            print(f"block bench {deck}", flush=True)
            try:
                figures = blocks.run_deck(blocks.BLOCKS / f"{deck}.sp", crossing)
            except Exception as error:
                # Keep a deck that fails as rows that failed to run.
                print(f"failed: {describe(error)}", flush=True)
                rows += bench_rows(crossing, deck, limits, {}, describe(error))
                continue
            rows += bench_rows(crossing, deck, limits, figures)
            for entry in rows[-len(limits):]:
                print(f"  {entry['figure']} = {entry['value']} {entry['status']}", flush=True)
    return rows


def run_filter(crossing, drawn=()):
    figures, errors = {}, {}
    limits = {bench: dict(bench_limits) for bench, bench_limits in FILTER_LIMITS.items()}
    if kit.CORNERS[crossing][4] != 27:
        limits["response"]["f3db_mhz"] = F3DB_HELD
    names = [name for bench_limits in limits.values() for name in bench_limits]
    with labelled(crossing):
        try:
            ctx = netlist.context(crossing, drawn=drawn,
                                  workdir=netlist.ROOT / "build" / "crossings" / crossing)
            with FilterSession(ctx, "crossing", save=benches.LEVEL_NODES) as sim:
                result = benches.trimmed(sim)
                figures.update(cap_code=result.cap_code, q_code=result.q_code)
                stage(figures, errors, list(limits["tuning"]),
                      lambda: benches.fixed_point(sim, recorder(figures)))
                filter_figures(sim, result, figures, errors, names)
        except Exception as error:
            # Keep a trim or session that fails as rows that failed to run.
            print(f"failed: {describe(error)}", flush=True)
            for name in names:
                errors.setdefault(name, describe(error))
    rows = []
    for bench, bench_limits in limits.items():
        for figure, limit in bench_limits.items():
            if figure in figures:
                rows.append(row(crossing, bench, figure, limit, figures[figure]))
            else:
                rows.append(row(crossing, bench, figure, limit,
                                error=errors.get(figure, "not measured")))
    return rows


def write_rows(path, header, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {header}\n")
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("crossings", nargs="*", help="crossings to run, all of them if none "
                        f"are named: {', '.join(kit.CROSSINGS)}")
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--drawn", action="append", default=[],
                        help="extracted netlist that stands in for its block in the filter, repeatable")
    args = parser.parse_args(argv)
    crossings = args.crossings or list(kit.CROSSINGS)
    unknown = [name for name in crossings if name not in kit.CROSSINGS]
    if unknown:
        parser.error(f"unknown crossing {', '.join(unknown)}")

    # Queue the filter sessions first, since they take longest
    jobs = [(run_filter, crossing) for crossing in crossings]
    jobs += [(run_blocks, crossing) for crossing in crossings]
    arguments = {run_filter: (tuple(args.drawn),), run_blocks: ()}
    rows = {}
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {job: pool.submit(*job, *arguments[job[0]]) for job in jobs}
        for (function, crossing), future in futures.items():
            try:
                rows[function, crossing] = future.result()
            except Exception as error:
                # A worker that dies leaves one row that names its error.
                print(f"{crossing}: {function.__name__} failed: {describe(error)}", flush=True)
                rows[function, crossing] = [row(crossing, function.__name__, "all", RECORDED,
                                                error=describe(error))]

    ordered = [entry for crossing in crossings
               for function in (run_blocks, run_filter) for entry in rows[function, crossing]]
    source = (f"the filter with {', '.join(Path(path).stem for path in args.drawn)} extracted "
              "from the layout (C only), the block benches" if args.drawn else "the schematic")
    write_rows(args.out, f"generated by booquad/crossings.py (make crossings) from {source}, "
               "each crossing trimmed at 1.80 V and 27 C and measured at its own supply and "
               "temperature; do not edit", COLUMNS, ordered)
    for status in ("met", "missed", "failed to run", "recorded"):
        count = sum(entry["status"] == status for entry in ordered)
        print(f"{status}: {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
