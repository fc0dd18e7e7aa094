"""Transconductance of the drawn gm2 against its schematic at every q code and tuning level, at one corner."""

import sys

from booquad import netlist, spice

CELL = "booquad_gm2"
PARTS = ["booquad_gm2", "booquad_gm2_slice", "booquad_cmfb"]
SUFFIX = "_schematic"
SCHEMATIC_NAME = CELL + SUFFIX
CODES = range(8)
BITS = 3
TAGS = ("drawn", "schematic")
# tuning codes and the overdrive that the DAC's law gives each
TUNE_LEVELS = {0: 0.0325, 64: 0.13, 127: 0.512}


def renamed_schematic(texts):
    """gm2's schematic and its parts under other names, beside the drawn cell.

    texts maps each part to its subcircuit file's text.
    """
    return netlist.renamed_parts(texts, PARTS, SUFFIX)


def code_steps(code, vdd):
    """Lines that set the code pins: a source of the whole supply holds a bit low."""
    lines = []
    for bit in range(BITS):
        level = 0 if code >> bit & 1 else f"{vdd:g}"
        lines.append(f"alter vcode{bit} dc = {level}")
    return lines


def deck(header, cells, schematic, vdd):
    lines = [
        "* gm2 transconductance at every q code and tuning level, drawn and schematic",
        f".include {header}",
        f".include {cells}",
        f".include {schematic}",
        "vdd vdd 0 {vdd}",
        "vcm vcm 0 0.9",
        "vdrivep drivep vcm dc 0 ac 0.5",
        "vdriven driven vcm dc 0 ac -0.5",
        "",
        "* code pins shared by both cells",
    ]
    lines += [f"vcode{bit} vdd q_code{bit} dc {{vdd}}" for bit in range(BITS)]
    lines += [
        "",
        "* tuning level from a replica of the pair's source and of the device's threshold",
        "xvtsource vdd vcm vtsource 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "ivtsource vtsource 0 1.25u",
        "ivtthreshold vdd vtthreshold 0.2u",
        "xvtthreshold vtthreshold vtthreshold vtsource 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 "
        "ad=0.29 as=0.29 pd=2.58 ps=2.58",
        f"vvtoverdrive vtlevel vtthreshold {TUNE_LEVELS[64]}",
    ]
    for tag, subcircuit in zip(TAGS, (CELL, SCHEMATIC_NAME)):
        lines += [
            "",
            f"* {tag} cell with its outputs held at vcm",
            f"iref_{tag} vdd iref_{tag} 10u",
            f"rref_{tag} vdd iref_{tag} 100Meg",
            f"xbias_{tag} vdd 0 iref_{tag} vcm vdd pbias_{tag} pcas_{tag} ncas_{tag} nbias_{tag} ntail_{tag} "
            "booquad_bias",
            f"rvtune_{tag} vtlevel vtune_{tag} 100k",
            f"rinp_{tag} drivep inp_{tag} 1k",
            f"rinn_{tag} driven inn_{tag} 1k",
            f"x{tag} vdd 0 inp_{tag} inn_{tag} outp_{tag} outn_{tag} outp_{tag} outn_{tag} vcm "
            f"q_code0 q_code1 q_code2 pbias_{tag} pcas_{tag} ncas_{tag} nbias_{tag} ntail_{tag} vtune_{tag} "
            f"{subcircuit}",
            f"vholdp_{tag} outp_{tag} vcm 0",
            f"vholdn_{tag} outn_{tag} vcm 0",
        ]
    lines += ["", ".control", "set num_threads=1"]
    for tune, overdrive in TUNE_LEVELS.items():
        lines += ["", f"* tuning code {tune}", f"alter vvtoverdrive dc = {overdrive}"]
        for code in CODES:
            lines += [f"* q code {code}", *code_steps(code, vdd), "ac lin 1 10k 10k"]
            for tag in TAGS:
                name = figure_name(code, tune, tag)
                lines += [f"let {name} = 1e6 * (mag(i(vholdp_{tag})) + mag(i(vholdn_{tag})))",
                          f"echo {name} = $&{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def figure_name(code, tune, tag):
    return f"code{code}_tune{tune}_gm_{tag}_us"


def worst_error(figures):
    """Worst relative Gm error in percent over the codes and tuning levels, refusing a missing or bad figure."""
    worst = 0.0
    for tune in TUNE_LEVELS:
        for code in CODES:
            values = []
            for tag in TAGS:
                name = figure_name(code, tune, tag)
                if name not in figures:
                    raise ValueError(f"the run printed no {name}")
                values.append(figures[name])
            drawn, schematic = values
            if not schematic > 0:
                raise ValueError(f"schematic Gm at q code {code} and tuning code {tune} is not positive")
            worst = max(worst, 100 * abs(drawn / schematic - 1))
    return worst


def main():
    ctx = netlist.context()
    print(f"gm2 transconductance at {ctx.label}", flush=True)
    schematic, _ = netlist.schematic_beside_drawn(ctx, CELL, PARTS, SUFFIX)
    path = ctx.workdir / "gm2_gm.sp"
    path.write_text(deck(ctx.header, ctx.leaves, schematic, ctx.vdd))
    figures = spice.read_figures(spice.run_batch(path, ctx.workdir))
    try:
        error = worst_error(figures)
    except ValueError as problem:
        raise SystemExit(str(problem))
    for tune in TUNE_LEVELS:
        for code in CODES:
            for tag in TAGS:
                name = figure_name(code, tune, tag)
                print(f"{name} = {figures[name]:.5g}", flush=True)
    print(f"gm_error_pct = {error:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
