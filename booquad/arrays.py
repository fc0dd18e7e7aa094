"""C1/C2 of the drawn capacitor arrays against their schematic, over every code at one corner."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from booquad import netlist, spice

CELL = "booquad_arrays"
PARTS = ["booquad_arrays", "booquad_capbank", "booquad_capbank_inside"]
SUFFIX = "_schematic"
CODES = 32
BITS = 5
FREQUENCY = 1e6
TYPICAL_CODE = 14
ROW = re.compile(rf"^arrays_code\s+(\d+)((?:\s+{spice.NUMBER}){{4}})\s*$", re.MULTILINE)


def part_text(part):
    folder = netlist.CIRCUITS / "wires" if part.endswith("_inside") else netlist.CIRCUITS
    return (folder / f"{part}.spice").read_text()


def renamed_schematic(texts):
    """The arrays' schematic, the array and its inside wire estimate under other names.

    texts maps each part to its subcircuit file's text.
    """
    return netlist.renamed_parts(texts, PARTS, SUFFIX)


def deck(header, cells, schematic):
    codes = " ".join(f"cap_code{bit}" for bit in range(BITS))
    lines = [
        "* capacitor arrays C1/C2, drawn and schematic",
        f".include {header}",
        f".include {cells}",
        f".include {schematic}",
        ".csparam supply = {vdd}",
        "",
        "* hold every code bit at a rail",
    ]
    lines += [f"vcode{bit} cap_code{bit} 0 dc 0" for bit in range(BITS)]

    # Each array is measured in its own copy of the cell with the other array's outputs held
    # at AC ground, so coupling between the arrays counts alike in both ratios.
    for tag, subcircuit in (("drawn", CELL), ("schematic", CELL + SUFFIX)):
        for driven in (1, 2):
            name = f"{tag}{driven}"
            lines += ["", f"* {tag} cell with C{driven} driven in antiphase"]
            for array in (1, 2):
                ac = ("ac 0.5", "ac 0.5 180") if array == driven else ("ac 0", "ac 0")
                lines.append(f"v{name}_{array}p {name}_{array}p 0 dc 0.9 {ac[0]}")
                lines.append(f"v{name}_{array}n {name}_{array}n 0 dc 0.9 {ac[1]}")
            lines.append(f"x{name} {name}_1p {name}_1n {name}_2p {name}_2n 0 {codes} {subcircuit}")
            if tag == "schematic":
                for array in (1, 2):
                    lines.append(f"x{name}_inside{array} {name}_{array}p {name}_{array}n 0 "
                                 f"booquad_capbank_inside{SUFFIX}")

    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"let omega = 2*pi*{FREQUENCY:g}",
        "let code = 0",
        f"while code < {CODES}",
    ]
    for bit in range(BITS):
        lines += [f"  let level = supply*(floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)}))",
                  f"  alter vcode{bit} dc = $&level"]
    lines.append(f"  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")

    # take the pole-setting C per output: grounded part plus twice the floating part
    names = []
    for tag in ("drawn", "schematic"):
        for driven in (1, 2):
            name = f"c{driven}_{tag}"
            source = f"v{tag}{driven}_{driven}"
            lines.append(f"  let {name} = imag(i({source}n) - i({source}p))/omega*1e12")
            names.append(name)
    lines += [
        "  echo arrays_code $&code " + " ".join(f"$&{name}" for name in names),
        "  destroy all",
        "  let code = code + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_codes(text):
    """C1 and C2 of the drawn cell and of the schematic at each code, in pF."""
    codes = {}
    for match in ROW.finditer(text):
        values = [float(word) for word in match.group(2).split()]
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise ValueError(f"code {match.group(1)}: capacitances {values} are not all positive")
        codes[int(match.group(1))] = dict(zip(("c1_drawn", "c2_drawn", "c1_schematic",
                                               "c2_schematic"), values))
    missing = sorted(set(range(CODES)) - set(codes))
    if missing:
        raise ValueError(f"no capacitances for codes {missing}")
    return codes


def ratio_error_pct(codes):
    """Worst |ratio_drawn / ratio_schematic - 1| over the codes, in percent."""
    return max(100 * abs((row["c1_drawn"] / row["c2_drawn"])
                         / (row["c1_schematic"] / row["c2_schematic"]) - 1)
               for row in codes.values())


def c_error_pct(codes):
    """Worst |C_drawn / C_schematic - 1| of either array over the codes, in percent."""
    return max(100 * abs(row[f"c{array}_drawn"] / row[f"c{array}_schematic"] - 1)
               for row in codes.values() for array in (1, 2))


def plate_overlap_ff(text):
    """Extracted capacitance from each array's outputs to their own bit groups' bottom plates,
    beside the MIM devices, in fF per unit cell.

    The extraction counts the met4 top-plate strap over the met3 bottom plate under every MIM,
    which the device's own capacitance already holds (signoff/pending, tool_mim_overlap).
    """
    pattern = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
    total = 0.0
    for first, second, value in pattern.findall(text):
        for top, bottom in ((first, second), (second, first)):
            found = re.fullmatch(r"xc([12])_bottom\d([pn])", bottom)
            if found and top == f"c{found.group(1)}{found.group(2)}":
                total += float(value)
    units = 4 * sum(1 << bit for bit in range(5))
    if total <= 0:
        raise ValueError("no capacitance between the outputs and their bottom plates")
    return total / units * 1e15


def options(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_27C_1v80", help="corner of a run outside signoff")
    parser.add_argument("--drawn", default="build/extracted/booquad_arrays.spice",
                        help="extracted netlist for a run outside signoff")
    return parser.parse_args(argv)


def main(argv=None):
    args = options(argv)
    ctx = netlist.context(args.corner, drawn=[] if os.environ.get("SIGNOFF_HEADER")
                          else [args.drawn])
    print(f"capacitor arrays C1/C2 at {ctx.label}", flush=True)
    schematic, extracted = netlist.schematic_beside_drawn(
        ctx, CELL, PARTS, SUFFIX, {part: part_text(part) for part in PARTS})
    path = ctx.workdir / "arrays_ratio.sp"
    path.write_text(deck(ctx.header, ctx.leaves, schematic))
    try:
        codes = read_codes(spice.run_batch(path, ctx.workdir))
    except (spice.SpiceError, ValueError) as error:
        raise SystemExit(f"arrays bench failed: {error}")

    print("code  C1 drawn  C2 drawn  C1/C2 drawn  C1 schematic  C2 schematic  C1/C2 schematic (pF)")
    for code, row in sorted(codes.items()):
        print(f"{code:4d}  {row['c1_drawn']:8.4f}  {row['c2_drawn']:8.4f}  "
              f"{row['c1_drawn'] / row['c2_drawn']:11.6f}  {row['c1_schematic']:12.4f}  "
              f"{row['c2_schematic']:12.4f}  {row['c1_schematic'] / row['c2_schematic']:15.6f}")
    typical = codes[TYPICAL_CODE]
    for name, value in typical.items():
        print(f"{name}_code{TYPICAL_CODE}_pf = {value:.5g}", flush=True)
    print(f"c_error_pct = {c_error_pct(codes):.4g}", flush=True)
    print(f"ratio_error_pct = {ratio_error_pct(codes):.4g}", flush=True)
    if extracted:
        print(f"plate_overlap_ff_per_unit = {plate_overlap_ff(Path(ctx.leaves).read_text()):.4g}",
              flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
