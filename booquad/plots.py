"""Datasheet plots: response, THD spectrum and noise with the drawn blocks, code sweep, mismatch."""

import argparse
import csv
import datetime
import sys
import textwrap
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from booquad import benches, measure, netlist
from booquad.filtersim import FilterSession

RESPONSE_CORNERS = ["tt_27C_1v80", "ss_125C_1v62", "ff_n40C_1v98"]
NOISE_CORNER = "ss_125C_1v62"
THD_CORNER = "tt_27C_1v80"
SOURCE = "every drawn block extracted"


def session_context(corner, name, drawn):
    return netlist.context(corner, workdir=netlist.ROOT / "build" / "plots" / f"{name}_{corner}",
                           drawn=drawn)


def response(corner, drawn):
    ctx = session_context(corner, "response", drawn)
    with FilterSession(ctx, "plot_response") as sim:
        result = benches.trimmed(sim)
        freqs, (lowpass, _) = sim.ac(1e4, 50e6, 40)
    return corner, result.cap_code, result.q_code, freqs, lowpass


def thd_spectrum(corner, drawn):
    ctx = session_context(corner, "thd", drawn)
    with FilterSession(ctx, "plot_thd", save=[]) as sim:
        result = benches.trimmed(sim)
        times, output = benches.thd_waveform(sim, result)
    periods = 4
    amplitude = measure.coherent_spectrum(times, output, 1 / benches.THD_HZ, periods)
    freqs = np.arange(amplitude.size) * benches.THD_HZ / periods
    thd = measure.thd_dbc(times, output, benches.THD_HZ, periods=periods)
    return corner, result.cap_code, result.q_code, freqs, amplitude, thd


def noise_density(corner, drawn):
    ctx = session_context(corner, "noise", drawn)
    with FilterSession(ctx, "plot_noise") as sim:
        result = benches.trimmed(sim)
        freqs, density = benches.noise_density(sim)
    total = measure.integrated_noise(freqs, density, *benches.NOISE_BAND)
    return corner, result.cap_code, result.q_code, freqs, density, total


def read_rows(path):
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


def plot_response(plt, results, out, stamp):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, cap_code, q_code, freqs, lowpass in results:
        f3db = measure.f3db(freqs, lowpass)
        axis.semilogx(freqs, 20 * np.log10(np.abs(lowpass) / abs(lowpass[0])),
                      label=f"{corner}, codes {cap_code}/{q_code}, f-3dB {f3db / 1e6:.3f} MHz")
    axis.axhline(-3, color="gray", linestyle=":", linewidth=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("outp - outn re DC (dB)")
    axis.set_ylim(-60, 5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_title(f"trimmed lowpass response, {SOURCE}, make plots {stamp}", fontsize=8)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_thd(plt, result, out, stamp):
    corner, cap_code, q_code, freqs, amplitude, thd = result
    level = 20 * np.log10(np.maximum(amplitude, 1e-12) / amplitude.max())
    keep = (freqs > 0) & (freqs <= 2e6)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(freqs[keep] / 1e3, level[keep], marker=".", linewidth=0.6)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-120, 5)
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"400 mVpp 100 kHz, {corner}, codes {cap_code}/{q_code}, THD {thd:.1f} dBc\n"
                   f"{SOURCE}, make plots {stamp}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_noise(plt, result, out, stamp):
    corner, cap_code, q_code, freqs, density, total = result
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.loglog(freqs, density * 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("outp - outn (nV/rtHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_title(f"output noise density, {corner}, codes {cap_code}/{q_code}, "
                   f"{total * 1e6:.1f} uVrms 1 kHz to 10 MHz\n{SOURCE}, make plots {stamp}",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_code_sweep(plt, path, out):
    rows = [row for row in read_rows(path) if row["f3db_mhz"]]
    header = Path(path).read_text().splitlines()[0].lstrip("# ")
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in dict.fromkeys(row["corner"] for row in rows):
        for q_code in ("0", "7"):
            points = [(int(row["cap_code"]), float(row["f3db_mhz"])) for row in rows
                      if row["corner"] == corner and row["q_code"] == q_code]
            codes, values = zip(*sorted(points))
            axis.plot(codes, values, linestyle="-" if q_code == "0" else "--",
                      label=f"{corner}, q_code {q_code}", linewidth=1)
    axis.axhspan(0.98, 1.02, color="gray", alpha=0.2)
    axis.set_xlabel("cap_code")
    axis.set_ylabel("f-3dB (MHz)")
    axis.grid(True, linewidth=0.3)
    axis.set_title(textwrap.fill(header, 110), fontsize=6)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_mismatch(plt, path, out):
    rows = read_rows(path)
    header = Path(path).read_text().splitlines()[0].lstrip("# ")
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in dict.fromkeys(row["corner"] for row in rows):
        values = [float(row["value"]) for row in rows
                  if row["corner"] == corner and row["figure"].startswith("f3db_27C")
                  and row["sample"].isdigit() and row["value"]]
        axis.hist(values, bins=np.arange(0.980, 1.0201, 0.002), alpha=0.6,
                  label=f"{corner}, {len(values)} values")
    axis.set_xlabel("f-3dB at 27 C, 1.62 and 1.98 V (MHz)")
    axis.set_ylabel("samples")
    axis.set_title(textwrap.fill(header, 110), fontsize=6)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--drawn", action="append", default=[],
                        help="extracted netlist that stands in for its block, repeatable")
    args = parser.parse_args(argv)
    missing = [path for path in args.drawn if not Path(path).is_file()]
    if not args.drawn or missing:
        raise SystemExit(f"no extracted netlists {missing}: run make extracted first")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    stamp = datetime.date.today().isoformat()

    # Run the simulations side by side
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        responses = pool.map(response, RESPONSE_CORNERS, [args.drawn] * len(RESPONSE_CORNERS))
        thd = pool.submit(thd_spectrum, THD_CORNER, args.drawn)
        noise = pool.submit(noise_density, NOISE_CORNER, args.drawn)
        responses, thd, noise = list(responses), thd.result(), noise.result()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Draw each plot
    plot_response(plt, responses, out / "response_corners.png", stamp)
    plot_thd(plt, thd, out / "thd_spectrum.png", stamp)
    plot_noise(plt, noise, out / "noise_density.png", stamp)
    results = netlist.ROOT / "doc" / "results"
    plot_code_sweep(plt, results / "code_sweep.csv", out / "code_sweep.png")
    plot_mismatch(plt, results / "mismatch.csv", out / "mismatch_f3db.png")
    for path in sorted(out.glob("*.png")):
        print(f"wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
