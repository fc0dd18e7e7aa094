"""Transconductance of the drawn gm cell against its schematic, at one corner."""

import sys

from booquad import netlist, spice

CELL = "booquad_gmcell"
PARTS = ["booquad_gmcell", "booquad_ota", "booquad_cmfb"]
SUFFIX = "_schematic"
SCHEMATIC_NAME = CELL + SUFFIX


def renamed_schematic(texts):
    """The gm cell's schematic and its parts under other names, beside the drawn cell.

    texts maps each part to its subcircuit file's text.
    """
    return netlist.renamed_parts(texts, PARTS, SUFFIX)


def deck(header, cells, schematic):
    lines = [
        "* gm cell transconductance, drawn and schematic",
        f".include {header}",
        f".include {cells}",
        f".include {schematic}",
        "vdd vdd 0 {vdd}",
        "vcm vcm 0 0.9",
        "vdrivep drivep vcm dc 0 ac 0.5",
        "vdriven driven vcm dc 0 ac -0.5",
    ]
    for tag, subcircuit in (("drawn", CELL), ("schematic", SCHEMATIC_NAME)):
        lines += [
            "",
            f"* {tag} cell with its outputs held at vcm",
            f"iref_{tag} vdd iref_{tag} 10u",
            f"rref_{tag} vdd iref_{tag} 100Meg",
            f"xbias_{tag} vdd 0 iref_{tag} vcm vdd pbias_{tag} pcas_{tag} ncas_{tag} nbias_{tag} ntail_{tag} "
            "booquad_bias",
            f"rinp_{tag} drivep inp_{tag} 1k",
            f"rinn_{tag} driven inn_{tag} 1k",
            f"x{tag} vdd 0 inp_{tag} inn_{tag} outp_{tag} outn_{tag} outp_{tag} outn_{tag} vcm "
            f"pbias_{tag} pcas_{tag} ncas_{tag} nbias_{tag} ntail_{tag} {subcircuit}",
            f"vholdp_{tag} outp_{tag} vcm 0",
            f"vholdn_{tag} outn_{tag} vcm 0",
        ]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "ac lin 1 10k 10k",
        "let gm_drawn = 1e6 * (mag(i(vholdp_drawn)) + mag(i(vholdn_drawn)))",
        "let gm_schematic = 1e6 * (mag(i(vholdp_schematic)) + mag(i(vholdn_schematic)))",
        "echo gm_drawn_us = $&gm_drawn",
        "echo gm_schematic_us = $&gm_schematic",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    ctx = netlist.context()
    print(f"gm cell transconductance at {ctx.label}", flush=True)
    schematic, _ = netlist.schematic_beside_drawn(ctx, CELL, PARTS, SUFFIX)
    path = ctx.workdir / "gmcell_gm.sp"
    path.write_text(deck(ctx.header, ctx.leaves, schematic))
    figures = spice.read_figures(spice.run_batch(path, ctx.workdir))
    for name in ("gm_drawn_us", "gm_schematic_us"):
        if name not in figures:
            raise SystemExit(f"the run printed no {name}")
        print(f"{name} = {figures[name]:.5g}", flush=True)
    if figures["gm_schematic_us"] <= 0:
        raise SystemExit("schematic Gm is not positive")
    error = 100 * abs(figures["gm_drawn_us"] / figures["gm_schematic_us"] - 1)
    print(f"gm_error_pct = {error:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
