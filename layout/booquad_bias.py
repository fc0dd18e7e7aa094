# booquad bias generator layout

import sys

from drawing import ROW_LEFT, Layout, check_schematic

# device sizes
# MOS groups: model, w and l of each schematic instance, drawn finger width.
MOS = {
    "half_unit": ("nfet_01v8_lvt", 3.2, 2, 3.2),
    "cascode": ("nfet_01v8", 4, 0.5, 4),
    "mirror": ("pfet_01v8_lvt", 20, 2, 5),
    "pbias_unit": ("pfet_01v8_lvt", 10, 1, 10),
    "pcas_unit": ("pfet_01v8_lvt", 10, 0.5, 10),
}

# Resistor groups: strip width, strip l, strips per schematic device.
RESISTORS = {
    "reference": (1.41, 20.51, 10),
    "pcas_drop": (1.41, 20.51, 8),
    "pbias_degen": (1.41, 15.07, 4),
    "ncas_degen": (1.41, 23.31, 8),
}

# schematic instances of each group
INSTANCES = {
    "half_unit": ["xmref1", "xmref2", "xmpcasn1", "xmpcasn2", "xmpbiasn1", "xmpbiasn2",
                  "xmncasmn1", "xmncasmn2"],
    "cascode": ["xmrefc", "xmpcasnc", "xmpbiasnc", "xmncasmnc", "xmncasd"],
    "mirror": ["xmncasmd", "xmncasp"],
    "pbias_unit": ["xmpbias"],
    "pcas_unit": ["xmpcasd", "xmpbiasc"],
    "reference": ["xrref"],
    "pcas_drop": ["xrpcas"],
    "pbias_degen": ["xrpbias"],
    "ncas_degen": ["xrncas"],
}
SCHEMATICS = ["circuits/booquad_bias.spice"]

# arrangement
PORTS = ["vdd", "vss", "iref", "pbias", "pcas", "ncas", "nbias"]

# Copies of the reference, in the same column order in the half-unit and cascode rows.
# The reference and the pbias copy take the middle.
COPIES = [("pcasn", "pcas", "iref"), ("nref", "nbias", "iref"), ("pbiasn", "pbias", "iref"),
          ("ncasmid", "ncasgate", "iref")]


def half_unit_strips():
    # Each drain strip serves two half units, with a grounded dummy finger at both row ends.
    strips = ["vss", "vss"]
    for source, _, _ in COPIES:
        strips += [source, "vss"]
    strips.append("vss")
    gates = ["vss"] + ["nbias"] * (2 * len(COPIES)) + ["vss"]
    return strips, gates


def mirror_strips():
    # Diode (d) and output (o) interleave as d o o d about shared sources, dummies at the ends.
    nets = {"d": "ncasgate", "o": "ncas"}
    strips = ["vdd", "vdd"]
    for side in "dood":
        strips += [nets[side], "vdd"]
    strips.append("vdd")
    gates = ["vdd"] + ["ncasgate"] * 8 + ["vdd"]
    return strips, gates


def build():
    check_schematic(SCHEMATICS, INSTANCES, MOS, RESISTORS)
    layout = Layout("booquad_bias", MOS, RESISTORS)

    # check the drawn units against the row patterns
    if layout.fingers("half_unit") * len(INSTANCES["half_unit"]) != 2 * len(COPIES):
        sys.exit("half units: row pattern and schematic differ")
    if 2 * layout.fingers("mirror") != mirror_strips()[1].count("ncasgate"):
        sys.exit("mirror: row pattern and schematic differ")
    if RESISTORS["reference"][:2] != RESISTORS["pcas_drop"][:2]:
        sys.exit("reference and pcas strings no longer share one strip")

    # place the reference and pcas strings in one array of equal strips
    row = layout.start_row("reference resistors")
    reference = RESISTORS["reference"][2]
    pcas_drop = RESISTORS["pcas_drop"][2]
    count = reference + pcas_drop + 2
    layout.place_res(row, ROW_LEFT, "reference", count,
                     [("iref", "nbias", list(range(1, reference + 1))),
                      ("vdd", "pcastop", list(range(reference + 1, count - 1)))],
                     dummies=[(0, "vss", -1), (count - 1, "vss", 1)])
    layout.finish_row(row)

    # place the degeneration strings
    row = layout.start_row("degeneration resistors")
    strips = RESISTORS["ncas_degen"][2]
    x = layout.place_res(row, ROW_LEFT, "ncas_degen", strips + 1,
                         [("ncasbot", "vss", list(range(1, strips + 1)))], dummies=[(0, "vss", -1)])
    strips = RESISTORS["pbias_degen"][2]
    layout.place_res(row, x, "pbias_degen", strips + 1,
                     [("vdd", "pbiastop", list(range(strips)))], dummies=[(strips, "vss", 1)])
    layout.finish_row(row)

    # place the nbias half units of all four copies in one row
    row = layout.start_row("half units", rail="vss")
    layout.place_mos(row, ROW_LEFT, "half_unit", *half_unit_strips())
    layout.finish_row(row)

    # place the cascodes and the ncas replica between dummies
    row = layout.start_row("cascodes", rail="vss")
    x = layout.place_mos(row, ROW_LEFT, "cascode", ["vss", "vss"], ["vss"])
    for source, drain, gate in COPIES:
        x = layout.place_mos(row, x, "cascode", [source, drain], [gate])
    x = layout.place_mos(row, x, "cascode", ["ncasbot", "ncas"], ["ncas"])
    x = layout.place_mos(row, x, "cascode", ["vss", "vss"], ["vss"])
    layout.finish_row(row)

    # place the ncas mirror, the pcas diode and the pbias unit
    row = layout.start_row("pmos", rail="vdd")
    x = layout.place_mos(row, ROW_LEFT, "mirror", *mirror_strips())
    x = layout.place_mos(row, x + 1.0, "pcas_unit", *layout.fingered("pcas_unit", "pcastop", "pcas", "pcas"))
    x = layout.place_mos(row, x + 1.0, "pbias_unit", ["pbiastop", "pbiasd"], ["pbias"])
    x = layout.place_mos(row, x + 1.0, "pcas_unit",
                         *layout.fingered("pcas_unit", "pbiasd", "pbias", "pcas"))
    layout.finish_row(row)

    layout.finish("booquad_bias", PORTS)


if __name__ == "__main__":
    build()
