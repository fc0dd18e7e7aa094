"""Gain, output level and service current of the drawn followers against their schematic."""

import math
import sys

from booquad import netlist, spice

CELL = "booquad_followers"
PARTS = ["booquad_followers", "booquad_buffer"]
SUFFIX = "_schematic"
SCHEMATIC_NAME = CELL + SUFFIX
BIAS = "booquad_bias"
TAGS = ("drawn", "schematic")

# followers: input port, output port
FOLLOWERS = [("lp_p", "outp"), ("lp_n", "outn"), ("bp_p", "bpp"), ("bp_n", "bpn")]
OBSERVATION = ("bp_p", "bp_n")
SOURCE_OHM = 1000
# A kit MIM capacitor of 31.6 um square is the ADC's 2 pF sampling capacitor.
LOAD = "sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6"


def renamed_schematic(texts):
    """The followers' schematic and its buffer under other names, beside the drawn cell.

    texts maps each part to its subcircuit file's text.
    """
    return netlist.renamed_parts(texts, PARTS, SUFFIX)


def figure_names():
    """Every figure that the deck prints, in order."""
    names = []
    for tag in TAGS:
        names += [f"{output}_gain_{tag}" for _, output in FOLLOWERS]
        names += [f"{output}_level_{tag}_v" for _, output in FOLLOWERS]
        names += [f"supply_trim_{tag}_ua", f"supply_service_{tag}_ua", f"supply_quiet_{tag}_ua"]
    return names


def deck(header, cells, schematic):
    lines = [
        "* followers, drawn and schematic",
        f".include {header}",
        f".include {cells}",
        f".include {schematic}",
        f".include {netlist.DRAWN_WIRES / 'booquad_buffer_inside.spice'}",
        "",
        "* bias generator on a supply of its own",
        "vbias vddbias 0 {vdd}",
        "vcm vcm 0 0.9",
        "iref vddbias iref 10u",
        "rref vddbias iref 100Meg",
        f"xbias vddbias 0 iref vcm vddbias pbias pcas ncas nbias ntail {BIAS}",
        "vobserve observe 0 {vdd}",
        "",
        "* inputs at 0.9 V, the observation pair's on a source of its own",
        "vdrive drive 0 dc 0.9 ac 1",
        "vdriveobserve driveobserve 0 dc 0.9 ac 1",
    ]
    for tag, subcircuit in (("drawn", CELL), ("schematic", SCHEMATIC_NAME)):
        lines += ["", f"* {tag} cell, each output on a 2 pF sampling capacitor",
                  f"vsupply_{tag} vdd_{tag} 0 {{vdd}}"]
        for source, output in FOLLOWERS:
            drive = "driveobserve" if source in OBSERVATION else "drive"
            lines.append(f"rsource_{source}_{tag} {drive} {source}_{tag} {SOURCE_OHM}")
            lines.append(f"xload_{output}_{tag} {output}_{tag} 0 {LOAD}")
            lines.append(f"xpocket_{output}_{tag} 0 {output}_{tag} vdd_{tag} booquad_buffer_inside")
        ports = " ".join(f"{source}_{tag}" for source, _ in FOLLOWERS)
        outputs = " ".join(f"{output}_{tag}" for _, output in FOLLOWERS)
        lines.append(f"x{tag} vdd_{tag} 0 {ports} {outputs} ntail observe {subcircuit}")

    def currents(name):
        return [f"let {name}_{tag}_ua = -1e6 * i(vsupply_{tag})" for tag in TAGS] + [
            f"print {name}_{tag}_ua" for tag in TAGS]

    # Print to twelve digits, so the off current stands clear of rounding.
    lines += ["", ".control", "set num_threads=1", "set numdgt=12", "",
              "* levels and current in trim mode", "op"]
    for tag in TAGS:
        for _, output in FOLLOWERS:
            lines.append(f"let {output}_level_{tag}_v = v({output}_{tag})")
            lines.append(f"print {output}_level_{tag}_v")
    lines += currents("supply_trim")
    lines += ["let pocket_leakage_na = -1e9 * @d.xpocket_outp_drawn.dpocket[id]",
              "print pocket_leakage_na"]
    lines += ["", "* low-frequency gain", "ac lin 1 10k 10k"]
    for tag in TAGS:
        for source, output in FOLLOWERS:
            name = f"{output}_gain_{tag}"
            lines.append(f"let {name} = mag(v({output}_{tag})) / mag(v({source}_{tag}))")
            lines.append(f"print {name}")
    lines += ["", "* service mode", "alter vobserve dc = 0", "op"]
    lines += currents("supply_service")
    lines += ["", "* service mode with the observation inputs at vss, so that pair is surely off",
              "alter vdriveobserve dc = 0", "op"]
    lines += currents("supply_quiet")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def summary(figures):
    """Figures of the rows from what the deck printed."""
    missing = [name for name in figure_names() if name not in figures]
    if missing:
        raise ValueError(f"the run printed no {', '.join(missing)}")
    bad = [name for name in figure_names() if not math.isfinite(figures[name])]
    if bad:
        raise ValueError(f"not a number: {', '.join(bad)}")
    gains = []
    levels = []
    for _, output in FOLLOWERS:
        reference = figures[f"{output}_gain_schematic"]
        if reference <= 0:
            raise ValueError(f"schematic gain of {output} is not positive")
        gains.append(100 * abs(figures[f"{output}_gain_drawn"] / reference - 1))
        drawn = figures[f"{output}_level_drawn_v"]
        levels.append(1e3 * abs(drawn - figures[f"{output}_level_schematic_v"]))
    result = {"gain_error_pct": max(gains), "level_error_mv": max(levels)}
    for tag in TAGS:
        trim = figures[f"supply_trim_{tag}_ua"]
        service = figures[f"supply_service_{tag}_ua"]
        quiet = figures[f"supply_quiet_{tag}_ua"]
        result[f"observation_on_{tag}_ua"] = trim - quiet
        # A difference of solver noise can come out negative, so its size is taken.
        result[f"observation_off_{tag}_ua"] = abs(service - quiet)
    result["followers_off_ua"] = result["observation_off_drawn_ua"]
    return result


def main():
    ctx = netlist.context()
    print(f"followers at {ctx.label}", flush=True)
    if BIAS not in netlist.defined_subcircuits(ctx.leaves):
        raise SystemExit(f"the run's netlist {ctx.leaves} has no {BIAS}")
    schematic, _ = netlist.schematic_beside_drawn(ctx, CELL, PARTS, SUFFIX)
    path = ctx.workdir / "followers.sp"
    path.write_text(deck(ctx.header, ctx.leaves, schematic))
    print("running op, ac and the service-mode op", flush=True)
    figures = spice.read_figures(spice.run_batch(path, ctx.workdir))
    try:
        result = summary(figures)
    except ValueError as error:
        raise SystemExit(str(error)) from error

    for _, output in FOLLOWERS:
        print(f"{output}_gain_drawn = {figures[f'{output}_gain_drawn']:.6g}", flush=True)
        print(f"{output}_gain_schematic = {figures[f'{output}_gain_schematic']:.6g}", flush=True)
        print(f"{output}_level_drawn_mv = {1e3 * figures[f'{output}_level_drawn_v']:.6g}", flush=True)
        print(f"{output}_level_schematic_mv = {1e3 * figures[f'{output}_level_schematic_v']:.6g}",
              flush=True)
    for tag in TAGS:
        for mode in ("trim", "service"):
            print(f"supply_{mode}_{tag}_ua = {figures[f'supply_{mode}_{tag}_ua']:.6g}", flush=True)
    if "pocket_leakage_na" not in figures:
        raise SystemExit("the run printed no pocket_leakage_na")
    print(f"pocket_leakage_na = {figures['pocket_leakage_na']:.4g}", flush=True)
    for name, value in result.items():
        print(f"{name} = {value:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
