"""Timing figure of the trim register's frame, drawn from an Icarus run of the RTL."""

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "booquad_trim.sv", ROOT / "benches" / "logic" / "booquad_trim_frame_tb.sv"]
TOP = "booquad_trim_frame_tb"
SIGNALS = ["rst_n", "sclk", "sdi", "sload", "sdo", "cap_code", "q_code"]


def read_vcd(path, scope=TOP):
    """Changes of the top scope's signals: name -> [(time_ns, value string)]."""
    codes, changes, depth, time_ps = {}, {}, 0, 0
    in_header = True
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if in_header:
            if words[0] == "$scope":
                depth += 1
            elif words[0] == "$upscope":
                depth -= 1
            elif words[0] == "$var" and depth == 1 and words[4] in SIGNALS:
                codes[words[3]] = words[4]
                changes[words[4]] = []
            elif words[0] == "$enddefinitions":
                in_header = False
            continue
        if words[0].startswith("#"):
            time_ps = int(words[0][1:])
        elif words[0][0] in "01xz" and words[0][1:] in codes:
            changes[codes[words[0][1:]]].append((time_ps / 1e3, words[0][0]))
        elif words[0][0] == "b" and len(words) == 2 and words[1] in codes:
            changes[codes[words[1]]].append((time_ps / 1e3, words[0][1:]))
    missing = [name for name in SIGNALS if not changes.get(name)]
    if missing:
        raise ValueError(f"{path} has no changes of {missing}")
    return changes, time_ps / 1e3


def simulate(folder):
    vcd = Path(folder) / "frame.vcd"
    image = Path(folder) / "frame.vvp"
    print("running the frame on the RTL in Icarus", flush=True)
    subprocess.run(["iverilog", "-g2012", f'-DDUMPFILE="{vcd}"', "-s", TOP, "-o", str(image)]
                   + [str(path) for path in SOURCES], check=True)
    subprocess.run(["vvp", "-n", str(image)], check=True, stdout=subprocess.DEVNULL)
    return vcd


def draw(changes, end, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7.5, 3.4), dpi=100)
    for row, name in enumerate(SIGNALS):
        base = (len(SIGNALS) - 1 - row) * 1.5
        steps = changes[name] + [(end, changes[name][-1][1])]
        if name in ("cap_code", "q_code"):
            for (start, value), (stop, _) in zip(steps, steps[1:]):
                if stop <= start:
                    continue
                axis.plot([start, stop], [base, base], color="black", linewidth=0.8)
                axis.plot([start, stop], [base + 1, base + 1], color="black", linewidth=0.8)
                axis.plot([start, start], [base, base + 1], color="black", linewidth=0.8)
                label = str(int(value, 2)) if set(value) <= {"0", "1"} else value
                axis.text((start + stop) / 2, base + 0.5, label, ha="center", va="center",
                          fontsize=7)
        else:
            times, levels = [], []
            for (start, value), (stop, _) in zip(steps, steps[1:]):
                level = base + (1 if value == "1" else 0)
                times += [start, stop]
                levels += [level, level]
            axis.plot(times, levels, color="black", linewidth=0.8)
        axis.text(-40, base + 0.5, name, ha="right", va="center", fontsize=8)
    axis.set_xlim(-300, end)
    axis.set_yticks([])
    axis.set_xlabel("time (ns), sclk period 100 ns")
    for side in ("left", "right", "top"):
        axis.spines[side].set_visible(False)
    axis.set_title("Load of cap_code 24, q_code 5, then readback of the held word "
                   "(Icarus run of rtl/booquad_trim.sv, make plots)", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/plots/trim_frame.png")
    args = parser.parse_args(argv)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        changes, end = read_vcd(simulate(folder))
    draw(changes, end, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
