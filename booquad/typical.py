"""Trim the typical circuit, print its codes and response, and plot it."""

import argparse
import sys
from pathlib import Path

import numpy as np

from booquad import measure, netlist, trim
from booquad.filtersim import FilterSession


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--temp", type=float, help="run temperature; the trim stays at 27 C")
    parser.add_argument("--vdd", type=float, help="run supply; the trim stays at 1.80 V")
    parser.add_argument("--cap-code", type=int, help="hold this code instead of trimming")
    parser.add_argument("--q-code", type=int, help="hold this code instead of trimming")
    parser.add_argument("--plot", default="doc/response.png")
    args = parser.parse_args(argv)

    ctx = netlist.context(args.corner, workdir=netlist.ROOT / "build" / "typical" / args.corner,
                          temp=args.temp, vdd=args.vdd)
    with FilterSession(ctx, "typical") as sim:
        if args.cap_code is None or args.q_code is None:
            print(f"trimming the schematic at {ctx.corner} 27 C 1.8 V", flush=True)
            result = sim.trim()
        else:
            result = trim.TrimResult(args.cap_code, args.q_code)
        print(f"measuring at {ctx.label}", flush=True)
        sim.set(result.cap_code, result.q_code)
        freqs, (lowpass, bandpass) = sim.ac(1e3, 50e6, 50)
    f3db = measure.f3db(freqs, lowpass)
    f0, quality, _ = measure.fit_lowpass(freqs, lowpass, fmax=2.5e6)
    print(f"cap_code = {result.cap_code}")
    print(f"q_code = {result.q_code}")
    print(f"f3db_mhz = {f3db / 1e6:.4f}")
    print(f"pole_q = {quality:.4f}")
    print(f"lp_gain = {abs(lowpass[0]):.4f}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for label, response in (("lowpass (outp - outn)", lowpass), ("bandpass (bpp - bpn)", bandpass)):
        axis.semilogx(freqs, 20 * np.log10(np.abs(response) / abs(lowpass[0])), label=label)
    axis.axvline(f3db, color="gray", linestyle=":", linewidth=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain re lowpass DC (dB)")
    axis.set_ylim(-60, 10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_title(f"{ctx.label}, schematic, codes {result.cap_code}/{result.q_code}, "
                   f"f-3dB {f3db / 1e6:.3f} MHz, Q {quality:.3f}", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    Path(args.plot).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.plot)
    print(f"wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
