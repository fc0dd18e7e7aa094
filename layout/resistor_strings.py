# resistor strings against single devices

import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from booquad import kit, spice  # noqa: E402
from booquad_gmcell import RESISTORS  # noqa: E402

# single devices that the strings replace: w, l
SINGLE = {
    "degen": (1.41, 25.69),
    "source": (2.85, 13.36),
    "sink": (0.69, 51.96),
    "sense": (0.69, 9.49),
    "cmfb_degen": (0.35, 245),
    "gate": (0.69, 374),
}
LIMIT_PCT = 0.3


def deck(corner):
    lines = ["* resistor strings", kit.header(corner)]
    for group, (width, length) in SINGLE.items():
        strip_width, strip_length, count = RESISTORS[group]
        lines.append(f"v{group}_single {group}_single 0 1")
        lines.append(f"x{group}_single {group}_single 0 0 sky130_fd_pr__res_high_po w={width} l={length}")
        lines.append(f"v{group}_string {group}_n0 0 1")
        for index in range(count):
            lines.append(f"x{group}_strip{index} {group}_n{index} {group}_n{index + 1} 0 "
                         f"sky130_fd_pr__res_high_po w={strip_width} l={strip_length}")
        lines.append(f"r{group}_end {group}_n{count} 0 1e-3")
    lines += [".control", "set num_threads=1", "op"]
    for group in SINGLE:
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
            for group in SINGLE:
                single = figures[f"{group}_single_ohm"]
                string = figures[f"{group}_string_ohm"]
                error = 100 * (string / single - 1)
                verdict = "ok" if abs(error) <= LIMIT_PCT else "OFF"
                print(f"  {group}: single {single:.1f} ohm, string of {RESISTORS[group][2]} "
                      f"{string:.1f} ohm, {error:+.3f} % {verdict}", flush=True)
                failed |= abs(error) > LIMIT_PCT
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
