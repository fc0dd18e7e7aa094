# booquad followers layout

import sys

from drawing import (CELL_GAP, PIN_ASIDE, ROW_LEFT, Layout, alternate, check_schematic,
                     place_pocket, start_pocket_row, strip_pin_aside)

# device sizes
# MOS groups: model, w and l of each schematic instance, drawn finger width.
# The follower's 8 um fingers fall in the same model bin (w 7 um and up) as its one 48 um device.
MOS = {
    "follower": ("nfet_01v8_lvt", 48, 0.5, 8),
    "sink": ("nfet_01v8_lvt", 3.2, 2, 3.2),
    "switch": ("nfet_01v8", 10, 0.15, 10),
}

# Resistor groups: strip width, strip l, strips per schematic device.
RESISTORS = {
    "sink_resistor": (0.69, 28.61, 1),
}

SINK_UNITS = 11

# schematic instances of each group
INSTANCES = {
    "follower": ["xfollower"],
    "sink": [f"xsink{unit}" for unit in range(1, SINK_UNITS + 1)],
    "switch": ["xswitch"],
    "sink_resistor": [f"xrsink{unit}" for unit in range(1, SINK_UNITS + 1)],
}
SCHEMATICS = ["circuits/booquad_buffer.spice"]

# arrangement
PORTS = ["vdd", "vss", "lp_p", "lp_n", "bp_p", "bp_n", "outp", "outn", "bpp", "bpn", "ntail",
         "observe"]

# Followers from left to right: input, output and foot switch gate of each.
# The n side mirrors the p side about the middle of the cell.
FOLLOWERS = [("bp_p", "bpp", "observe"), ("lp_p", "outp", "vdd"),
             ("lp_n", "outn", "vdd"), ("bp_n", "bpn", "observe")]


def mirrored(index):
    return index >= len(FOLLOWERS) // 2


def sink_unit(output, index):
    # Each sink sits between grounded dummies, with its foot switch on the outer side.
    sinkfoot = f"sinkfoot_{output}"
    strips = alternate(sinkfoot, output, SINK_UNITS)
    parts = [("switch", [None, "vss"], [FOLLOWERS[index][2]]),
             ("sink", ["vss", "vss"], ["vss"]),
             ("sink", strips, ["ntail"] * SINK_UNITS),
             ("sink", ["vss", "vss"], ["vss"])]
    if mirrored(index):
        parts = [(group, strips[::-1], gates) for group, strips, gates in reversed(parts)]
    return parts


def build():
    singles = {group: ("res_high_po", *RESISTORS[group][:2], None) for group in RESISTORS}
    check_schematic(SCHEMATICS, INSTANCES, MOS | singles, RESISTORS)
    layout = Layout("booquad_followers", MOS, RESISTORS)
    if layout.fingers("sink") != 1 or layout.fingers("switch") != 1:
        sys.exit("sink and switch are drawn as one finger per schematic device")

    # place each sink's eleven foot strips, with grounded dummies at both row ends
    row = layout.start_row("sink resistors")
    x = layout.place_grounded_res(row, ROW_LEFT, "sink_resistor", [], "vss")
    for _, output, _ in FOLLOWERS:
        x = layout.place_res_strips(row, x, "sink_resistor", [f"sinkfoot_{output}"] * SINK_UNITS,
                                    f"foot_{output}")
    layout.place_grounded_res(row, x, "sink_resistor", [], "vss")
    layout.finish_row(row)

    # place the sinks and foot switches, one row for each pair
    for name, pair in (("output sinks", (1, 2)), ("observation sinks", (0, 3))):
        row = layout.start_row(name, rail="vss")
        x = ROW_LEFT
        for index in pair:
            output = FOLLOWERS[index][1]
            for group, strips, gates in sink_unit(output, index):
                if group != "switch":
                    x = layout.place_mos(row, x, group, strips, gates)
                    continue

                # take the foot out on the switch's outer side
                side = 1 if mirrored(index) else -1
                start = x + (PIN_ASIDE if side < 0 else 0)
                x = layout.place_mos(row, start, group, strips, gates) + (PIN_ASIDE if side > 0 else 0)
                strip_pin_aside(layout, row, start, group, len(gates), strips.index(None),
                                f"foot_{output}", side)
            x += CELL_GAP
        layout.finish_row(row)

    # place each follower in its own pocket, its body on its output
    fingers = layout.fingers("follower")
    row = start_pocket_row(layout, "followers", "follower", fingers)
    x = ROW_LEFT
    for source, output, _ in FOLLOWERS:
        x = place_pocket(layout, row, x, "follower", *layout.fingered("follower", "vdd", output, source),
                         body=output, ring="vdd")
    layout.finish_row(row)

    layout.finish("booquad_followers", PORTS)


if __name__ == "__main__":
    build()
