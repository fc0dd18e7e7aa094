"""Transconductance of the drawn gm cell against its schematic, at one corner."""

import sys

from booquad import netlist, spice

CELL = "booquad_gmcell"
PARTS = ["booquad_gmcell", "booquad_ota", "booquad_cmfb"]
SUFFIX = "_schematic"
SCHEMATIC_NAME = CELL + SUFFIX

# tuning codes and the DAC's law
CODES = (0, 32, 64, 96, 127)
OVERDRIVE_UNIT = 0.13 / 128


def overdrive(code):
    """The tuning devices' overdrive at a 7-bit code: unit * 2^e * (32 + m)."""
    octave, mantissa = divmod(code, 32)
    return OVERDRIVE_UNIT * 2 ** octave * (32 + mantissa)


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
            f"* tuning level of the {tag} cell through 100 kohm",
            "* The level rides on a replica of the pair's source and a threshold replica of the",
            "* tuning device, as the DAC's output does.",
            f"xvtsource_{tag} vdd vcm vtsource_{tag} 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 "
            "ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"ivtsource_{tag} vtsource_{tag} 0 1.25u",
            f"ivtthreshold_{tag} vdd vtthreshold_{tag} 0.2u",
            f"xvtthreshold_{tag} vtthreshold_{tag} vtthreshold_{tag} vtsource_{tag} 0 "
            "sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"vvtoverdrive_{tag} vtlevel_{tag} vtthreshold_{tag} {overdrive(64):.6g}",
            f"rvtune_{tag} vtlevel_{tag} vtune_{tag} 100k",
            "",
            f"* {tag} cell with its outputs held at vcm",
            f"iref_{tag} vdd iref_{tag} 10u",
            f"rref_{tag} vdd iref_{tag} 100Meg",
            f"xbias_{tag} vdd 0 iref_{tag} vcm vdd pbias_{tag} pcas_{tag} ncas_{tag} nbias_{tag} ntail_{tag} "
            "booquad_bias",
            f"rinp_{tag} drivep inp_{tag} 1k",
            f"rinn_{tag} driven inn_{tag} 1k",
            f"x{tag} vdd 0 inp_{tag} inn_{tag} outp_{tag} outn_{tag} outp_{tag} outn_{tag} vcm "
            f"pbias_{tag} pcas_{tag} ncas_{tag} nbias_{tag} ntail_{tag} vtune_{tag} {subcircuit}",
            f"vholdp_{tag} outp_{tag} vcm 0",
            f"vholdn_{tag} outn_{tag} vcm 0",
        ]
    lines += [
        "",
        ".control",
        "set num_threads=1",
    ]
    for code in CODES:
        lines += [
            "",
            f"* code {code}",
            f"alter vvtoverdrive_drawn dc = {overdrive(code):.6g}",
            f"alter vvtoverdrive_schematic dc = {overdrive(code):.6g}",
            "ac lin 1 10k 10k",
            "let gm_drawn = 1e6 * (mag(i(vholdp_drawn)) + mag(i(vholdn_drawn)))",
            "let gm_schematic = 1e6 * (mag(i(vholdp_schematic)) + mag(i(vholdn_schematic)))",
            f"echo gm_drawn_code{code}_us = $&gm_drawn",
            f"echo gm_schematic_code{code}_us = $&gm_schematic",
        ]
    lines += [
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

    # compare the cells code by code
    errors = []
    for code in CODES:
        drawn, schematic = (f"gm_{tag}_code{code}_us" for tag in ("drawn", "schematic"))
        for name in (drawn, schematic):
            if name not in figures:
                raise SystemExit(f"the run printed no {name}")
            print(f"{name} = {figures[name]:.5g}", flush=True)
        if not figures[schematic] > 0:
            raise SystemExit(f"schematic Gm at code {code} is not positive")
        errors.append(100 * abs(figures[drawn] / figures[schematic] - 1))
        print(f"gm_error_code{code}_pct = {errors[-1]:.4g}", flush=True)
    print(f"gm_error_pct = {max(errors):.4g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
