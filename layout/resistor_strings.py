# resistor strings against single devices

import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from booquad import kit, spice  # noqa: E402
import booquad_bias  # noqa: E402
import booquad_gmcell  # noqa: E402

# single devices that the strings replace: w, l
SINGLE = {
    "gmcell": {
        "degen": (1.41, 25.69),
        "source": (2.85, 13.36),
        "sink": (0.69, 51.96),
        "sense": (0.69, 41.3),
        "cmfb_degen": (0.35, 52.5),
        "gate": (0.69, 374),
    },
    "bias": {
        "reference": (1.41, 216),
        "pbias_degen": (1.41, 63.9),
        "ncas_degen": (1.41, 194.9),
    },
}
RESISTORS = {"gmcell": booquad_gmcell.RESISTORS, "bias": booquad_bias.RESISTORS}
GROUPS = [(cell, group) for cell in SINGLE for group in SINGLE[cell]]
LIMIT_PCT = 0.3


def deck(corner):
    lines = ["* resistor strings", kit.header(corner)]
    for cell, name in GROUPS:
        width, length = SINGLE[cell][name]
        strip_width, strip_length, count = RESISTORS[cell][name]
        group = f"{cell}_{name}"
        lines.append(f"v{group}_single {group}_single 0 1")
        lines.append(f"x{group}_single {group}_single 0 0 sky130_fd_pr__res_high_po w={width} l={length}")
        lines.append(f"v{group}_string {group}_n0 0 1")
        for index in range(count):
            lines.append(f"x{group}_strip{index} {group}_n{index} {group}_n{index + 1} 0 "
                         f"sky130_fd_pr__res_high_po w={strip_width} l={strip_length}")
        lines.append(f"r{group}_end {group}_n{count} 0 1e-3")
    lines += [".control", "set num_threads=1", "op"]
    for cell, name in GROUPS:
        group = f"{cell}_{name}"
        lines.append(f"let {group}_single_ohm = -1 / i(v{group}_single)")
        lines.append(f"let {group}_string_ohm = -1 / i(v{group}_string) - 1e-3")
        lines.append(f"echo {group}_single_ohm = $&{group}_single_ohm")
        lines.append(f"echo {group}_string_ohm = $&{group}_string_ohm")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    corners = sys.argv[1:] or ["tt_27C_1v80"]
    failed = False
    with tempfile.TemporaryDirectory() as workdir:
        for corner in corners:
            path = Path(workdir) / f"strings_{corner}.sp"
            path.write_text(deck(corner))
            figures = spice.read_figures(spice.run_batch(path, workdir))
            print(f"resistor strings at {corner}", flush=True)
            for cell, name in GROUPS:
                single = figures[f"{cell}_{name}_single_ohm"]
                string = figures[f"{cell}_{name}_string_ohm"]
                error = 100 * (string / single - 1)
                verdict = "ok" if abs(error) <= LIMIT_PCT else "OFF"
                print(f"  {cell} {name}: single {single:.1f} ohm, string of {RESISTORS[cell][name][2]} "
                      f"{string:.1f} ohm, {error:+.3f} % {verdict}", flush=True)
                failed |= abs(error) > LIMIT_PCT
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
