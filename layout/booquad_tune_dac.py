# booquad tuning DAC layout

import sys
from collections import Counter

import gdstk

from drawing import (CELL_GAP, CHANNEL_MARGIN, MET3, MET4, NWELL, RAIL_GAP, RAIL_HEIGHT,
                     ROW_LEFT, Layout, Pin, box, check_schematic, finish_isolated, mim_cell,
                     mos_cell, via2, via3)

# device sizes
# MOS groups: model, w and l of each schematic instance, drawn finger width.
MOS = {
    "unit": ("pfet_01v8_lvt", 0.84, 8, 0.84),
    "core_unit": ("pfet_01v8_lvt", 0.84, 8, 0.84),
    "core": ("nfet_01v8_lvt", 8, 1, 4),
    "cascode": ("nfet_01v8_lvt", 4, 0.5, 4),
    "replica": ("nfet_01v8_lvt", 1, 1, 1),
    "threshold": ("nfet_01v8_lvt", 4, 1, 4),
    "replica_sink": ("nfet_01v8_lvt", 0.8, 2, 0.8),
    "return": ("nfet_01v8_lvt", 2.16, 2, 2.16),
    "feed": ("nfet_01v8_lvt", 0.46, 2, 0.46),
    "kick_reference": ("nfet_01v8", 0.42, 2, 0.42),
    "kick_limit": ("nfet_01v8_lvt", 0.84, 2, 0.84),
    "switch_n": ("nfet_01v8", 0.42, 0.5, 0.42),
    "gate_n": ("nfet_01v8", 0.84, 0.5, 0.84),
    "switch_p": ("pfet_01v8", 0.42, 0.5, 0.42),
    "gate_p": ("pfet_01v8", 0.84, 0.5, 0.84),
    "select": ("pfet_01v8", 1, 0.5, 1),
}
CAPACITORS = {"filter": ("cap_mim_m3_1", 15.5, 15.5, None)}

# Resistor groups: strip width, strip l, strips per schematic device.
RESISTORS = {
    "string": (0.69, 73.7, 1),
    "replica_foot": (0.69, 28.61, 4),
    "core_resistor": (0.69, 93, 1),
}

# schematic instances of each group
INVERTED = [f"code{bit}" for bit in range(7)] + ["enable"]
INSTANCES = {
    "unit": [f"xmirror{index}" for index in range(1, 9)]
    + [f"xbase{index}" for index in range(1, 33)]
    + [f"xweight{bit}_{index}" for bit in range(5) for index in range(1, 2 ** bit + 1)],
    "core_unit": [f"xcoremirror{index}" for index in range(1, 5)] + ["xcorestart", "xcorepush"]
    + [f"xcoreloop{index}" for index in range(1, 9)]
    + [f"xkicksense{index}" for index in range(1, 4)] + ["xkickfeed"],
    "core": ["xcore"] + [f"xcoreout{index}" for index in range(1, 9)],
    "cascode": ["xcorecas"],
    "replica": ["xreplica"],
    "threshold": [f"xthreshold{index}" for index in range(1, 6)],
    "replica_sink": ["xreplicasink"],
    "return": ["xreturn1", "xreturn2", "xreturn3"],
    "feed": [f"xmirrorfeed{index}" for index in range(1, 6)],
    "kick_reference": ["xkickrefdiode", "xkickref"],
    "kick_limit": ["xkicklimit"],
    "switch_n": ["xmirrorfeed", "xvtuneoff", "xcoreoff", "xkick", "xkickbn"]
    + [f"xinv{name}bn" for name in INVERTED],
    "gate_n": [f"xnandselect{tap}bn{side}" for tap in range(4) for side in "ab"],
    "switch_p": ["xmirroroff", "xcorefeedoff", "xkickoff"]
    + [f"x{kind}{bit}" for bit in range(5) for kind in ("steer", "dump")],
    "gate_p": [f"xinv{name}bp" for name in INVERTED] + ["xkickbp"]
    + [f"xnandselect{tap}bp{side}" for tap in range(4) for side in "ab"],
    "select": ["xreplicafeed"] + [f"xselect{tap}" for tap in range(4)],
    "string": [f"xstring{index}" for index in range(1, 17)],
    "replica_foot": ["xreplicafoot"],
    "core_resistor": [f"xcoreres{index}" for index in range(1, 9)],
    "filter": ["xfilter"],
}
SCHEMATICS = ["circuits/booquad_tune_dac.spice"]

# arrangement
PORTS = ["vdd", "vss", "vcm", "enable"] + [f"tune_code{bit}" for bit in range(7)] + [
    "nbias", "ntail", "vtune"]

# Units per drain net, as the schematic has them
UNIT_NETS = {"mirror": 8, "bus": 32, "group0": 1, "group1": 2, "group2": 4, "group3": 8, "group4": 16}

# The core's units per gate and drain net, as the schematic has them
CORE_UNITS = {"mirror": {"core": 8}, "corefeed": {"corefeed": 4, "core": 1, "mirror": 1}}

# The kick's sense and feed units, as the schematic has them
KICK_UNITS = {"mirror": {"kick": 3}, "corefeed": {"kickref": 1}}

# Pairs of units sharing a drain, four to a row. The lower rows are the upper ones turned by
# 180 degrees about the middle row, so every group of pairs shares the array's centroid.
UPPER_PAIRS = [
    ["group4", "bus", "mirror", "bus"],
    ["bus", "group3", "bus", "group4"],
    ["group4", "bus", "group3", "bus"],
    ["bus", "mirror", "bus", "group4"],
]

# Taps of the string, each sub-string as its first and last net and its strips
STRING_TAPS = [("threshold", "tap1", [1, 2]), ("tap1", "tap2", [3, 4]),
               ("tap2", "tap4", [5, 6, 7, 8]), ("tap4", "vtune", list(range(9, 17)))]

# Nets that carry the output's level at high impedance. Their tracks keep the supplies between
# them and the code lines, and their trunks, like the units' gate's, keep spare slots either side.
# The units' gate holds a few pF of gate on a diode of about 2 uS, so a charge that the wiring
# couples into it takes microseconds to leave and shows as an overshoot at the step.
# The core's diode and its reference drive the units' gate through the loop, so their trunks keep
# the same spare slots.
# The kick and its inverse swing rail to rail once after enable. Their tracks rank with the code
# lines', far above the units' gate's, and the kick's devices stand right of that net's trunk.
QUIET = ("threshold", "vtune", "tap1", "tap2", "tap4", "bus")
ISOLATED = QUIET + ("mirror", "core", "corefeed")
ANALOG = QUIET + ("mirror", "core", "corefeed", "coredrain", "coresource", "replica", "replicadrain",
                  "replicafoot", "vcm", "nbias", "ntail", "group0", "group1", "group2", "group3", "group4",
                  "kickref", "kicklimit")

# MIM contacts
BOTTOM_VIA_OFFSET = 0.6
TOP_REACH = 1.7

# The circuit's rows stand right of the resistors.
SIDE_GAP = 3.0


def pair_row(drains):
    # Pairs about shared drains with an off dummy at both ends, in one diffusion.
    strips = ["vdd", "vdd"]
    for drain in drains:
        strips += [drain, "vdd"]
    strips.append("vdd")
    gates = ["vdd"] + ["mirror"] * (2 * len(drains)) + ["vdd"]
    return [(strips, gates)]


def middle_row():
    # The lone bit-0 unit takes a diffusion of its own at the left end, after a dummy, because
    # a dummy sharing its drain strip would hang a gate or a device on group0. Bit 1 takes the
    # centre pair and bit 2 the pairs either side of it.
    return [(["vdd", "vdd", "group0"], ["vdd", "mirror"]),
            (["vdd", "group2", "vdd", "group1", "vdd", "group2", "vdd", "vdd", "vdd"],
             ["mirror"] * 6 + ["vdd", "vdd"])]


def array_rows():
    lower = [row[::-1] for row in UPPER_PAIRS[::-1]]
    return [pair_row(row) for row in lower] + [middle_row()] + [pair_row(row) for row in UPPER_PAIRS]


def core_unit_row(lone):
    # The lone unit, the core's start or push, takes the left diffusion as bit 0 does in the middle
    # row. Four loop units pair about two core strips, with two reference diodes between them.
    return [(["vdd", "vdd", lone], ["vdd", "corefeed"]),
            (["vdd", "core", "vdd", "corefeed", "vdd", "core", "vdd", "vdd", "vdd"],
             ["mirror", "mirror", "corefeed", "corefeed", "mirror", "mirror", "vdd", "vdd"])]


def unit_rows():
    # the array between the core's unit rows, the start's below and the push's above
    return [core_unit_row("core")] + array_rows() + [core_unit_row("mirror")]


def kick_row():
    # The feed unit and the three sense units stand as the lone unit and its neighbours do in the
    # middle row, so the row ends in dummies and each group's drain faces the gap.
    return [(["vdd", "vdd", "kickref"], ["vdd", "corefeed"]),
            (["kick", "vdd", "kick", "vdd", "vdd"], ["mirror", "mirror", "mirror", "vdd"])]


def core_row():
    # The diode shares no net with its copies, so it takes a diffusion of its own between two of
    # theirs, four copies to a side. Every diffusion ends in a dummy on its end strip's net.
    copies = ["coresource", "coresource"] + ["coredrain", "coresource"] * 4 + ["coresource"]
    copy_gates = ["coresource"] + ["core"] * 8 + ["coresource"]
    return [(copies, copy_gates), (["vss", "vss", "core", "vss", "vss"], ["vss", "core", "core", "vss"]),
            (copies, copy_gates)]


def drawn_units(rows, unit_gate="mirror"):
    # Count the units on each drain net, a unit being a finger on the gate given.
    units = Counter()
    for cells in rows:
        for strips, gates in cells:
            for index, gate in enumerate(gates):
                if gate != unit_gate:
                    continue
                ends = {strips[index], strips[index + 1]}
                if "vdd" not in ends or len(ends) != 2:
                    sys.exit(f"unit finger {index} between {strips[index]} and {strips[index + 1]}")
                units[(ends - {"vdd"}).pop()] += 1
    return units


def place_filter(layout, row, x):
    """Place the MIM filter capacitor, bottom plate on vss and top plate on vtune."""
    mim = mim_cell(layout.kit, CAPACITORS["filter"][1])
    (x0, y0), (x1, y1) = mim.cell.bounding_box()
    dx = x - x0
    dy = row.base - y0
    layout.top.add(gdstk.Reference(mim.cell, (dx, dy)))
    plate = (mim.plate[0] + dx, mim.plate[1] + dy, mim.plate[2] + dx, mim.plate[3] + dy)
    top = (mim.top[0] + dx, mim.top[1] + dy, mim.top[2] + dx, mim.top[3] + dy)
    capm = (mim.capm[0] + dx, mim.capm[1] + dy, mim.capm[2] + dx, mim.capm[3] + dy)

    # bottom plate to vss beside the capm, where a via2 may sit
    cx = capm[2] + BOTTOM_VIA_OFFSET
    cy = plate[3] - 0.5
    via2(layout.top, cx, cy)
    row.pins.append(Pin("vss", cx, cy))

    # top plate out above the bottom plate, then down to met2
    cx = top[0] + 1.0
    cy = plate[3] + TOP_REACH
    box(layout.top, MET4, cx - 0.5, top[3] - 0.5, cx + 0.5, cy + 0.2)
    via3(layout.top, cx, cy)
    box(layout.top, MET3, cx - 0.19, cy - 0.19, cx + 0.8, cy + 0.19)
    via2(layout.top, cx + 0.6, cy)
    row.pins.append(Pin("vtune", cx + 0.6, cy))

    row.top = max(row.top, cy + 0.5)
    right = x + x1 - x0
    row.right = max(row.right, right)
    return right


class SideLayout(Layout):
    """Rows as Layout draws them, with its own track order and one n-well per left edge."""

    def track_order(self, net):
        # the units' gate lowest with vdd over it, then the quiet nets, the other analog nets,
        # vss and the code lines
        if net in QUIET:
            return (2, QUIET.index(net), net)
        ranks = {"mirror": 0, "vdd": 1, "vss": 4}
        return (ranks.get(net, 3 if net in ANALOG else 5), 0, net)

    def wells_and_write(self, path):
        # one n-well for each left edge, so no well reaches over the string
        runs = {}
        for row in self.wells:
            runs.setdefault(getattr(row, "left", 0.2), []).append(row)
        for rows in runs.values():
            left = min(getattr(row, "left", 0.2) for row in rows)
            bottom = min(row.base for row in rows) - RAIL_GAP - RAIL_HEIGHT - 0.3
            top = max(row.top for row in rows) + 0.2
            right = max(row.right for row in rows) + 0.5
            box(self.top, NWELL, left - 0.4, bottom, right, top)
        self.wells = []
        super().wells_and_write(path)


def start_side_row(layout, name, left, rail=""):
    # The rail starts as far left of the devices as it does in a full row.
    row = layout.start_row(name, rail=rail)
    row.left = left - (ROW_LEFT - 0.2)
    return row


def build():
    single = {group: ("res_high_po", *RESISTORS[group][:2], None) for group in ("string", "core_resistor")}
    check_schematic(SCHEMATICS, INSTANCES, MOS | single | CAPACITORS, RESISTORS)
    layout = SideLayout("booquad_tune_dac", MOS, RESISTORS)

    # check the array against the unit counts
    rows = unit_rows()
    units = drawn_units(rows[1:-1])
    if units != Counter(UNIT_NETS) or sum(UNIT_NETS.values()) != len(INSTANCES["unit"]):
        sys.exit(f"array: drawn {dict(units)}, schematic {UNIT_NETS}")

    # check the core's unit rows and the kick's row against the schematic
    tables = {"core": (CORE_UNITS, [rows[0], rows[-1]]), "kick": (KICK_UNITS, [kick_row()])}
    for name, (table, drawn) in tables.items():
        for gate, nets in table.items():
            units = drawn_units(drawn, gate)
            if units != Counter(nets):
                sys.exit(f"{name} units on {gate}: drawn {dict(units)}, schematic {nets}")
    counts = [sum(nets.values()) for table, _ in tables.values() for nets in table.values()]
    if sum(counts) != len(INSTANCES["core_unit"]):
        sys.exit("core and kick units: the tables and the group differ")

    # place the string, the replica's foot and the core's resistor, each between dummies
    # The string row's channel waits until the rows beside it are done.
    string_row = layout.start_row("resistors")
    strips = len(INSTANCES["string"])
    x = layout.place_res(string_row, ROW_LEFT, "string", strips + 2, STRING_TAPS,
                         dummies=[(0, "vss", -1), (strips + 1, "vss", 1)])
    strips = RESISTORS["replica_foot"][2]
    x = layout.place_res(string_row, x + 1.0, "replica_foot", strips + 2,
                         [("replicafoot", "vss", list(range(1, strips + 1)))],
                         dummies=[(0, "vss", -1), (strips + 1, "vss", 1)])
    strips = len(INSTANCES["core_resistor"])
    left = layout.place_res(string_row, x + 1.0, "core_resistor", strips + 2,
                            [("coresource", "vss", list(range(1, strips + 1)))],
                            dummies=[(0, "vss", -1), (strips + 1, "vss", 1)]) + SIDE_GAP
    layout.ceiling = 0.0

    # place the filter capacitor and the nbias stacks
    row = start_side_row(layout, "filter and stacks", left, rail="vss")
    x = place_filter(layout, row, left) + 1.0
    x = layout.place_mos(row, x, "return", ["replica", "return1", "return2", "vss"], ["nbias"] * 3)
    x = layout.place_mos(row, x, "feed", ["mirrorfeed", "mirrorfeed1", "mirrorfeed2", "mirrorfeed3",
                                          "mirrorfeed4", "vss"], ["nbias"] * 5)
    layout.place_mos(row, x, "replica_sink", ["replica", "replicafoot"], ["ntail"])
    layout.finish_row(row)

    # place the core's diode amid its copies, then the cascode
    row = start_side_row(layout, "core", left, rail="vss")
    x = left
    for strips, gates in core_row():
        x = layout.place_mos(row, x, "core", strips, gates)
    layout.place_mos(row, x, "cascode", ["coredrain", "mirror"], ["vcm"])
    layout.finish_row(row)

    # place the threshold fingers, the replica and the NMOS switches and gates
    row = start_side_row(layout, "nmos", left, rail="vss")
    x = layout.place_mos(row, left, "switch_n", ["vtune", "vss", "core"], ["enableb", "enableb"])
    x = layout.place_mos(row, x, "threshold",
                         ["threshold", "threshold", "replica", "threshold", "replica", "threshold",
                          "replica", "replica"],
                         ["threshold"] * 6 + ["replica"])
    x = layout.place_mos(row, x, "replica", ["replica", "replica", "replicadrain", "replicadrain"],
                         ["replica", "vcm", "replicadrain"])
    x = layout.place_mos(row, x, "switch_n", ["corefeed", "mirrorfeed"], ["enable"])
    for first, second in zip(INVERTED[::2], INVERTED[1::2]):
        x = layout.place_mos(row, x, "switch_n", [f"{first}b", "vss", f"{second}b"],
                             [first.replace("code", "tune_code"), second.replace("code", "tune_code")])
    x = layout.place_mos(row, x, "gate_n", ["select0b", "select0bmid", "vss", "select1bmid", "select1b"],
                         ["code6b", "code5b", "tune_code5", "code6b"])
    layout.place_mos(row, x, "gate_n", ["select2b", "select2bmid", "vss", "select3bmid", "select3b"],
                     ["tune_code6", "code5b", "tune_code5", "tune_code6"])
    layout.finish_row(row)

    # place the steering switches, the tap switches and the PMOS gates
    # Each bit's steer and dump switches share its group's strip.
    row = start_side_row(layout, "pmos", left, rail="vdd")
    strips, gates = ["bus"], []
    for bit in range(5):
        ends = ("bus", "threshold") if bit % 2 == 0 else ("threshold", "bus")
        strips += [f"group{bit}", ends[1]]
        pair = [f"code{bit}b", f"tune_code{bit}"]
        gates += pair if bit % 2 == 0 else pair[::-1]
    x = layout.place_mos(row, left, "select", ["vtune", "bus", "tap4"], ["select3b", "select2b"])
    x = layout.place_mos(row, x, "select", ["tap2", "bus", "tap1"], ["select1b", "select0b"])
    x = layout.place_mos(row, x, "switch_p", strips, gates)
    x = layout.place_mos(row, x, "switch_p", ["mirror", "vdd", "corefeed"], ["enable", "enable"])
    x = layout.place_mos(row, x, "select", ["replicadrain", "vdd"], ["enableb"])
    for first, second in zip(INVERTED[::2], INVERTED[1::2]):
        x = layout.place_mos(row, x, "gate_p", [f"{first}b", "vdd", f"{second}b"],
                             [first.replace("code", "tune_code"), second.replace("code", "tune_code")])
    layout.place_mos(row, x, "gate_p",
                     ["vdd", "select0b", "vdd", "select1b", "vdd", "select2b", "vdd", "select3b", "vdd"],
                     ["code6b", "code5b", "code6b", "tune_code5", "tune_code6", "code5b", "tune_code6",
                      "tune_code5"])
    layout.finish_row(row)

    # place the kick's switch, limit, inverter NMOS and reference
    # The switch's drain on the units' gate stands leftmost, nearest that net's trunk.
    row = start_side_row(layout, "kick", left, rail="vss")
    x = layout.place_mos(row, left, "switch_n", ["mirror", "kicklimit"], ["kickb"])
    x = layout.place_mos(row, x, "kick_limit", ["kicklimit", "vss"], ["nbias"])
    x = layout.place_mos(row, x, "switch_n", ["vss", "kickb"], ["kick"])
    layout.place_mos(row, x, "kick_reference", ["kick", "vss", "kickref"], ["kickref", "kickref"])
    layout.finish_row(row)

    # run the string's channel above the side rows
    string_row.top = max(string_row.top, layout.ceiling - CHANNEL_MARGIN)
    layout.finish_row(string_row)

    # place the kick's units in the array's last columns, then its PMOS switch and inverter half
    # It stands below the start's row, over the kick's NMOS row, so the kick's trunks stay short.
    columns = len(pair_row(UPPER_PAIRS[0])[0][1])
    whole = mos_cell(layout.kit, MOS["unit"], columns)
    pitch = whole.strips[1][0] - whole.strips[0][0]
    row = layout.start_row("kick units", rail="vdd")
    x = ROW_LEFT + (columns - sum(len(gates) for _, gates in kick_row())) * pitch
    for strips, gates in kick_row():
        x = layout.place_mos(row, x, "core_unit", strips, gates)
    x = layout.place_mos(row, x, "switch_p", ["vdd", "kick"], ["enable"])
    layout.place_mos(row, x, "gate_p", ["vdd", "kickb"], ["kick"])
    layout.finish_row(row)

    # place the unit array between the core's unit rows, one row of pairs at a time
    # The pair rows start one diffusion gap to the right, so every column of fingers lines up
    # with the other rows' after their break. The core's rows stand one each side of the array,
    # so its loop units and reference diodes share the array's centroid.
    lone = mos_cell(layout.kit, MOS["unit"], len(middle_row()[0][1]))
    shift = lone.bbox[2] - lone.bbox[0] + CELL_GAP - len(middle_row()[0][1]) * pitch
    for index, cells in enumerate(rows):
        group = "core_unit" if index in (0, len(rows) - 1) else "unit"
        row = layout.start_row(f"units {index}", rail="vdd")
        x = ROW_LEFT if len(cells) > 1 else ROW_LEFT + shift
        for strips, gates in cells:
            x = layout.place_mos(row, x, group, strips, gates)
        layout.finish_row(row)

    finish_isolated(layout, "booquad_tune_dac", PORTS, ISOLATED)


if __name__ == "__main__":
    build()
