# booquad gm2 layout

import sys

from drawing import (BUILD, ROOT, ROW_LEFT, Layout, alternate, check_schematic, finish_isolated,
                     place_short_mos, place_strip_heads)

# device sizes
# MOS groups: model, w and l of each schematic instance, drawn finger width.
# Every finger of a device wider than 7 um stays at 7 um or more, in the schematic device's model bin.
# The PMOS sources and their replica share 12.16 um fingers, so the two fifths hold finger for finger.
# The fixed pair and its tuning devices keep fingers near the gm cell's, in the same model bins.
MOS = {
    "pair": ("nfet_01v8_lvt", 5.2, 1, 5.2),
    "pair_replica": ("nfet_01v8_lvt", 10.4, 1, 10.4),
    "fixed_tune": ("nfet_01v8_lvt", 4.622, 1, 4.622),
    "slice_tune": ("nfet_01v8_lvt", 0.7, 1, 0.7),
    "tail": ("nfet_01v8_lvt", 3.2, 2, 3.2),
    "slice_pair": ("nfet_01v8_lvt", 0.71, 1, 0.71),
    "slice_tail": ("nfet_01v8_lvt", 1.95, 2, 1.95),
    "slice_tail_top": ("nfet_01v8_lvt", 8, 1, 8),
    "slice_switch": ("nfet_01v8", 0.42, 0.15, 0.42),
    "switch": ("nfet_01v8", 31.08, 0.15, 7.77),
    "switch_finger": ("nfet_01v8", 7.77, 0.15, 7.77),
    "sink": ("nfet_01v8_lvt", 4, 0.5, 4),
    "ncas": ("nfet_01v8", 20, 0.5, 10),
    "gate_diode": ("nfet_01v8_lvt", 1, 0.5, 1),
    "cmfb_pair": ("nfet_01v8_lvt", 10, 1, 5),
    "source": ("pfet_01v8_lvt", 121.6, 1, 12.16),
    "source_replica": ("pfet_01v8_lvt", 48.64, 1, 12.16),
    "pcas": ("pfet_01v8_lvt", 50, 0.5, 10),
    "pcas_replica": ("pfet_01v8_lvt", 28, 0.5, 7),
    "load": ("pfet_01v8_lvt", 10, 0.5, 10),
    "load_cascode": ("pfet_01v8_lvt", 20, 1, 10),
    "cascode_bias": ("pfet_01v8_lvt", 1.4, 4, 1.4),
}

# Resistor groups: strip width, strip l, strips per schematic device.
RESISTORS = {
    "fixed_degen": (1.41, 5.41, 1),
    "slice_degen": (0.35, 27.2, 9),
    "source": (2.85, 9.59, 1),
    "tail_foot": (0.69, 28.61, 1),
    "sink": (0.69, 25.42, 2),
    "cmfb_degen": (0.35, 25.77, 2),
    "sense": (0.69, 20.09, 2),
    "gate": (0.69, 22.33, 16),
}

# half units of each tail, each on a foot strip of its own
TAIL_UNITS = {"p": 13, "n": 13, "r": 5}
SINKS = 5
SLICES = ["1", "2a", "2b", "4a", "4b", "4c", "4d"]
SLICE_CODE = {"1": "q_code0", "2": "q_code1", "4": "q_code2"}
# strips of each slice half outside its tuning stack's segment
SLICE_OUTER = 3
REPLICA_STACKS = 4
PAIR_FINGERS = 10
TOP_FINGERS = 2

# schematic instances of each group
INSTANCES = {
    "pair": [f"xfixin{side}{finger}" for side in "pn" for finger in range(1, PAIR_FINGERS + 1)],
    "pair_replica": ["xrepinp", "xrepinn"],
    "tail": [f"xfixtail{side}{unit}" for side in "pn" for unit in range(1, TAIL_UNITS[side] + 1)]
    + [f"xreptail{unit}" for unit in range(1, TAIL_UNITS["r"] + 1)]
    + [f"xtail{pair}{end}{level}" for pair in "pn" for end in "ab" for level in (1, 2)]
    + ["xcascodetail1", "xcascodetail2"],
    "slice_pair": ["xinp", "xinn"],
    "slice_tail": [f"xtail{side}{level}" for side in "pn" for level in (1, 2, 3)]
    + [f"xrepslice{stack}{level}" for stack in range(1, REPLICA_STACKS + 1) for level in "abc"],
    "slice_tail_top": [f"xtailtop{side}{finger}" for side in "pn" for finger in range(1, TOP_FINGERS + 1)]
    + [f"xrepslice{stack}top{finger}" for stack in range(1, REPLICA_STACKS + 1)
       for finger in range(1, TOP_FINGERS + 1)],
    "slice_switch": ["xswitch"],
    "fixed_tune": [f"xfixtune{side}{finger}" for side in "pn" for finger in (1, 2, 3)],
    "slice_tune": [f"xtune{side}{level}" for side in "pn" for level in (1, 2, 3)],
    "switch": ["xfixswitch"],
    "sink": [f"xsink{side}{unit}" for side in "pn" for unit in range(1, SINKS + 1)]
    + ["xdiode1", "xdiodecascode1", "xdiode2", "xdiodecascode2"],
    "ncas": ["xncasp", "xncasn"],
    "gate_diode": ["xgatediode"],
    "cmfb_pair": ["xsensep", "xrefp", "xsensen", "xrefn"],
    "source": ["xpsrcp", "xpsrcn"],
    "source_replica": ["xrepsrc"],
    "pcas": ["xpcasp", "xpcasn"],
    "pcas_replica": ["xrepcas"],
    "load": ["xloadsense", "xmirror"],
    "load_cascode": ["xloadcascode", "xmirrorcascode"],
    "cascode_bias": ["xcascodebias", "xgatesource"],
    "fixed_degen": [f"xfixdeg{side}{part}{strip}" for side in "pn"
                    for part in "abc" for strip in range(1, 5)],
    "slice_degen": ["xdegp", "xdegn"],
    "source": ["xpdegp", "xpdegn"] + [f"xrrep{strip}{chain}" for chain in "ab" for strip in range(1, 6)],
    "tail_foot": [f"xrfixtail{side}{unit}" for side in "pn" for unit in range(1, TAIL_UNITS[side] + 1)]
    + [f"xrreptail{unit}" for unit in range(1, TAIL_UNITS["r"] + 1)],
    "sink_resistor": [f"xndeg{side}{unit}" for side in "pn" for unit in range(1, SINKS + 1)]
    + ["xrdiode1", "xrdiode2"],
    "cmfb_degen": ["xdegenp", "xdegenn"],
    "sense_resistor": ["xrsense", "xrmirror"],
    "gate_resistor": ["xrgate"],
}
RESISTOR_GROUP = {"sink_resistor": "sink", "sense_resistor": "sense", "gate_resistor": "gate"}
# Single strips are schematic devices of their own, so they are checked by name like a MOS.
SINGLE_STRIPS = ["fixed_degen", "source", "tail_foot"]
SCHEMATICS = ["circuits/booquad_gm2.spice", "circuits/booquad_gm2_slice.spice",
              "circuits/booquad_cmfb.spice"]

# arrangement
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "senp", "senn", "vcm",
         "q_code0", "q_code1", "q_code2", "pbias", "pcas", "ncas", "nbias", "ntail", "vtune"]

# drain and foot of each tail
TAIL_NETS = {"p": ("fsp", "fixtailpfoot"), "n": ("fsn", "fixtailnfoot"), "r": ("reptail", "reptailfoot")}
# Groups of the tail row, left to right. The odd half unit of each side goes to opposite ends.
TAIL_GROUPS = [("p", 7), ("n", 6), ("r", 5), ("n", 7), ("p", 6)]

# Slice degeneration row, left to right: each slice with its p half (p) and n half (n) about the
# midpoint. Mirror pairs swap p and n, so every code group keeps one centroid for both halves.
DEGENERATION = [("4a", "pn"), ("2a", "pn"), ("4b", "pn"), ("1", "pn"), ("4c", "np"), ("2b", "np"), ("4d", "np")]

# Slice tail rows, left to right: the slices in the degeneration row's order, split about the
# replica's two groups of stacks, because the stacks' wide tops make one row too long.
SLICE_TAIL_ROWS = [["4a", "2a", "4b", "r1"], ["r2", "1", "4c", "2b", "4d"]]

# Fixed degeneration row: the p and n halves' blocks interleaved, between dummies.
FIXED_BLOCKS = [("p", "outer"), ("n", "segment"), ("p", "segment"), ("n", "outer")]

PAIR_UNITS = {
    "a": (["fsp", "xn", "fsp"], ["inp", "inp"]),
    "b": (["fsn", "xp", "fsn"], ["inn", "inn"]),
    "dummy": (["vss", "vss", "vss"], ["vss", "vss"]),
}
PAIR_ROWS = (("pair a", "dummy a b a b a dummy", "dummy sensep refp sensen refn dummy", True),
             ("pair b", "dummy b a b a b dummy", "dummy refn sensen refp sensep dummy", False))
CMFB_UNITS = {
    "sensep": (["srcpa", "sense"], ["senp"]),
    "refp": (["srcpb", "cmfb"], ["vcm"]),
    "sensen": (["srcna", "sense"], ["senn"]),
    "refn": (["srcnb", "cmfb"], ["vcm"]),
    "dummy": (["vss", "vss"], ["vss"]),
}


def tail_row_units():
    # Each group sits on a diffusion of its own, because no strip can be shared between two feet.
    units = []
    for index, (side, count) in enumerate(TAIL_GROUPS):
        drain, foot = TAIL_NETS[side]
        strips = alternate(foot, drain, count)
        if index > len(TAIL_GROUPS) // 2:
            strips.reverse()
        units.append((side, strips, ["ntail"] * count))
    return units


def foot_strips():
    # Interleave the two feet as pnnp about the replica's strips, with a dummy at both ends.
    half = "pnnppnnppnnp"
    order = half + "rrprnrr" + half[::-1]
    return ["vss"] + [TAIL_NETS[side][1] for side in order] + ["vss"]


def series(first, last, count, prefix):
    """Heads of count strips in series, turning at alternate ends, with their inner nets."""
    nets = [first] + [f"{prefix}{index}" for index in range(1, count)] + [last]
    heads = []
    for index in range(count):
        ends = (nets[index], nets[index + 1])
        heads.append(ends if index % 2 == 0 else ends[::-1])
    return heads, nets[1:-1]


def slice_block(name, order):
    """Heads of one slice's two halves, each from its source at the outside to its midpoint.

    The fourth net of each half, where the tuning stack meets the string, leaves the row.
    """
    strips = RESISTORS["slice_degen"][2]
    heads, inner = [], []
    for side in "pn":
        half_heads, half_inner = series(f"s{side}{name}", f"mid{side}{name}", strips, f"s{name}{side}")
        tap = half_inner[SLICE_OUTER - 1]
        half_heads = [tuple(f"half{side}{name}" if net == tap else net for net in pair) for pair in half_heads]
        heads.append(half_heads)
        inner += [net for net in half_inner if net != tap]
    heads = heads[0] + heads[1][::-1]
    if order == "np":
        heads.reverse()
    return heads, inner


def network_heads(name, first, last):
    """Heads of one 3/4 network: a strip across three in series, with its inner nets."""
    inner = [f"{name}1", f"{name}2"]
    heads = [(first, last), (first, inner[0]), (inner[1], inner[0]), (inner[1], last)]
    return heads, inner


def fixed_block(side, part):
    """Heads of one half's outer network or segment, with the nets that stay in the row.

    The outer part is one 3/4 network and the segment two in series.
    """
    source, half, mid = f"fs{side}", f"fhalf{side}", f"fm{side}"
    if part == "outer":
        return network_heads(f"f{side}a", source, half)
    first, first_inner = network_heads(f"f{side}b", half, f"fsegmid{side}")
    second, second_inner = network_heads(f"f{side}c", f"fsegmid{side}", mid)
    return first + second, first_inner + second_inner


def source_heads():
    # Two strings of five replica strips about the p and n source strips.
    first, first_inner = series("vdd", "reptop", 5, "repa")
    second, second_inner = series("vdd", "reptop", 5, "repb")
    heads = first + [("vdd", "ptopp"), ("vdd", "ptopn")] + second[::-1]
    return heads, first_inner + second_inner


def slice_tail_strips(name):
    """Both stacks of one slice, mirrored about their ground strip, and the drain and top net of each."""
    return [(f"sp{name}", f"tailp{name}"), (f"sn{name}", f"tailn{name}")]


def replica_tail_strips(group):
    # Each replica group holds two stacks, both drains on reptail.
    return [("reptail", f"reptail{group}a"), ("reptail", f"reptail{group}b")]


def device_lines(paths):
    """Copy of the schematics without the lines that call subcircuits, which have no kit model."""
    BUILD.mkdir(parents=True, exist_ok=True)
    copies = []
    for path in paths:
        lines = [line for line in (ROOT / path).read_text().splitlines()
                 if not line.startswith(("x", "+")) or "sky130_fd_pr__" in line]
        copy = BUILD / f"devices_{path.rsplit('/', 1)[-1]}"
        copy.write_text("\n".join(lines) + "\n")
        copies.append(copy)
    return copies


def check_counts(layout):
    units = tail_row_units()
    feet = foot_strips()
    for side, count in TAIL_UNITS.items():
        drawn = sum(len(gates) for unit, _, gates in units if unit == side)
        strips = feet.count(TAIL_NETS[side][1])
        if drawn != count or strips != count:
            sys.exit(f"tail {side}: {drawn} half units and {strips} foot strips drawn for {count}")
    slices = [name for name, _ in DEGENERATION]
    fixed = sum(len(fixed_block(side, part)[0]) for side, part in FIXED_BLOCKS)
    if sorted(slices) != sorted(SLICES) or fixed != len(INSTANCES["fixed_degen"]):
        sys.exit("degeneration rows: slices or fixed strips differ from the schematic")
    for group, table, column in (("pair", PAIR_UNITS, 1), ("cmfb_pair", CMFB_UNITS, 2)):
        units = [unit for unit in table if unit != "dummy"]
        devices = len(INSTANCES[group]) // len(units)
        for unit in units:
            count = sum(row[column].split().count(unit) for row in PAIR_ROWS)
            if count * len(table[unit][1]) != layout.fingers(group) * devices:
                sys.exit(f"{group}: {count} units {unit} drawn for {devices} devices of w {MOS[group][1]}")
    groups = [group for row in SLICE_TAIL_ROWS for group in row]
    if sorted(group for group in groups if group in SLICES) != sorted(SLICES) or \
            2 * (len(groups) - len(SLICES)) != REPLICA_STACKS:
        sys.exit("slice tail rows: slices or replica stacks differ from the schematic")


def tail_feet(layout):
    row = layout.start_row("tail feet")
    layout.place_res_strips(row, ROW_LEFT, "tail_foot", foot_strips(), "vss")
    layout.finish_row(row)


def degeneration(layout):
    # Both ends take a dummy strip.
    row = layout.start_row("degeneration")
    x = place_strip_heads(layout, row, ROW_LEFT, "slice_degen", [("vss", "vss")])
    for name, order in DEGENERATION:
        heads, inner = slice_block(name, order)
        x = place_strip_heads(layout, row, x, "slice_degen", heads, inner)
    place_strip_heads(layout, row, x, "slice_degen", [("vss", "vss")])
    layout.finish_row(row)


def fixed_degeneration(layout):
    row = layout.start_row("fixed degeneration")
    x = place_strip_heads(layout, row, ROW_LEFT, "fixed_degen", [("vss", "vss")])
    for side, part in FIXED_BLOCKS:
        heads, inner = fixed_block(side, part)
        x = place_strip_heads(layout, row, x, "fixed_degen", heads, inner)
    place_strip_heads(layout, row, x, "fixed_degen", [("vss", "vss")])
    layout.finish_row(row)


def tails(layout):
    row = layout.start_row("tails", rail="vss")
    x = layout.place_mos(row, ROW_LEFT, "tail", ["vss", "vss"], ["vss"])
    for _, strips, gates in tail_row_units():
        x = layout.place_mos(row, x, "tail", strips, gates)
    x = layout.place_mos(row, x, "tail", ["vss", "vss"], ["vss"])

    # fixed tuning devices, three fingers per half
    x = layout.place_mos(row, x + 1.0, "fixed_tune", alternate("fhalfp", "fmp", 3), ["vtune"] * 3)
    layout.place_mos(row, x, "fixed_tune", alternate("fhalfn", "fmn", 3), ["vtune"] * 3)
    layout.finish_row(row)


def tail_group(layout, row, x, stacks):
    # Each stack's wide top sits on its outer side, its drain strip between the two fingers.
    (left_drain, left_top), (right_drain, right_top) = stacks
    x = layout.place_mos(row, x, "slice_tail_top", alternate(left_top, left_drain, TOP_FINGERS),
                         ["nbias"] * TOP_FINGERS)
    x = layout.place_mos(row, x, "slice_tail", [left_top, None, None, "vss", None, None, right_top], ["nbias"] * 6)
    return layout.place_mos(row, x, "slice_tail_top", alternate(right_top, right_drain, TOP_FINGERS),
                            ["nbias"] * TOP_FINGERS)


def slice_tails(layout):
    # Two rows keep the degeneration row's order, with the replica's stacks in the middle.
    for index, groups in enumerate(SLICE_TAIL_ROWS):
        row = layout.start_row(f"slice tails {index + 1}", rail="vss")
        x = layout.place_mos(row, ROW_LEFT, "slice_tail", ["vss", "vss"], ["vss"])
        for group in groups:
            strips = slice_tail_strips(group) if group in SLICES else replica_tail_strips(group)
            x = tail_group(layout, row, x, strips)
        layout.place_mos(row, x, "slice_tail", ["vss", "vss"], ["vss"])
        layout.finish_row(row)


def slice_pairs(layout):
    row = layout.start_row("slice pairs", rail="vss")
    x = layout.place_mos(row, ROW_LEFT, "slice_pair", ["vss", "vss"], ["vss"])
    for name, _ in DEGENERATION:
        x = layout.place_mos(row, x, "slice_tune", [f"halfp{name}", None, None, f"midp{name}"], ["vtune"] * 3)
        x = layout.place_mos(row, x, "slice_pair", ["xn", f"sp{name}"], ["inp"])
        x = place_short_mos(layout, row, x, "slice_switch", [f"midp{name}", f"midn{name}"], SLICE_CODE[name[0]])
        x = layout.place_mos(row, x, "slice_pair", [f"sn{name}", "xp"], ["inn"])
        x = layout.place_mos(row, x, "slice_tune", [f"midn{name}", None, None, f"halfn{name}"], ["vtune"] * 3)
    x = layout.place_mos(row, x, "slice_pair", ["vss", "vss"], ["vss"])

    # The kit's generator puts every other gate contact of an L 0.15 device below its diffusion,
    # so the fixed switch is drawn finger by finger, mirrored about fmn.
    x += 1.0
    for index in range(layout.fingers("switch")):
        strips = ["fmp", "fmn"] if index % 2 == 0 else ["fmn", "fmp"]
        x = place_short_mos(layout, row, x, "switch_finger", strips, "vdd")
    layout.finish_row(row)


def long_resistors(layout):
    # The two diode units' strips take the middle of the sink strips.
    row = layout.start_row("long resistors")
    strings = []
    blocks = [("botp1", "botn1"), ("botp2", "botn2"), ("botp3", "botn3"), ("diodebot1", "diodebot2"),
              ("botn4", "botp4"), ("botn5", "botp5")]
    for block, (first, second) in enumerate(blocks):
        strings += [(first, "vss", [4 * block, 4 * block + 3]),
                    (second, "vss", [4 * block + 1, 4 * block + 2])]
    x = layout.place_res(row, ROW_LEFT, "sink", 4 * len(blocks), strings)
    x = layout.place_res(row, x + 1.0, "gate", 16, [("gatebottom", "vss", list(range(16)))])
    x = layout.place_res(row, x, "cmfb_degen", 4, [("srcpa", "srcpb", [0, 3]), ("srcna", "srcnb", [1, 2])])
    layout.place_res(row, x, "sense", 4, [("vdd", "sensetop", [0, 3]), ("vdd", "mirrortop", [1, 2])])
    layout.finish_row(row)


def cmfb_tails(layout):
    # Each pair of stacks is mirrored about its ground strip.
    row = layout.start_row("cmfb tails", rail="vss")
    x = layout.place_mos(row, ROW_LEFT, "tail", ["srcpa", None, "vss", None, "srcpb"], ["nbias"] * 4)
    layout.place_mos(row, x, "tail", ["srcnb", None, "vss", None, "srcna"], ["nbias"] * 4)
    layout.finish_row(row)


def pairs(layout):
    # The CMFB pair and the fixed pair are common centroid over two rows.
    for name, pair, cmfb, replica in PAIR_ROWS:
        row = layout.start_row(name, rail="vss")
        x = ROW_LEFT
        for unit in cmfb.split():
            x = layout.place_mos(row, x, "cmfb_pair", *CMFB_UNITS[unit])
        x += 1.0
        for unit in pair.split():
            x = layout.place_mos(row, x, "pair", *PAIR_UNITS[unit])
        if replica:
            layout.place_mos(row, x + 2.0, "pair_replica", ["reptail", "repfold", "reptail"], ["inp", "inn"])
        layout.finish_row(row)


def sinks(layout):
    # The two diode units sit in the middle of the sinks.
    row = layout.start_row("sinks", rail="vss")
    x = ROW_LEFT
    for strips, gates in ((["botp1", "nmidp", "botp2"], ["cmfb"] * 2),
                          (["botn1", "nmidn", "botn2"], ["cmfb"] * 2),
                          (["botp5", "nmidp"], ["cmfb"]),
                          (["diodebot1", None, "cmfb", None, "diodebot2"], ["cmfb", "gate", "gate", "cmfb"]),
                          (["nmidn", "botn5"], ["cmfb"]),
                          (["botn3", "nmidn", "botn4"], ["cmfb"] * 2),
                          (["botp3", "nmidp", "botp4"], ["cmfb"] * 2)):
        x = layout.place_mos(row, x, "sink", strips, gates)
    for side in "pn":
        x = layout.place_mos(row, x, "ncas", *layout.fingered("ncas", f"nmid{side}", f"out{side}", "ncas"))
    x = layout.place_mos(row, x + 1.0, "gate_diode", ["gate", "gatebottom"], ["gate"])
    layout.place_mos(row, x + 1.0, "tail", ["cascode", None, "vss"], ["nbias", "nbias"])
    layout.finish_row(row)


def cmfb_loads(layout):
    # The replica cascode drives cmfb, so it sits with the CMFB's mirror.
    row = layout.start_row("cmfb loads", rail="vdd")
    x = layout.place_mos(row, ROW_LEFT, "load", *layout.fingered("load", "sensetop", "sensemid", "sense"))
    x = layout.place_mos(row, x, "load_cascode",
                         *layout.fingered("load_cascode", "sensemid", "sense", "cascode"))
    x = layout.place_mos(row, x, "load_cascode",
                         *layout.fingered("load_cascode", "mirrormid", "cmfb", "cascode"))
    x = layout.place_mos(row, x, "load", *layout.fingered("load", "mirrortop", "mirrormid", "sense"))
    x = layout.place_mos(row, x + 1.0, "cascode_bias", ["vdd", "cascode"], ["cascode"])
    x = layout.place_mos(row, x + 1.0, "cascode_bias", ["vdd", "gate"], ["cascode"])
    layout.place_mos(row, x + 1.0, "pcas_replica", *layout.fingered("pcas_replica", "repfold", "cmfb", "pcas"))
    layout.finish_row(row)


def sources(layout):
    # Each cascode sits beside its own source.
    row = layout.start_row("sources", rail="vdd")
    x = layout.place_mos(row, ROW_LEFT, "pcas", *layout.fingered("pcas", "xp", "outp", "pcas"))
    x = layout.place_mos(row, x + 1.0, "source", *layout.fingered("source", "ptopp", "xp", "pbias"))
    x = layout.place_mos(row, x + 1.0, "source_replica",
                         *layout.fingered("source_replica", "reptop", "repfold", "pbias"))
    x = layout.place_mos(row, x + 1.0, "source", *layout.fingered("source", "ptopn", "xn", "pbias"))
    layout.place_mos(row, x + 1.0, "pcas", *layout.fingered("pcas", "xn", "outn", "pcas"))
    layout.finish_row(row)


def source_resistors(layout):
    row = layout.start_row("source resistors")
    heads, inner = source_heads()
    place_strip_heads(layout, row, ROW_LEFT, "source", heads, inner)
    layout.finish_row(row)


# Nets of the common-mode loop whose trunks keep a free slot either side. Coupling between
# neighbouring trunks, sense to outp and cmfb to nmidp above all, took 9 degrees of phase margin at ff.
ISOLATED = {"cmfb", "sense", "sensemid", "mirrormid", "outp", "outn", "senp", "senn", "nmidp", "nmidn"}

# extra width for trunks, beyond the widest row
TRUNK_ROOM = 16.0

# Rows from the bottom up. The CMFB's resistors, tails, pair, sinks and loads sit in
# neighbouring rows, because wiring on its nodes costs common-mode phase margin.
ROWS = [tail_feet, degeneration, fixed_degeneration, tails, slice_tails, slice_pairs, long_resistors, cmfb_tails, sinks,
        pairs, cmfb_loads, sources, source_resistors]


def build():
    singles = {group: ("res_high_po", *RESISTORS[group][:2], None) for group in SINGLE_STRIPS}
    check_schematic(device_lines(SCHEMATICS), INSTANCES, MOS | singles, RESISTORS, RESISTOR_GROUP)
    layout = Layout("booquad_gm2", MOS, RESISTORS)
    check_counts(layout)
    for row in ROWS:
        row(layout)

    # widen the cell so that the tuning nets' trunks find slots
    layout.rows[0].right = max(row.right for row in layout.rows) + TRUNK_ROOM
    finish_isolated(layout, "booquad_gm2", PORTS, ISOLATED)


if __name__ == "__main__":
    build()
