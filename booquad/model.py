"""Model bench: block figures, the Verilog-A loop model and the transistors at one corner."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from booquad import measure, netlist, spice
from booquad.benches import report, trimmed
from booquad.filtersim import LOWPASS, MID_TUNE_CODE, TUNE_BITS, FilterSession, code_params

OSDI = netlist.ROOT / "build" / "model" / "booquad.osdi"
BLOCK_HZ = 1e6
FULL_SCALE = 0.2
DC_POINTS = 12
NOISE_BAND = (10.0, 10e6)
OUTPUT_NOISE_BAND = (1e3, 10e6)
AC_BAND = (1e3, 20e6)
NODE_LOAD = "sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6"
MODEL_PORTS = "inp inn bp_p bp_n lp_p lp_n vcm"
NODE2 = "v(xdut.lp_p)-v(xdut.lp_n)"


class ModelError(RuntimeError):
    """A block figure or the model's response cannot be taken."""


# Model parameters

def lowpass_denominator(gm, go, gm2, c1, c2):
    """Coefficients of s^2, s and 1 in the lowpass denominator over C1 C2.

    Node 1 carries the outputs of gm1, gm2 and gm4, node 2 the output of gm3,
    each with go, so the DC gain is gm^2 over the constant term.
    """
    return (1.0, (gm2 + 3 * go) / c1 + go / c2,
            (gm * gm + go * (gm2 + 3 * go)) / (c1 * c2))


def pole(gm, go, gm2, c1, c2):
    """Pole frequency in hertz and Q of the loop's equations."""
    _, b, c = lowpass_denominator(gm, go, gm2, c1, c2)
    omega = math.sqrt(c)
    return omega / (2 * math.pi), omega / b


def lowpass_response(freqs, gm, go, gm2, c1, c2):
    """Differential node 2 over the differential input."""
    s = 2j * math.pi * np.asarray(freqs, dtype=float)
    _, b, c = lowpass_denominator(gm, go, gm2, c1, c2)
    return gm * gm / (c1 * c2) / (s * s + b * s + c)


def third_order(amplitude, currents):
    """Gm and a3 of i = Gm (v - a3 v^3) from currents at v = A cos(theta_k).

    The points sit at theta_k = pi (k + 1/2) / N, so the fundamental and the
    third harmonic of a full-scale tone come out of a cosine transform, and the
    fitted cubic gives exactly that tone's fundamental and HD3.
    """
    currents = np.asarray(currents, dtype=float)
    count = currents.size
    if count < 6 or not np.all(np.isfinite(currents)):
        raise ModelError(f"third_order needs at least six finite currents, got {currents!r}")
    if amplitude <= 0:
        raise ModelError("amplitude must be positive")
    theta = math.pi * (np.arange(count) + 0.5) / count
    first = 2 / count * np.sum(currents * np.cos(theta))
    third = 2 / count * np.sum(currents * np.cos(3 * theta))
    if first <= 0:
        raise ModelError("the fundamental current is not positive: a reversed input or output")
    ratio = third / first
    share = -ratio / (1 - 3 * ratio)
    a3 = 4 * share / amplitude ** 2
    gm = first / (amplitude * (1 - 3 * share))
    return gm, a3


def dc_points(amplitude=FULL_SCALE, count=DC_POINTS):
    return [amplitude * math.cos(math.pi * (index + 0.5) / count) for index in range(count)]


def noise_fit(freqs, density):
    """White level and 1/f corner of a noise density, S(f) = white^2 (1 + corner / f).

    The fit is a least-squares line in power against 1/f, each point weighted by
    its own power, so the flicker end and the white end count alike.
    """
    freqs, density = (np.asarray(values, dtype=float) for values in (freqs, density))
    if freqs.size < 3 or freqs.size != density.size:
        raise ModelError("noise fit needs at least three points of frequency and density")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(freqs > 0)):
        raise ModelError("noise density must be finite and positive")
    power = density ** 2
    basis = np.stack([np.ones_like(freqs), 1 / freqs], axis=1) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(freqs), rcond=None)
    # Allow a corner below rounding for a flat density.
    if white <= 0 or flicker / white < -1e-6 * freqs.min():
        raise ModelError(f"noise does not fit white plus 1/f (white {white:.3g}, 1/f {flicker:.3g})")
    return math.sqrt(white), max(flicker / white, 0.0)


def error_pct(model, transistors):
    if not (math.isfinite(model) and math.isfinite(transistors)) or transistors <= 0:
        raise ModelError(f"cannot compare {model!r} with {transistors!r}")
    return abs(model / transistors - 1) * 100


# Decks

def _head(ctx, title, levels):
    return [f"* {title}"] + netlist.includes(ctx, levels) + [
        "",
        "* supply, reference and vcm as in the filter's testbench",
        "vsupply vdd 0 {vdd}",
        "vcm_source vcm_ideal 0 dc 0.9",
        "rcm vcm_ideal vcm 1k",
    ]


# Tune code pins at the mid code, tune_code0 first: the block figures are taken where the
# transistors' own run holds its code.
MID_CODE_PINS = " ".join("vdd" if (MID_TUNE_CODE >> bit) & 1 else "0" for bit in range(TUNE_BITS))


def _bias(tag):
    return [
        f"iref_{tag} vdd iref_{tag} 10u",
        f"rref_{tag} vdd iref_{tag} 100Meg",
        f"xbias_{tag} vdd 0 iref_{tag} vcm vdd pbias_{tag} pcas_{tag} ncas_{tag} nbias_{tag} ntail_{tag} "
        "booquad_bias",
        f"xbias_{tag}_between 0 iref_{tag} pbias_{tag} pcas_{tag} ncas_{tag} nbias_{tag} ntail_{tag} "
        "booquad_bias_between",
        f"xdac_{tag} vdd 0 vcm vdd {MID_CODE_PINS} nbias_{tag} ntail_{tag} "
        f"vtune_{tag} booquad_tune_dac",
        f"xdac_{tag}_between 0 vtune_{tag} booquad_tune_dac_between",
    ]


def _code_sources(cap_code, q_code, tag="", parts=("cap", "q")):
    bits = code_params(cap_code, q_code)
    lines = []
    if "cap" in parts:
        lines += [f"vcap{bit}{tag} cap_code{bit}{tag} 0 {{vdd*{bits[f'cap_b{bit}']}}}"
                  for bit in range(5)]
    if "q" in parts:
        lines += [f"vq{bit}{tag} q_code{bit}{tag} 0 {{vdd*{bits[f'q_b{bit}']}}}" for bit in range(3)]
    return lines


def _gm_cell(tag, inp, inn, outp, outn, bias):
    pins = f"{inp} {inn} {outp} {outn} {outp} {outn} vcm"
    return [
        f"x{tag} vdd 0 {pins} pbias_{bias} pcas_{bias} ncas_{bias} nbias_{bias} ntail_{bias} "
        f"vtune_{bias} booquad_gmcell",
        f"x{tag}_inside {pins} 0 booquad_gmcell_inside",
        f"x{tag}_between {pins} 0 booquad_gmcell_between",
    ]


def _drive(name, node_p, node_n, ac=True, noisy=True):
    """A differential drive at 0.9 V through 1 kohm per side."""
    quiet = "" if noisy else " noisy=0"
    amplitude = (" ac 0.5", " ac -0.5") if ac else ("", "")
    return [
        f"v{name}_p {name}_p 0 dc 0.9{amplitude[0]}",
        f"v{name}_n {name}_n 0 dc 0.9{amplitude[1]}",
        f"r{name}_p {name}_p {node_p} 1k{quiet}",
        f"r{name}_n {name}_n {node_n} 1k{quiet}",
    ]


def cells_deck(ctx, q_code, path):
    """The gm cell with its outputs held, a gm cell driven at its outputs, and gm2."""
    lines = _head(ctx, "model block figures: gm cell and gm2", ["booquad_gmcell", "booquad_gm2"])
    lines += ["", "* gm cell with its outputs held at 0.9 V through ammeters"] + _bias("cell")
    # The source resistors make no noise, so the density is the cell's and its bias's own.
    lines += _drive("in", "inp", "inn", noisy=False)
    lines += _gm_cell("cell", "inp", "inn", "outp", "outn", "cell")
    lines += [
        "vholdp outp hold 0",
        "vholdn outn hold 0",
        "vhold hold 0 dc 0.9",
        "hsensep sensep 0 vholdp 1",
        "hsensen sensen 0 vholdn 1",
        "",
        "* gm cell with a quiet input and its outputs driven",
    ] + _bias("go") + _drive("quiet", "goinp", "goinn", ac=False)
    lines += _gm_cell("go", "goinp", "goinn", "gooutp", "gooutn", "go")
    lines += [
        "vgop gooutp 0 dc 0.9 ac 0.5",
        "vgon gooutn 0 dc 0.9 ac -0.5",
        "",
        "* gm2 at the landed code with its outputs held",
    ] + _bias("gm2") + _code_sources(0, q_code, parts=("q",)) + _drive("gm2in", "gm2inp", "gm2inn")
    lines += [
        "xgm2 vdd 0 gm2inp gm2inn gm2outp gm2outn gm2outp gm2outn vcm q_code0 q_code1 q_code2 "
        "pbias_gm2 pcas_gm2 ncas_gm2 nbias_gm2 ntail_gm2 vtune_gm2 booquad_gm2",
        "xgm2_inside gm2inp gm2inn gm2outp gm2outn gm2outp gm2outn 0 booquad_gm2_inside",
        "vgm2p gm2outp gm2hold 0",
        "vgm2n gm2outn gm2hold 0",
        "vgm2hold gm2hold 0 dc 0.9",
        "",
        ".control",
        "set num_threads=1",
        "op",
        f"ac lin 1 {BLOCK_HZ:g} {BLOCK_HZ:g}",
        "let gm = (i(vholdp) - i(vholdn)) / (v(inp) - v(inn))",
        "let go = (i(vgon) - i(vgop)) / (v(gooutp) - v(gooutn))",
        "let gm2 = (i(vgm2p) - i(vgm2n)) / (v(gm2inp) - v(gm2inn))",
    ]
    for name in ("gm", "go", "gm2"):
        lines += [f"let {name}_real = real({name})", f"let {name}_imag = imag({name})",
                  f"echo {name}_real = $&{name}_real", f"echo {name}_imag = $&{name}_imag"]
    lines += [
        "destroy all",
        f"noise v(sensep, sensen) vin_p dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
        "setplot previous",
        "wrdata noise.txt onoise_spectrum",
        "destroy all",
    ]
    for index, level in enumerate(dc_points()):
        lines += [
            f"alter vin_p dc = {0.9 + level / 2:.9f}",
            f"alter vin_n dc = {0.9 - level / 2:.9f}",
            "op",
            "let current = i(vholdp) - i(vholdn)",
            f"echo dc_current_{index} = $&current",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return path


def _loop(tag, driven, held, cap_code, q_code):
    """One loop with its followers; one node driven through 1 kohm, the other held."""
    lines = ["", f"* loop {tag}: node {driven} driven, node {held} held"] + _bias(tag)
    lines += _code_sources(cap_code, q_code, f"_{tag}")
    lines += _drive(f"in_{tag}", f"inp_{tag}", f"inn_{tag}", ac=False)
    nodes = {1: (f"bp_p_{tag}", f"bp_n_{tag}"), 2: (f"lp_p_{tag}", f"lp_n_{tag}")}
    bp_p, bp_n = nodes[1]
    lp_p, lp_n = nodes[2]
    codes = " ".join([f"cap_code{bit}_{tag}" for bit in range(5)]
                     + [f"q_code{bit}_{tag}" for bit in range(3)])
    bias = f"pbias_{tag} pcas_{tag} ncas_{tag} nbias_{tag} ntail_{tag} vtune_{tag}"
    lines += [
        f"xloop_{tag} vdd 0 inp_{tag} inn_{tag} {bp_p} {bp_n} {lp_p} {lp_n}",
        f"+ {bp_p} {bp_n} {bp_p} {bp_n} {bp_p} {bp_n} {lp_p} {lp_n}",
        f"+ vcm {codes} {bias} booquad_loop",
    ]
    # The observation followers are off, as in service.
    lines.append(f"xfollowers_{tag} vdd 0 {lp_p} {lp_n} {bp_p} {bp_n} outp_{tag} outn_{tag} "
                 f"bpp_{tag} bpn_{tag} ntail_{tag} 0 booquad_followers")
    for name, node in (("outp", lp_p), ("outn", lp_n), ("bpp", bp_p), ("bpn", bp_n)):
        out = f"{name}_{tag}"
        lines += [
            f"xbuffer_{out}_inside 0 {out} vdd booquad_buffer_inside",
            f"xbuffer_{out}_between 0 {node} {out} ntail_{tag} booquad_buffer_between",
            f"xload_{out} {out} 0 {NODE_LOAD}",
        ]
    drive_p, drive_n = nodes[driven]
    hold_p, hold_n = nodes[held]
    lines += _drive(f"node_{tag}", drive_p, drive_n)
    lines += [f"vhold_p_{tag} {hold_p} 0 dc 0.9", f"vhold_n_{tag} {hold_n} 0 dc 0.9"]
    return lines


def nodes_deck(ctx, cap_code, q_code, path):
    """Admittance of node 1 and node 2 in the loop, and of the array alone."""
    lines = _head(ctx, "model block figures: node admittances",
                  ["booquad_gmcell", "booquad_gm2", "booquad_arrays", "booquad_followers",
                   "booquad_loop"])
    lines += _loop("one", 1, 2, cap_code, q_code)
    lines += _loop("two", 2, 1, cap_code, q_code)
    lines += ["", "* C1 alone with its own wiring, C2 held"]
    lines += _code_sources(cap_code, 0, "_array", parts=("cap",)) + _drive("node_array", "arrayp", "arrayn")
    codes = " ".join(f"cap_code{bit}_array" for bit in range(5))
    lines += [f"xarray arrayp arrayn arrayheld arrayheld 0 {codes} booquad_arrays",
              "varrayheld arrayheld 0 dc 0.9",
              "xarray_inside arrayp arrayn 0 booquad_capbank_inside",
              f"xarray_between 0 {codes} booquad_capbank_between"]
    nodes = {"node1": ("one", "bp_p_one", "bp_n_one"), "node2": ("two", "lp_p_two", "lp_n_two"),
             "array": ("array", "arrayp", "arrayn")}
    lines += ["", ".control", "set num_threads=1", "op",
              f"ac lin 1 {BLOCK_HZ:g} {BLOCK_HZ:g}"]
    for name, (tag, node_p, node_n) in nodes.items():
        drive = f"node_{tag}"
        lines += [
            f"let current = (v({drive}_p) - v({node_p}) - v({drive}_n) + v({node_n})) / 1k",
            f"let admittance = current / (v({node_p}) - v({node_n}))",
            f"let {name}_g = real(admittance)",
            f"let {name}_b = imag(admittance)",
            f"echo {name}_g = $&{name}_g",
            f"echo {name}_b = $&{name}_b",
        ]
    lines += [".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return path


def model_card(parameters):
    values = " ".join(f"{name}={parameters[name]:.6g}" for name in MODEL_PARAMETERS)
    return f".model booquad_loop_model booquad {values}"


MODEL_PARAMETERS = ["gm", "a3", "go", "gm2", "c1", "c2", "noise_white", "noise_corner"]


def osdi_lines():
    """Load the compiled model; a second load of the same file under signoff is harmless."""
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} is missing: run make model")
    return [f"pre_osdi {OSDI}"]


def model_ac_deck(parameters, path):
    lines = [
        "* booquad loop model, AC",
        model_card(parameters),
        "vcm vcm 0 0.9",
    ] + _drive("in", "inp", "inn", noisy=False) + [
        f"nloop {MODEL_PORTS} booquad_loop_model",
        "",
        ".control",
    ] + osdi_lines() + [
        "set num_threads=1",
        f"ac dec 50 {AC_BAND[0]:g} {AC_BAND[1]:g}",
        "let lowpass = v(lp_p) - v(lp_n)",
        "wrdata model_ac.txt lowpass",
        "destroy all",
        f"noise v(lp_p, lp_n) vin_p dec 20 {OUTPUT_NOISE_BAND[0]:g} {OUTPUT_NOISE_BAND[1]:g}",
        "let noise_uvrms = onoise_total * 1e6",
        "echo model_noise_uvrms = $&noise_uvrms",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")
    return path


# Runs

def _figures(deck, workdir, names):
    figures = spice.read_figures(spice.run_batch(deck, workdir))
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{deck.name} printed no {', '.join(missing)}")
    return figures


def cell_figures(ctx, q_code):
    deck = cells_deck(ctx, q_code, ctx.workdir / "model_cells.sp")
    names = [f"{name}_{part}" for name in ("gm", "go", "gm2") for part in ("real", "imag")]
    names += [f"dc_current_{index}" for index in range(DC_POINTS)]
    figures = _figures(deck, ctx.workdir, names)
    gm = complex(figures["gm_real"], figures["gm_imag"])
    go = complex(figures["go_real"], figures["go_imag"])
    gm2 = complex(figures["gm2_real"], figures["gm2_imag"])
    if gm.real <= 0 or gm2.real <= 0 or go.real <= 0:
        raise ModelError(f"gm {gm}, gm2 {gm2} or go {go} is not positive")
    _, a3 = third_order(FULL_SCALE, [figures[f"dc_current_{i}"] for i in range(DC_POINTS)])

    noise = ctx.workdir / "noise.txt"
    freqs, density = (np.array(column) for column in spice.read_table(noise, 2))
    white, corner = noise_fit(freqs, density / abs(gm))
    return {"gm": abs(gm), "gm_phase_deg": math.degrees(math.atan2(gm.imag, gm.real)),
            "go": go.real, "gm2": abs(gm2),
            "gm2_phase_deg": math.degrees(math.atan2(gm2.imag, gm2.real)), "a3": a3,
            "noise_white": white, "noise_corner": corner}


def node_figures(ctx, cap_code, q_code):
    deck = nodes_deck(ctx, cap_code, q_code, ctx.workdir / "model_nodes.sp")
    names = [f"{name}_{part}" for name in ("node1", "node2", "array") for part in ("g", "b")]
    figures = _figures(deck, ctx.workdir, names)
    omega = 2 * math.pi * BLOCK_HZ
    out = {}
    for name in ("node1", "node2", "array"):
        capacitance = figures[f"{name}_b"] / omega
        if capacitance <= 0:
            raise ModelError(f"{name} is not capacitive at {BLOCK_HZ:g} Hz")
        out[f"{name}_c"] = capacitance
        out[f"{name}_g"] = figures[f"{name}_g"]
    return out


def model_lowpass(ctx, parameters):
    deck = model_ac_deck(parameters, ctx.workdir / "model_ac.sp")
    noise = _figures(deck, ctx.workdir, ["model_noise_uvrms"])["model_noise_uvrms"]
    freqs, real, imag = (np.array(column) for column in spice.read_table(
        ctx.workdir / "model_ac.txt", 3))
    return freqs, real + 1j * imag, noise


def run(ctx, parameters_out=None):
    with FilterSession(ctx, "model") as sim:
        result = trimmed(sim)
        freqs, (lowpass, node2) = sim.ac(*AC_BAND, 50, vectors=(LOWPASS, NODE2))
    transistor_f3db = measure.f3db(freqs, lowpass)
    node2_f3db = measure.f3db(freqs, node2)
    _, transistor_q, _ = measure.fit_lowpass(freqs, lowpass, fmax=2.5e6)

    print(f"block benches at {ctx.label}, cap_code {result.cap_code}, q_code {result.q_code}",
          flush=True)
    cells = cell_figures(ctx, result.q_code)
    nodes = node_figures(ctx, result.cap_code, result.q_code)
    parameters = {"gm": cells["gm"], "a3": cells["a3"], "go": cells["go"], "gm2": cells["gm2"],
                  "c1": nodes["node1_c"], "c2": nodes["node2_c"],
                  "noise_white": cells["noise_white"], "noise_corner": cells["noise_corner"]}

    report("gm_us", cells["gm"] * 1e6)
    report("gm_phase_deg", cells["gm_phase_deg"], 3)
    report("go_us", cells["go"] * 1e6)
    report("go_over_gm_pct", 100 * cells["go"] / cells["gm"], 3)
    report("a3_per_v2", cells["a3"])
    report("noise_white_nv", cells["noise_white"] * 1e9)
    report("noise_corner_khz", cells["noise_corner"] / 1e3)
    report("gm2_us", cells["gm2"] * 1e6)
    report("gm2_phase_deg", cells["gm2_phase_deg"], 3)
    report("array_c_pf", nodes["array_c"] * 1e12)
    report("c1_pf", nodes["node1_c"] * 1e12)
    report("c2_pf", nodes["node2_c"] * 1e12)
    report("node1_g_us", nodes["node1_g"] * 1e6)
    report("node2_g_us", nodes["node2_g"] * 1e6)

    print("model response", flush=True)
    freqs, model, noise = model_lowpass(ctx, parameters)
    model_f3db = measure.f3db(freqs, model)
    _, model_q, _ = measure.fit_lowpass(freqs, model, fmax=2.5e6)
    report("model_f3db_mhz", model_f3db / 1e6, 5)
    report("model_pole_q", model_q)
    report("model_gain", abs(model[0]))
    # gm1, gm3 and gm4 alone, at node 2
    report("model_noise_uvrms", noise)
    report("f3db_mhz", transistor_f3db / 1e6, 5)
    report("node2_f3db_mhz", node2_f3db / 1e6, 5)
    report("pole_q", transistor_q)
    report("f3db_error_pct", error_pct(model_f3db, transistor_f3db), 3)

    if parameters_out:
        drawn = netlist.drawn_blocks(ctx)
        source = (f"{', '.join(drawn)} extracted from the layout, every other block schematic"
                  if drawn else "the schematic")
        record = {"corner": ctx.corner, "temp": ctx.temp, "vdd": ctx.vdd, "source": source,
                  "cap_code": result.cap_code, "q_code": result.q_code,
                  "netlist": str(ctx.leaves), "parameters": parameters}
        Path(parameters_out).write_text(json.dumps(record, indent=2) + "\n")
        print(f"wrote {parameters_out}", flush=True)
    return parameters


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--parameters", help="write the model parameters to this JSON file")
    parser.add_argument("--drawn", action="append", default=[],
                        help="extracted netlist that stands in for its schematic")
    args = parser.parse_args(argv)
    ctx = netlist.context(args.corner, drawn=args.drawn)
    print(f"bench model at {ctx.label}", flush=True)
    try:
        run(ctx, args.parameters)
    except (ModelError, measure.MeasureError, spice.SpiceError) as error:
        print(f"model bench failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
