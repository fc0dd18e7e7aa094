"""Long record on the loop model: a full-scale tone beside an inverter-like interferer."""

import argparse
import datetime
import json
import math
import sys
from pathlib import Path

import numpy as np

from booquad import measure, netlist, spice
from booquad.model import MODEL_PARAMETERS, MODEL_PORTS, ModelError, model_card, osdi_lines

TONE_HZ = 100e3
TONE_PEAK = 0.2
INTERFERER_PEAK = 0.05
INTERFERER_EDGE = 50e-9
# Odd multiples of these never land on a multiple of 100 kHz below the 100th
# harmonic, so every product has a bin of its own.
INTERFERER_HZ = [21e3, 53e3, 149e3, 307e3, 499e3, 997e3]
SETTLE = 0.1e-3
WINDOW = 1e-3
STEP = 10e-9
POINTS = 1 << 17
HARMONICS = 7
COLUMNS = ["interferer_khz", "tone_gain_db", "interferer_gain_db", "thd_dbc", "hd3_dbc",
           "worst_spur_dbc", "worst_spur_khz"]


def interferer_bins(frequency, count, odd_only=True):
    """Bins of the interferer's own harmonics in a one-window spectrum."""
    if frequency <= 0:
        return set()
    step = 2 if odd_only else 1
    base = int(round(frequency * WINDOW))
    return set(range(base, count, step * base))


def spectrum_figures(amplitude, tone_hz, interferer_hz, interferer_in):
    """Tone, harmonics, interferer and the worst other bin of a one-window spectrum.

    amplitude holds the peak of each 1/WINDOW bin. The interferer's odd harmonics
    pass linearly and are not counted as spurs.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    tone_bin = int(round(tone_hz * WINDOW))
    harmonic_bins = [order * tone_bin for order in range(2, HARMONICS + 1)]
    if harmonic_bins[-1] >= amplitude.size:
        raise ModelError("the spectrum is too short for the tone's harmonics")
    tone = amplitude[tone_bin]
    if tone <= 0:
        raise ModelError("no tone in the output")
    harmonics = amplitude[harmonic_bins]
    figures = {
        "tone": tone,
        "thd_dbc": 10 * math.log10(max(np.sum(harmonics ** 2), 1e-300) / tone ** 2),
        "hd3_dbc": 20 * math.log10(max(amplitude[3 * tone_bin], 1e-150) / tone),
        "interferer": None,
    }
    excluded = {0, tone_bin, *harmonic_bins} | interferer_bins(interferer_hz, amplitude.size)
    if interferer_hz > 0:
        figures["interferer"] = amplitude[int(round(interferer_hz * WINDOW))] / interferer_in
    others = np.array([index not in excluded for index in range(amplitude.size)])
    index = int(np.argmax(np.where(others, amplitude, -1.0)))
    figures["worst_spur_dbc"] = 20 * math.log10(max(amplitude[index], 1e-150) / tone)
    figures["worst_spur_hz"] = index / WINDOW
    return figures


def square_fundamental(peak, frequency, edge):
    """Fundamental peak of a trapezoidal square wave with equal edges."""
    shape = math.pi * frequency * edge
    return 4 * peak / math.pi * (math.sin(shape) / shape if shape else 1.0)


def transient_deck(parameters, interferer_hz, path):
    lines = ["* booquad loop model, tone and interferer", model_card(parameters), "vcm vcm 0 0.9"]
    for side, sign in (("p", 1), ("n", -1)):
        lines.append(f"vtone_{side} tone_{side} 0 dc 0.9 sin(0.9 {sign * TONE_PEAK / 2:g} "
                     f"{TONE_HZ:g} 0 0 0)")
        if interferer_hz > 0:
            period = 1 / interferer_hz
            high = sign * INTERFERER_PEAK / 2
            lines.append(f"vnoise_{side} hit_{side} tone_{side} dc 0 pulse({-high:g} {high:g} "
                         f"0 {INTERFERER_EDGE:g} {INTERFERER_EDGE:g} "
                         f"{period / 2 - INTERFERER_EDGE:.9g} {period:.9g})")
        else:
            lines.append(f"vnoise_{side} hit_{side} tone_{side} dc 0")
        lines.append(f"rin_{side} hit_{side} in{side} 1k")
    lines += [
        f"nloop {MODEL_PORTS} booquad_loop_model",
        # Keep abstol at 1 pA and vntol at 1 nV: tighter, the run stalled on a timestep too small
        # at one of the interferer's edges, at a different frequency with each parameter set.
        ".options reltol=1e-6 abstol=1e-12 vntol=1e-9",
        "",
        ".control",
    ] + osdi_lines() + [
        "set num_threads=1",
        f"tran {STEP:g} {SETTLE + WINDOW:g} {SETTLE / 2:g} {STEP:g}",
        "let lowpass = v(lp_p) - v(lp_n)",
        f"wrdata {path.stem}.txt lowpass",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_case(parameters, interferer_hz, workdir):
    name = f"record_{int(round(interferer_hz / 1e3))}k"
    deck = transient_deck(parameters, interferer_hz, workdir / f"{name}.sp")
    spice.run_batch(deck, workdir)
    times, values = (np.array(column) for column in spice.read_table(workdir / f"{name}.txt", 2))
    # Drop the repeated time points that ngspice writes at source breakpoints.
    keep = np.concatenate([[True], np.diff(times) > 0])
    times, values = times[keep], values[keep]
    amplitude = measure.coherent_spectrum(times, values, WINDOW, 1, POINTS)
    interferer_in = square_fundamental(INTERFERER_PEAK, interferer_hz, INTERFERER_EDGE)
    figures = spectrum_figures(amplitude, TONE_HZ, interferer_hz, interferer_in)
    row = {
        "interferer_khz": interferer_hz / 1e3,
        "tone_gain_db": 20 * math.log10(figures["tone"] / TONE_PEAK),
        "interferer_gain_db": (20 * math.log10(figures["interferer"])
                               if figures["interferer"] else float("nan")),
        "thd_dbc": figures["thd_dbc"],
        "hd3_dbc": figures["hd3_dbc"],
        "worst_spur_dbc": figures["worst_spur_dbc"],
        "worst_spur_khz": figures["worst_spur_hz"] / 1e3,
    }
    print("  " + ", ".join(f"{key} = {value:.4g}" for key, value in row.items()), flush=True)
    return row


def header_lines(record):
    parameters = record["parameters"]
    values = ", ".join(f"{name} {parameters[name]:.5g}" for name in MODEL_PARAMETERS)
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    return [
        f"# Generated by make model-record (booquad/record.py) on {today} from the Verilog-A loop "
        "model, not from transistors.",
        f"# Parameters from the block benches of python3 -m booquad.model at {record['corner']} "
        f"({record['temp']:g} C, {record['vdd']:g} V) on "
        f"{record.get('source', 'the schematic')}, cap_code "
        f"{record['cap_code']}, q_code {record['q_code']}: {values} (SI units).",
        f"# {TONE_PEAK * 2e3:g} mVpp differential {TONE_HZ / 1e3:g} kHz tone plus a "
        f"{INTERFERER_PEAK * 2e3:g} mVpp differential square interferer with "
        f"{INTERFERER_EDGE * 1e9:g} ns edges, {WINDOW * 1e3:g} ms window after "
        f"{SETTLE * 1e3:g} ms, lowpass node, no noise. Gains are output over input at each "
        "fundamental; a spur is the largest bin that is neither the tone, its harmonics nor the "
        "interferer's odd harmonics.",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", required=True, help="JSON written by booquad.model")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    record = json.loads(Path(args.parameters).read_text())
    missing = [name for name in MODEL_PARAMETERS if name not in record.get("parameters", {})]
    if missing:
        raise SystemExit(f"{args.parameters} has no {', '.join(missing)}")

    workdir = netlist.ROOT / "build" / "model" / "record"
    workdir.mkdir(parents=True, exist_ok=True)
    rows = []
    try:
        for interferer_hz in [0.0] + INTERFERER_HZ:
            print(f"model record, interferer {interferer_hz / 1e3:g} kHz", flush=True)
            rows.append(run_case(record["parameters"], interferer_hz, workdir))
    except (ModelError, measure.MeasureError, spice.SpiceError) as error:
        print(f"model record failed: {error}", file=sys.stderr, flush=True)
        return 1

    lines = header_lines(record) + [",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join("" if math.isnan(row[key]) else f"{row[key]:.4g}" for key in COLUMNS))
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
