"""Command benches of the whole filter: trim first, then measure."""

import argparse
import sys

import numpy as np

from booquad import kit, measure, netlist, register, trim, tuning
from booquad.filtersim import MID_TUNE_CODE, TRIM_TEMP, FilterSession

NOISE_BAND = (1e3, 10e6)
THD_HZ = 100e3
THD_PEAK = 0.2
PASS_HZ = 100e3
STOP_HZ = 5e6
TWO_TONE_PEAK = 0.1
REJECTION_LIMIT_DB = 25.0
CM_TARGET = 0.9
CM_BAND = 0.020
CM_STEP = 0.050


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def trimmed(sim):
    """Trim at 1.80 V and 27 C, then move to the run's own conditions."""
    print(f"trimming at {sim.ctx.label}", flush=True)
    result = sim.trim()
    report("cap_code", result.cap_code)
    report("q_code", result.q_code)
    sim.set(result.cap_code, result.q_code)
    return result


def fixed_point(sim, record=report):
    """Record the tune code that an ideal tuning loop would hold here, and its room.

    It comes from an operating point of a gm cell on its own bias generator and DAC, not from a
    transient. The session keeps the trim's tune code, which is what the chip holds.
    """
    point = tuning.tune_point(sim.ctx)
    record("tune_code", point.code)
    record("tune_code_room", point.room)
    if point.reference_us is not None:
        record("tune_gm_error_pct", (point.gm_us / point.reference_us - 1) * 100)
    return point.code


def tuned_response(sim, record=report):
    """f-3dB and pole Q at the fixed-point tune code, then back to the held code."""
    code = fixed_point(sim, record)
    sim.hold_tune(code)
    freqs, (lowpass, _) = sim.ac(1e3, 20e6, 50)
    record("f3db_tuned_mhz", measure.f3db(freqs, lowpass) / 1e6, 5)
    _, quality, _ = measure.fit_lowpass(freqs, lowpass, fmax=2.5e6)
    record("pole_q_tuned", quality)
    sim.hold_tune(MID_TUNE_CODE)


LEVEL_NODES = ["v(outp)", "v(outn)", "v(xdut.bp_p)", "v(xdut.bp_n)", "v(xdut.lp_p)",
               "v(xdut.lp_n)"]


def response_ac(sim, record=report):
    """f-3dB, fitted pole and DC gain at the session's present conditions."""
    freqs, (lowpass, bandpass) = sim.ac(1e3, 20e6, 50)
    record("f3db_mhz", measure.f3db(freqs, lowpass) / 1e6, 5)
    f0, quality, gain = measure.fit_lowpass(freqs, lowpass, fmax=2.5e6)
    record("pole_q", quality)
    record("pole_mhz", f0 / 1e6, 5)
    record("lp_gain", abs(lowpass[0]))


def response_levels(sim, record=report):
    """Output level and offset, and the common mode of both nodes."""
    outp, outn, bp_p, bp_n, lp_p, lp_n = sim.operating_point(LEVEL_NODES)
    record("output_cm_v", (outp + outn) / 2)
    record("output_offset_mv", (outp - outn) * 1e3)
    nodes = {"node1": (bp_p + bp_n) / 2, "node2": (lp_p + lp_n) / 2}
    for name, level in nodes.items():
        record(f"{name}_cm_v", level)

    # Keep the sign of the node farther from vcm, so a spread keeps its direction.
    name, _ = measure.worst({key: abs(level - CM_TARGET) for key, level in nodes.items()},
                            lowest=False)
    print(f"node farther from {CM_TARGET} V: {name}", flush=True)
    record("node_cm_worst_v", nodes[name])


GM3 = "@m.xdut.xloop.xgm3.{path}.msky130_fd_pr__{model}[{value}]"
HEADROOM = {
    "source": ("xsrcp", "pfet_01v8_lvt"),
    "cascode": ("xpcasp", "pfet_01v8_lvt"),
    "tail": ("xtailp1", "nfet_01v8_lvt"),
}


def headroom(sim, record=report):
    """Quiescent room above vdsat of gm3's PMOS source, PMOS cascode and tail, and the tail current.

    A drawn gm cell's devices are numbered, so each is found by its nets; every finger of a
    device sits at the same bias.
    """
    if "booquad_gmcell" in netlist.drawn_blocks(sim.ctx):
        found = netlist.headroom_devices(sim.ctx.leaves.read_text())
        paths = {name: found[name] for name in HEADROOM}
    else:
        paths = {name: f"xota.{device}" for name, (device, _) in HEADROOM.items()}
    vectors = [GM3.format(path=paths[name], model=model, value=value)
               for name, (_, model) in HEADROOM.items() for value in ("vds", "vdsat", "id")]
    values = iter(sim.operating_point(vectors))
    for name in HEADROOM:
        vds, vdsat, current = next(values), next(values), next(values)
        record(f"{name}_margin_mv", (abs(vds) - abs(vdsat)) * 1e3)
        if name == "tail":
            record("tail_ua", abs(current) * 1e6)


def bench_response(ctx):
    with FilterSession(ctx, "response") as sim:
        trimmed(sim)
        response_ac(sim)
        response_levels(sim)
        # Away from the trim's temperature, also read the code that a tuning loop would hold
        if ctx.temp != TRIM_TEMP:
            tuned_response(sim)


def bench_trim(ctx):
    with FilterSession(ctx, "trim") as sim:
        result = trimmed(sim)
        report("cap_code_room", min(result.cap_code, (1 << trim.CAP_BITS) - 1 - result.cap_code))
        report("q_code_room", min(result.q_code, (1 << trim.Q_BITS) - 1 - result.q_code))
        # Read the codes beside the landed ones in trim mode, as the search saw them.
        sim.mode.set(True)
        codes = [result.cap_code - 1, result.cap_code, result.cap_code + 1]
        metric = [trim.cap_metric_db(sim.trim_point, code, trim.Q_DURING_CAP_SEARCH)
                  for code in codes]
        report("cap_code_error_lsb", measure.code_error(codes, metric, result.cap_code), 3)
        report("cap_code_crossing", measure.crossing_code(codes, metric), 4)
        codes = [result.q_code - 1, result.q_code, result.q_code + 1]
        metric = [trim.q_metric_db(sim.trim_point, result.cap_code, code) for code in codes]
        report("q_code_error_lsb", measure.code_error(codes, metric, result.q_code), 3)
        report("q_code_crossing", measure.crossing_code(codes, metric), 4)


def noise_density(sim):
    """Differential output noise density over the noise band."""
    freqs, (density,) = sim.table(
        f"noise v(outp,outn) vin_p dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}\n"
        "setplot previous", ["onoise_spectrum"], complex_values=False)
    return freqs, density


def bench_noise(ctx):
    with FilterSession(ctx, "noise") as sim:
        trimmed(sim)
        freqs, density = noise_density(sim)
        total = measure.integrated_noise(freqs, density, *NOISE_BAND)
        report("output_uvrms", total * 1e6)
        report("density_1mhz_nv", float(np.interp(1e6, freqs, density)) * 1e9)

        # Run again with a summary, which gives each device's integrated noise.
        totals = sim.noise_totals(
            f"noise v(outp,outn) vin_p dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1")
        # Read the groups of drawn cells from their nets, since their devices are only numbered
        drawn, followers = {}, None
        blocks = netlist.drawn_blocks(ctx)
        text = ctx.leaves.read_text()
        if "booquad_gmcell" in blocks:
            groups = netlist.device_groups(text)
            drawn.update({block: groups for block in measure.GM_CELLS})
        if "booquad_gm2" in blocks:
            drawn["gm2"] = netlist.device_groups(text, "booquad_gm2")
        if "booquad_followers" in blocks:
            followers = netlist.follower_groups(text)
        for block, share in measure.noise_shares(totals, followers=followers).items():
            report(f"share_{block}_pct", round(share, 2), 3)

        # Split each block by device group
        for (block, group), share in measure.noise_groups(totals, drawn=drawn,
                                                          followers=followers).items():
            if group != "all":
                report(f"share_{block}_{group}_pct", round(share, 2), 3)


def _tones(sim, result, step, stop, **tones):
    sim.set(result.cap_code, result.q_code, **tones)
    times, (outp, outn) = sim.transient(step, stop, 0, ["v(outp)", "v(outn)"])
    return times, outp - outn


def thd_waveform(sim, result):
    """The full-scale 100 kHz tone at the buffered output."""
    return _tones(sim, result, 20e-9, 60e-6, ac_in=0, tone1_amp=THD_PEAK, tone1_hz=THD_HZ)


def thd_figures(sim, result, record=report):
    """THD of the full-scale 100 kHz tone at the session's own conditions."""
    times, output = thd_waveform(sim, result)
    record("thd_dbc", measure.thd_dbc(times, output, THD_HZ, periods=4))
    record("hd3_dbc", measure.harmonic_dbc(times, output, THD_HZ, 3, periods=4))
    record("output_vpp", float(np.ptp(output[times > 20e-6])))


def bench_thd(ctx):
    with FilterSession(ctx, "thd", save=[]) as sim:
        result = trimmed(sim)
        thd_figures(sim, result)


CODE_PINS = ["v(cap_code4)", "v(cap_code3)", "v(cap_code2)", "v(cap_code1)", "v(cap_code0)",
             "v(q_code2)", "v(q_code1)", "v(q_code0)"]
WINDOW_START = 10e-6
WINDOW = 20e-6
LOAD_SETTLE = 4e-6


def host_frames(landed):
    """Reset, a tester frame, the host's reload of the landed word, the tone window, a readback.

    The tester frame sets observe with a first word, as the trim leaves the part, and the
    host's ordinary 8-bit reload must clear it. Returns the host, the checks of the code
    pins and observe as (time, word, observe) and the sdo sample times.
    """
    host = register.HostScript()
    host.reset()
    first = register.first_word(landed)
    host.load_tester(first, 1)
    checks = [(host.time + host.period / 2, first, 1)]
    host.wait(host.time + host.period)
    last_load = host.load(landed)
    if last_load > WINDOW_START - LOAD_SETTLE:
        raise RuntimeError(f"last load at {last_load:g} s is too close to the tone window")
    checks.append((WINDOW_START, landed, 0))
    host.wait(WINDOW_START + WINDOW)
    samples = host.read()
    host.wait(host.time + host.period)
    checks.append((host.time - host.period / 4, landed, 0))
    return host, checks, samples


def bench_main(ctx):
    with FilterSession(ctx, "main", save=[]) as sim:
        result = trimmed(sim)
    landed = register.word(result.cap_code, result.q_code)
    host, checks, samples = host_frames(landed)
    print(f"tester frame loads {checks[0][1]:08b} with observe set, then the host loads "
          f"the landed word {landed:08b}", flush=True)

    # Run the tones with the register driving the code pins
    image = register.compile_rtl(ctx.workdir)
    lines = [kit.standard_cells(), register.cosim_model(image)] + host.sources(ctx.vdd)
    probes = CODE_PINS + ["v(sdo)", "v(observe)", "i(vcells)"]
    with FilterSession(ctx, "main_register", save=probes, testbench=netlist.REGISTER_TESTBENCH,
                       lines=lines) as sim:
        # Icarus runs once in an ngspice process, so this session holds one transient only.
        sim.set(None, None, ac_in=0, tone1_amp=TWO_TONE_PEAK, tone1_hz=PASS_HZ,
                tone2_amp=TWO_TONE_PEAK, tone2_hz=STOP_HZ)
        times, (outp, outn, *pins, sdo, observe, cells) = sim.transient(
            5e-9, host.time, 0, ["v(outp)", "v(outn)"] + probes)

    # Measure the tones before the readback starts
    window_end = WINDOW_START + WINDOW
    rejection = measure.rejection_db(*measure.until(times, outp - outn, window_end), PASS_HZ,
                                     STOP_HZ, window=WINDOW)
    report("rejection_db", rejection)
    report("rejection_margin_db", rejection - REJECTION_LIMIT_DB)

    # Read the code pins and observe after each load and after the readback
    threshold = ctx.vdd / 2
    pin_errors = 0
    for instant, expected, _ in checks:
        levels = [measure.levels_at(times, pin, instant)[0] for pin in pins]
        print(f"code pins at {instant * 1e6:.2f} us read "
              f"{register.read_word(levels, threshold):08b}, expected {expected:08b}", flush=True)
        pin_errors += register.bit_errors(levels, expected, threshold)
    report("code_pin_error_bits", pin_errors)
    levels = [measure.levels_at(times, observe, instant)[0] for instant, _, _ in checks]
    for (instant, _, expected), level in zip(checks, levels):
        print(f"observe at {instant * 1e6:.2f} us reads {level:.3f} V, expected "
              f"{'high' if expected else 'low'}", flush=True)
    # Count observe after the tester frame too, because a low observe in service proves nothing
    # unless that frame set it.
    trim_levels = [level for (_, _, expected), level in zip(checks, levels) if expected]
    service_levels = [level for (_, _, expected), level in zip(checks, levels) if not expected]
    report("observe_trim_low_bits", len(trim_levels) - register.high_bits(trim_levels, threshold))
    report("observe_service_high_bits", register.high_bits(service_levels, threshold))

    # Compare the readback with the landed word
    levels = measure.levels_at(times, sdo, samples)
    print(f"sdo reads back {register.read_word(levels, threshold):08b}", flush=True)
    report("readback_error_bits", register.bit_errors(levels, landed, threshold))

    # Average the standard cells' supply current over the quiet tone window
    quiet = (times >= WINDOW_START) & (times <= window_end)
    average = np.trapezoid(cells[quiet], times[quiet]) / (times[quiet][-1] - times[quiet][0])
    report("cells_supply_na", average * 1e9)


def _supply_ua(sim, result):
    """Supply current averaged after the first 2 us of a transient at the landed codes."""
    sim.set(result.cap_code, result.q_code)
    times, (current,) = sim.transient(10e-9, 6e-6, 0, ["i(vsupply)"])
    late = times > 2e-6
    return -np.trapezoid(current[late], times[late]) / (times[late][-1] - times[late][0]) * 1e6


def bench_power(ctx):
    with FilterSession(ctx, "power", save=["i(vsupply)"]) as sim:
        result = trimmed(sim)

        # Measure service mode, as the trim leaves the part, then trim mode
        service = _supply_ua(sim, result)
        report("supply_ua", service)
        report("total_mw", service * ctx.vdd * 1e-3)
        sim.mode.set(True)
        trim_mode = _supply_ua(sim, result)
        report("trim_mode_ua", trim_mode)
        report("trim_mode_mw", trim_mode * ctx.vdd * 1e-3)


def _last_to_settle(times, levels, start):
    """Node that settles last within CM_BAND of its target after start, and its time.

    levels maps each node to its waveform and target. A node that never settles counts the
    whole run after start, a lower bound, so that its row fails.
    """
    settles = {}
    for name, (level, target) in levels.items():
        try:
            settles[name] = measure.settle_time(times, level, target, CM_BAND, start)
        except measure.MeasureError as error:
            print(f"{name} never settles: {error}", flush=True)
            settles[name] = times[-1] - start
    return measure.worst(settles, lowest=False)


def bench_startup(ctx):
    nodes = ["v(xdut.bp_p)", "v(xdut.bp_n)", "v(xdut.lp_p)", "v(xdut.lp_n)", "v(outp)", "v(outn)"]
    ramp_us = 10.0
    with FilterSession(ctx, "startup", save=nodes) as sim:
        result = trimmed(sim)
        sim.set(result.cap_code, result.q_code, ac_in=0, ramp_from=0, ramp_us=ramp_us)
        times, values = sim.transient(10e-9, 60e-6, 0, nodes)
        node1 = (values[0] + values[1]) / 2
        node2 = (values[2] + values[3]) / 2
        start = ramp_us * 1e-6
        levels = {"node1": (node1, CM_TARGET), "node2": (node2, CM_TARGET)}
        name, settle = _last_to_settle(times, levels, start)
        print(f"last node to settle: {name}", flush=True)
        report("settle_us", settle * 1e6)
        report("node1_cm_v", node1[-1])
        report("node2_cm_v", node2[-1])
        own = {name: measure.settle_time(times, level, level[-1], CM_BAND, start)
               for name, level in (("node1", node1), ("node2", node2))}
        name, settle = measure.worst(own, lowest=False)
        print(f"last node to reach its own level: {name}", flush=True)
        report("own_settle_us", settle * 1e6)
        output = (values[4] + values[5]) / 2
        report("output_settle_us",
               measure.settle_time(times, output, output[-1], CM_BAND, start) * 1e6)
        report("output_cm_v", output[-1])


def bench_enable(ctx):
    """Supply current with enable low after the supply ramp, then start-up from enable."""
    nodes = ["v(xdut.bp_p)", "v(xdut.bp_n)", "v(xdut.lp_p)", "v(xdut.lp_n)", "i(vsupply)"]
    ramp_us, enable_us, end_us = 10.0, 60.0, 100.0
    with FilterSession(ctx, "enable", save=nodes) as sim:
        result = trimmed(sim)
        sim.set(result.cap_code, result.q_code, ac_in=0, ramp_from=0, ramp_us=ramp_us,
                enable_from=0, enable_at_us=enable_us)
        times, values = sim.transient(20e-9, end_us * 1e-6, 0, nodes)

        # Average the disabled current over the last 20 us before enable rises
        quiet = (times >= (enable_us - 20) * 1e-6) & (times <= enable_us * 1e-6)
        current = -values[4]
        disabled = np.trapezoid(current[quiet], times[quiet]) / (times[quiet][-1] - times[quiet][0])
        report("disabled_ua", disabled * 1e6)
        report("disabled_peak_ua", np.max(current[quiet]) * 1e6)

        # Time each node from the enable edge to its own final level
        start = enable_us * 1e-6
        node1 = (values[0] + values[1]) / 2
        node2 = (values[2] + values[3]) / 2
        report("node1_disabled_v", np.interp(start, times, node1))
        report("node2_disabled_v", np.interp(start, times, node2))
        levels = {"node1": (node1, node1[-1]), "node2": (node2, node2[-1])}
        name, settle = _last_to_settle(times, levels, start)
        print(f"last node to reach its own level: {name}", flush=True)
        report("enable_settle_us", settle * 1e6)
        report("node1_cm_v", node1[-1])
        report("node2_cm_v", node2[-1])
        report("enabled_ua", current[-1] * 1e6)


def _loop_gain(sim, node, q_code):
    """Common-mode loop gain of one node from its two Tian injections."""
    names = {1: ("bp_p", "bp_n", "sense1p", "sense1n"), 2: ("lp_p", "lp_n", "sense2p", "sense2n")}
    node_p, node_n, sense_p, sense_n = names[node]
    sweep = "ac dec 25 1e4 2e9"
    quiet = {"inject_v1": 0, "inject_i1": 0, "inject_v2": 0, "inject_i2": 0}
    sim.set(0, q_code, **{**quiet, f"inject_v{node}": 1})
    freqs, (vx_p, vx_n, vy_p, vy_n) = sim.table(
        sweep, [f"v({node_p})", f"v({node_n})", f"v({sense_p})", f"v({sense_n})"])
    sim.set(0, q_code, **{**quiet, f"inject_i{node}": 1})
    _, (probe_p, probe_n) = sim.table(sweep, [f"i(vprobe{node}p)", f"i(vprobe{node}n)"])
    # Probe current runs from the sense side into the node, so the node's
    # driving side takes the injection plus that current.
    loop = measure.loop_gain_tian((vx_p + vx_n) / 2, (vy_p + vy_n) / 2,
                                  2 + probe_p + probe_n, -(probe_p + probe_n))
    return measure.phase_margin(freqs, loop)


def bench_cmloop(ctx):
    margins = {}
    with FilterSession(ctx, "cmloop", testbench=netlist.CMLOOP_TESTBENCH) as sim:
        for node in (1, 2):
            margin, crossing = _loop_gain(sim, node, trim.Q_DURING_CAP_SEARCH)
            report(f"node{node}_phase_margin_deg", margin)
            report(f"node{node}_crossover_mhz", crossing / 1e6)
            margins[f"node{node}"] = margin
        quiet = {"inject_v1": 0, "inject_i1": 0, "inject_v2": 0, "inject_i2": 0}
        for cap_code in (0, 31):
            for node, (node_p, node_n) in ((1, ("bp_p", "bp_n")), (2, ("lp_p", "lp_n"))):
                steps = {"step_v1": 0, "step_v2": 0, f"step_v{node}": CM_STEP}
                sim.set(cap_code, trim.Q_DURING_CAP_SEARCH, **quiet, **steps)
                times, (common_p, common_n) = sim.transient(
                    5e-9, 4e-6, 0, [f"v({node_p})", f"v({node_n})"])
                overshoot = measure.step_overshoot(times, (common_p + common_n) / 2, 1e-6)
                report(f"node{node}_code{cap_code}_step_overshoot_pct", overshoot, 3)
    name, margin = measure.worst(margins)
    print(f"worst common-mode loop: {name}", flush=True)
    report("phase_margin_deg", margin)


BRANCH_HZ = 1e6
PCAS = "msky130_fd_pr__pfet_01v8_lvt"
BRANCHES = {
    "gm1": "xgm1.xota", "gm2": "xgm2", "gm3": "xgm3.xota", "gm4": "xgm4.xota",
}


def bench_branch(ctx):
    """Fold-branch currents of every transconductor at a full-scale 1 MHz tone."""
    probes = {f"{name}_{side}": f"@m.xdut.xloop.{path}.xpcas{side}.{PCAS}[id]"
              for name, path in BRANCHES.items() for side in ("p", "n")}
    with FilterSession(ctx, "branch", save=list(probes.values())) as sim:
        result = trimmed(sim)
        quiescent = dict(zip(probes, sim.operating_point(list(probes.values()))))
        sim.set(result.cap_code, result.q_code, ac_in=0, tone1_amp=THD_PEAK, tone1_hz=BRANCH_HZ)
        times, currents = sim.transient(5e-9, 12e-6, 0, list(probes.values()))
    late = times > 6e-6
    ratios = {}
    for (name, probe), current in zip(probes.items(), currents):
        ratios[name] = float(np.min(np.abs(current[late])) / abs(quiescent[name]))
        report(f"{name}_branch_min_ratio", ratios[name], 3)
    name, ratio = measure.worst(ratios)
    print(f"lowest branch: {name}", flush=True)
    report("branch_min_ratio", ratio, 3)


BENCHES = {
    "response": bench_response,
    "trim": bench_trim,
    "noise": bench_noise,
    "thd": bench_thd,
    "main": bench_main,
    "power": bench_power,
    "startup": bench_startup,
    "enable": bench_enable,
    "cmloop": bench_cmloop,
    "branch": bench_branch,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--drawn", action="append", default=[],
                        help="extracted netlist that stands in for its schematic, repeatable")
    parser.add_argument("--workdir", help="run folder, so that runs at once stay apart")
    args = parser.parse_args(argv)
    ctx = netlist.context(args.corner, workdir=args.workdir, temp=args.temp, vdd=args.vdd,
                          drawn=args.drawn)
    print(f"bench {args.bench} at {ctx.label}", flush=True)
    BENCHES[args.bench](ctx)
    return 0


if __name__ == "__main__":
    sys.exit(main())
