# booquad gm cell layout

import sys

from drawing import ROW_LEFT, Layout, alternate, check_schematic, place_strip_heads

# device sizes
# MOS groups: model, w and l of each schematic instance, drawn finger width.
# No whole count of the sources' 7.5 um fingers gives xrepsrc's 43.9 um, so it takes six fingers
# of 43.9/6 um, which the kit's grid draws at 7.32 um in the same model bin.
MOS = {
    "pair": ("nfet_01v8_lvt", 5, 1, 5),
    "pair_replica": ("nfet_01v8_lvt", 5, 1, 5),
    "tune": ("nfet_01v8_lvt", 5.2, 1, 5.2),
    "tail": ("nfet_01v8_lvt", 3.2, 2, 3.2),
    "sink": ("nfet_01v8_lvt", 4, 0.5, 4),
    "ncas": ("nfet_01v8", 16, 0.5, 4),
    "gate_diode": ("nfet_01v8_lvt", 1, 0.5, 1),
    "cmfb_pair": ("nfet_01v8_lvt", 10, 1, 5),
    "source": ("pfet_01v8_lvt", 90, 1, 7.5),
    "source_replica": ("pfet_01v8_lvt", 43.9, 1, 43.9 / 6),
    "pcas": ("pfet_01v8_lvt", 40, 0.5, 4),
    "pcas_replica": ("pfet_01v8_lvt", 28, 0.5, 4),
    "load": ("pfet_01v8_lvt", 10, 0.5, 10),
    "load_cascode": ("pfet_01v8_lvt", 20, 1, 10),
    "cascode_bias": ("pfet_01v8_lvt", 1.4, 4, 1.4),
}

# Resistor groups: strip width, strip l, strips per schematic device.
RESISTORS = {
    "degen": (1.41, 5.52, 6),
    "source": (2.85, 6.05, 2),
    "sink": (0.69, 25.42, 2),
    "sense": (0.69, 20.09, 2),
    "cmfb_degen": (0.35, 25.77, 2),
    "gate": (0.69, 22.33, 16),
    "tail_foot": (0.69, 28.61, 1),
}

# half units of each tail, each on a foot strip of its own
TAIL_UNITS = {"p": 10, "n": 10, "r": 5}

# schematic instances of each group
INSTANCES = {
    "pair": [f"xin{side}{finger}" for side in "pn" for finger in range(1, 9)],
    "pair_replica": [f"xrepin{side}{finger}" for side in "pn" for finger in (1, 2)],
    "tune": ["xtunep1", "xtunep2", "xtunen1", "xtunen2"],
    "tail": [f"xtail{side}{unit}" for side in "pn" for unit in range(1, TAIL_UNITS[side] + 1)]
    + [f"xreptail{unit}" for unit in range(1, TAIL_UNITS["r"] + 1)]
    + [f"xtail{pair}{end}{level}" for pair in "pn" for end in "ab" for level in (1, 2)]
    + ["xcascodetail1", "xcascodetail2"],
    "sink": [f"xsink{side}{unit}" for side in "pn" for unit in range(1, 5)]
    + ["xdiode1", "xdiodecascode1", "xdiode2", "xdiodecascode2"],
    "ncas": ["xncasp", "xncasn"],
    "gate_diode": ["xgatediode"],
    "cmfb_pair": ["xsensep", "xrefp", "xsensen", "xrefn"],
    "source": ["xsrcp", "xsrcn"],
    "source_replica": ["xrepsrc"],
    "pcas": ["xpcasp", "xpcasn"],
    "pcas_replica": ["xrepcas"],
    "load": ["xloadsense", "xmirror"],
    "load_cascode": ["xloadcascode", "xmirrorcascode"],
    "cascode_bias": ["xcascodebias", "xgatesource"],
    "degen": ["xdegen"],
    "source_resistor": ["xrsrcp", "xrsrcn", "xrrep1", "xrrep2"],
    "sink_resistor": [f"xrsink{side}{unit}" for side in "pn" for unit in range(1, 5)]
    + ["xrdiode1", "xrdiode2"],
    "sense_resistor": ["xrsense", "xrmirror"],
    "cmfb_degen": ["xdegenp", "xdegenn"],
    "gate_resistor": ["xrgate"],
    "tail_foot": [f"xrtail{side}{unit}" for side in "pn" for unit in range(1, TAIL_UNITS[side] + 1)]
    + [f"xrreptail{unit}" for unit in range(1, TAIL_UNITS["r"] + 1)],
}
RESISTOR_GROUP = {"source_resistor": "source", "sink_resistor": "sink", "sense_resistor": "sense",
                  "gate_resistor": "gate"}
# Single strips are schematic devices of their own, so they are checked by name like a MOS.
SINGLE_STRIPS = ["tail_foot"]
SCHEMATICS = ["circuits/booquad_ota.spice", "circuits/booquad_cmfb.spice"]

# arrangement
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "senp", "senn", "vcm",
         "pbias", "pcas", "ncas", "nbias", "ntail", "vtune"]

# drain and foot of each tail
TAIL_NETS = {"p": ("srcp", "tailpfoot"), "n": ("srcn", "tailnfoot"), "r": ("reptail", "reptailfoot")}
TAIL_ORDER = "pnrnp"


def tail_row_units():
    # Each side's half units sit on a diffusion of their own, because no strip can be shared
    # between two feet. The right half mirrors the left, so all three centroids fall on the
    # replica's middle finger.
    units = []
    for index, side in enumerate(TAIL_ORDER):
        drain, foot = TAIL_NETS[side]
        count = TAIL_UNITS[side] // TAIL_ORDER.count(side)
        strips = alternate(foot, drain, count)
        if index > len(TAIL_ORDER) // 2:
            strips.reverse()
        units.append((side, strips, ["ntail"] * count))
    return units


def foot_strips():
    # Interleave the two feet as pnnp about the replica's strips, with a dummy at both ends.
    half = "pnnppnnppn"
    order = half + "r" * TAIL_UNITS["r"] + half[::-1]
    return ["vss"] + [TAIL_NETS[side][1] for side in order] + ["vss"]


# Degeneration row, left to right: three strips between dummies, the tuning devices, three
# more strips between dummies. Of the seven places the p half takes 1, 5 and 6 and the n half
# 2, 3 and 7, so both halves centre on the tuning devices in place 4.
DEGEN_BLOCKS = (
    [("vss", "vss"), ("srcp", "halfp"), ("degenmid", "segn"), ("halfn", "segn"), ("vss", "vss")],
    [("vss", "vss"), ("halfp", "segp"), ("degenmid", "segp"), ("srcn", "halfn"), ("vss", "vss")],
)
DEGEN_LOCAL = ("segp", "segn")

# Tuning fingers p n n p about the middle strip, each across the segment of its own half
TUNE_STRIPS = ["halfp", "degenmid", "halfn", "degenmid", "halfp"]


PAIR_UNITS = {
    "a": (["srcp", "foldn", "srcp"], ["inp", "inp"]),
    "b": (["srcn", "foldp", "srcn"], ["inn", "inn"]),
    "dummy": (["vss", "vss", "vss"], ["vss", "vss"]),
}
# schematic devices of each unit, by name
UNIT_DEVICES = {"a": "xinp", "b": "xinn", "sensep": "xsensep", "refp": "xrefp", "sensen": "xsensen",
                "refn": "xrefn"}
CMFB_UNITS = {
    "sensep": (["srcpa", "sense"], ["senp"]),
    "refp": (["srcpb", "cmfb"], ["vcm"]),
    "sensen": (["srcna", "sense"], ["senn"]),
    "refn": (["srcnb", "cmfb"], ["vcm"]),
    "dummy": (["vss", "vss"], ["vss"]),
}


def build():
    singles = {group: ("res_high_po", *RESISTORS[group][:2], None) for group in SINGLE_STRIPS}
    check_schematic(SCHEMATICS, INSTANCES, MOS | singles, RESISTORS, RESISTOR_GROUP)
    layout = Layout("booquad_gmcell", MOS, RESISTORS)

    # check the tail rows against the unit counts
    units = tail_row_units()
    feet = foot_strips()
    for side, count in TAIL_UNITS.items():
        drawn = sum(len(gates) for unit, _, gates in units if unit == side)
        strips = feet.count(TAIL_NETS[side][1])
        if drawn != count or strips != count:
            sys.exit(f"tail {side}: {drawn} half units and {strips} foot strips drawn for {count}")

    # check the tuning fingers against the schematic devices
    for side, half in (("p", "halfp"), ("n", "halfn")):
        drawn = sum(1 for left, right in zip(TUNE_STRIPS, TUNE_STRIPS[1:]) if half in (left, right))
        wanted = sum(1 for name in INSTANCES["tune"] if name.startswith(f"xtune{side}"))
        if drawn != wanted * layout.fingers("tune"):
            sys.exit(f"tune {side}: {drawn} fingers drawn for {wanted} devices")
    drawn = sum(1 for block in DEGEN_BLOCKS for heads in block if heads != ("vss", "vss"))
    if drawn != RESISTORS["degen"][2]:
        sys.exit(f"degen: {drawn} strips drawn for {RESISTORS['degen'][2]}")

    # place the long resistors
    # The two diode units' strips take the middle of the sink strips.
    row = layout.start_row("long resistors")
    strings = []
    for block, (first, second) in enumerate((("botp1", "botn1"), ("botp2", "botn2"),
                                             ("diodebot1", "diodebot2"),
                                             ("botp3", "botn3"), ("botp4", "botn4"))):
        strings += [(first, "vss", [4 * block, 4 * block + 3]),
                    (second, "vss", [4 * block + 1, 4 * block + 2])]
    x = layout.place_res(row, ROW_LEFT, "sink", 20, strings)
    x = layout.place_res(row, x + 1.0, "gate", 16, [("gatebottom", "vss", list(range(16)))])
    x = layout.place_res(row, x, "cmfb_degen", 4, [("srcpa", "srcpb", [0, 3]), ("srcna", "srcnb", [1, 2])])
    x = layout.place_res(row, x, "sense", 4, [("vdd", "sensetop", [0, 3]), ("vdd", "mirrortop", [1, 2])])
    layout.finish_row(row)

    # place the short resistors and the tail feet
    row = layout.start_row("short resistors")
    x = layout.place_res(row, ROW_LEFT, "source", 8,
                         [("vdd", "topp", [0, 3]), ("vdd", "topn", [1, 2]),
                          ("vdd", "reptop", list(range(4, 8)))])
    layout.place_res_strips(row, x, "tail_foot", feet, "vss")
    layout.finish_row(row)

    # place the tail half units between grounded dummies
    row = layout.start_row("tails", rail="vss")
    x = layout.place_mos(row, ROW_LEFT, "tail", ["vss", "vss"], ["vss"])
    for _, strips, gates in units:
        x = layout.place_mos(row, x, "tail", strips, gates)
    layout.place_mos(row, x, "tail", ["vss", "vss"], ["vss"])
    layout.finish_row(row)

    # place the CMFB tail stacks, each pair mirrored about its ground strip
    row = layout.start_row("cmfb tails and degeneration", rail="vss")
    x = layout.place_mos(row, ROW_LEFT, "tail", ["srcpa", None, "vss", None, "srcpb"], ["nbias"] * 4)
    x = layout.place_mos(row, x, "tail", ["srcnb", None, "vss", None, "srcna"], ["nbias"] * 4)

    # place the degeneration under the pair, its tuning fingers in the middle
    x = place_strip_heads(layout, row, x + 1.0, "degen", DEGEN_BLOCKS[0], DEGEN_LOCAL)
    x = layout.place_mos(row, x, "tune", TUNE_STRIPS, ["vtune"] * (len(TUNE_STRIPS) - 1))
    place_strip_heads(layout, row, x, "degen", DEGEN_BLOCKS[1], DEGEN_LOCAL)
    layout.finish_row(row)

    # place the CMFB pair, the input pair and the replica pair, common centroid over two rows
    # The CMFB pair takes the left end, under the sinks' gates and the CMFB loads.
    rows = (("pair a", "dummy a b b a dummy", "dummy sensep refp sensen refn dummy", ["inp", "inn"]),
            ("pair b", "dummy b a a b dummy", "dummy refn sensen refp sensep dummy", ["inn", "inp"]))
    for group, units, column in (("pair", PAIR_UNITS, 1), ("cmfb_pair", CMFB_UNITS, 2)):
        for unit in units:
            count = sum(row[column].split().count(unit) for row in rows)
            devices = [name for name in INSTANCES[group] if name.startswith(UNIT_DEVICES.get(unit, "-"))]
            if unit != "dummy" and count * len(units[unit][1]) != layout.fingers(group) * len(devices):
                sys.exit(f"{group}: {count} units {unit} drawn for {len(devices)} devices")
    devices = [name for name in INSTANCES["pair_replica"] if name.startswith("xrepinp")]
    if len(rows) != layout.fingers("pair_replica") * len(devices):
        sys.exit(f"pair_replica: {len(rows)} fingers drawn for {len(devices)} devices")
    for name, pair, cmfb, replica in rows:
        row = layout.start_row(name, rail="vss")
        x = ROW_LEFT
        for unit in cmfb.split():
            x = layout.place_mos(row, x, "cmfb_pair", *CMFB_UNITS[unit])
        x += 1.0
        for unit in pair.split():
            x = layout.place_mos(row, x, "pair", *PAIR_UNITS[unit])
        x = layout.place_mos(row, x + 2.0, "pair_replica", ["reptail", "repfold", "reptail"], replica)
        layout.finish_row(row)

    # place the sinks with the two diode units in their middle, the NMOS cascodes and the gate diode
    row = layout.start_row("sinks", rail="vss")
    x = ROW_LEFT
    for side, first, second in (("p", 1, 2), ("n", 1, 2), ("diode", 0, 0), ("n", 3, 4), ("p", 3, 4)):
        if side == "diode":
            x = layout.place_mos(row, x, "sink", ["diodebot1", None, "cmfb", None, "diodebot2"],
                                 ["cmfb", "gate", "gate", "cmfb"])
            continue
        x = layout.place_mos(row, x, "sink", [f"bot{side}{first}", f"sink{side}", f"bot{side}{second}"],
                             ["cmfb", "cmfb"])
    for side in "pn":
        x = layout.place_mos(row, x, "ncas", *layout.fingered("ncas", f"sink{side}", f"out{side}", "ncas"))
    x = layout.place_mos(row, x + 1.0, "gate_diode", ["gate", "gatebottom"], ["gate"])
    x = layout.place_mos(row, x + 1.0, "tail", ["cascode", None, "vss"], ["nbias", "nbias"])
    layout.finish_row(row)

    # place the PMOS cascodes, CMFB loads and sources
    # The loads sit next to the cascodes, which keeps the cmfb and sense wires short.
    # The replicas use the finger widths of the devices they copy, because a ratio holds only
    # between equal fingers.
    row = layout.start_row("cascodes", rail="vdd")
    x = layout.place_mos(row, ROW_LEFT, "pcas", *layout.fingered("pcas", "foldp", "outp", "pcas"))
    x = layout.place_mos(row, x + 1.0, "pcas_replica",
                         *layout.fingered("pcas_replica", "repfold", "cmfb", "pcas"))
    x = layout.place_mos(row, x + 1.0, "pcas", *layout.fingered("pcas", "foldn", "outn", "pcas"))
    layout.finish_row(row)

    row = layout.start_row("cmfb loads", rail="vdd")
    x = layout.place_mos(row, ROW_LEFT, "load", *layout.fingered("load", "sensetop", "sensemid", "sense"))
    x = layout.place_mos(row, x, "load_cascode",
                         *layout.fingered("load_cascode", "sensemid", "sense", "cascode"))
    x = layout.place_mos(row, x, "load_cascode",
                         *layout.fingered("load_cascode", "mirrormid", "cmfb", "cascode"))
    x = layout.place_mos(row, x, "load", *layout.fingered("load", "mirrortop", "mirrormid", "sense"))
    x = layout.place_mos(row, x + 1.0, "cascode_bias", ["vdd", "cascode"], ["cascode"])
    x = layout.place_mos(row, x + 1.0, "cascode_bias", ["vdd", "gate"], ["cascode"])
    layout.finish_row(row)

    row = layout.start_row("sources", rail="vdd")
    x = layout.place_mos(row, ROW_LEFT, "source", *layout.fingered("source", "topp", "foldp", "pbias"))
    x = layout.place_mos(row, x + 1.0, "source_replica",
                         *layout.fingered("source_replica", "reptop", "repfold", "pbias"))
    x = layout.place_mos(row, x + 1.0, "source", *layout.fingered("source", "topn", "foldn", "pbias"))
    layout.finish_row(row)

    layout.finish("booquad_gmcell", PORTS)


if __name__ == "__main__":
    build()
