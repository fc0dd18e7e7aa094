# booquad bias generator layout

import sys

from drawing import ROW_LEFT, Layout, check_schematic

# device sizes
# MOS groups: model, w and l of each schematic instance, drawn finger width.
# The pbias and pcas units and their halves are single fingers of their own width, because an
# extracted finger of another width falls in another model bin than the schematic's device.
MOS = {
    "half_unit": ("nfet_01v8_lvt", 3.2, 2, 3.2),
    "cascode": ("nfet_01v8", 4, 0.5, 4),
    "pair_replica": ("nfet_01v8_lvt", 4, 1, 4),
    "mirror": ("pfet_01v8_lvt", 20, 2, 5),
    "pbias_unit": ("pfet_01v8_lvt", 10, 1, 10),
    "pcas_unit": ("pfet_01v8_lvt", 10, 0.5, 10),
    "pbias_half": ("pfet_01v8_lvt", 5, 1, 5),
    "pcas_half": ("pfet_01v8_lvt", 5, 0.5, 5),
    "source_replica": ("pfet_01v8_lvt", 3, 1, 3),
    "switch_n": ("nfet_01v8", 1, 0.5, 1),
    "switch_p": ("pfet_01v8", 1, 0.5, 1),
}

# Resistor groups: strip width, strip l, strips per schematic device.
RESISTORS = {
    "reference": (1.41, 20.51, 10),
    "pbias_degen": (1.41, 15.07, 4),
    "ncas_degen": (1.41, 23.31, 8),
    "ntail_source": (1.41, 15.83, 8),
    "tail_degen": (0.69, 28.61, 1),
}

# schematic instances of each group
INSTANCES = {
    "half_unit": ["xmref1", "xmref2", "xmpcasn1", "xmpcasn2", "xmpbiasn1", "xmpbiasn2",
                  "xmncasmn1", "xmncasmn2", "xmnt"],
    "cascode": ["xmrefc", "xmpcasnc", "xmpbiasnc", "xmncasmnc", "xmncasd"],
    "pair_replica": ["xmntc"],
    "mirror": ["xmncasmd", "xmncasp"],
    "pbias_unit": ["xmpbias"],
    "pcas_unit": ["xmpcasd", "xmpbiasc"],
    "pbias_half": ["xmntsrc"],
    "pcas_half": ["xmntsrcc"],
    "source_replica": ["xmpcasr"],
    "switch_n": ["xenbn", "xoffnbias", "xoffntail"],
    "switch_p": ["xenbp", "xoffpbias", "xoffpcas", "xoffncas"],
    "reference": ["xrref"],
    "pbias_degen": ["xrpbias", "xrpcas"],
    "ncas_degen": ["xrncas"],
    "ntail_source": ["xrntsrc"],
    "tail_degen": ["xrnt"],
}
SCHEMATICS = ["circuits/booquad_bias.spice"]

# arrangement
PORTS = ["vdd", "vss", "iref", "vcm", "enable", "pbias", "pcas", "ncas", "nbias", "ntail"]

# Copies of the reference, in the same column order in the half-unit and cascode rows.
# The reference and the pbias copy take the middle.
COPIES = [("pcasn", "pcas", "iref"), ("nref", "nbias", "iref"), ("pbiasn", "pbias", "iref"),
          ("ncasmid", "ncasgate", "iref")]

# The ntail half unit has its source on its resistor, so it takes its own diffusion in the
# half-unit row. Its dummies have gate, source and drain on one net, which LVS drops.
NTAIL_UNIT = (["ntbot", "ntbot", "ntref", "ntref"], ["ntbot", "ntail", "ntref"])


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


def interleaved(first, second, count):
    # Two strings of count strips each as ABBA blocks, after one dummy strip.
    if count % 2:
        sys.exit(f"{count} strips do not make whole ABBA blocks")
    orders = ([], [])
    for block in range(count // 2):
        base = 1 + 4 * block
        orders[0].extend([base, base + 3])
        orders[1].extend([base + 1, base + 2])
    return [(*first, orders[0]), (*second, orders[1])]


def build():
    # One-strip resistors keep their bare schematic names, so they are checked like MOS instances.
    single = {group: ("res_high_po", width, length, width)
              for group, (width, length, count) in RESISTORS.items() if count == 1}
    check_schematic(SCHEMATICS, INSTANCES, MOS | single, RESISTORS)
    layout = Layout("booquad_bias", MOS, RESISTORS)

    # check the drawn units against the row patterns
    units = half_unit_strips()[1].count("nbias") + NTAIL_UNIT[1].count("ntail")
    if layout.fingers("half_unit") * len(INSTANCES["half_unit"]) != units:
        sys.exit("half units: row pattern and schematic differ")
    if 2 * layout.fingers("mirror") != mirror_strips()[1].count("ncasgate"):
        sys.exit("mirror: row pattern and schematic differ")

    # place the long strings and the tail resistor
    row = layout.start_row("long resistors")
    strips = RESISTORS["reference"][2]
    x = layout.place_res(row, ROW_LEFT, "reference", strips + 2,
                         [("iref", "nbias", list(range(1, strips + 1)))],
                         dummies=[(0, "vss", -1), (strips + 1, "vss", 1)])
    strips = RESISTORS["ncas_degen"][2]
    x = layout.place_res(row, x + 1.0, "ncas_degen", strips + 2,
                         [("ncasbot", "vss", list(range(1, strips + 1)))],
                         dummies=[(0, "vss", -1), (strips + 1, "vss", 1)])
    layout.place_grounded_res(row, x + 1.0, "tail_degen", ["ntbot"], "vss")
    layout.finish_row(row)

    # interleave the pbias and pcas drops, then place the ntail source string
    row = layout.start_row("short resistors")
    strips = RESISTORS["pbias_degen"][2]
    x = layout.place_res(row, ROW_LEFT, "pbias_degen", 2 * strips + 2,
                         interleaved(("vdd", "pcastop"), ("vdd", "pbiastop"), strips),
                         dummies=[(0, "vss", -1), (2 * strips + 1, "vss", 1)])
    strips = RESISTORS["ntail_source"][2]
    layout.place_res(row, x + 1.0, "ntail_source", strips + 2,
                     [("vdd", "ntsrctop", list(range(1, strips + 1)))],
                     dummies=[(0, "vss", -1), (strips + 1, "vss", 1)])
    layout.finish_row(row)

    # place the nbias half units of all four copies and the ntail half unit in one row
    row = layout.start_row("half units", rail="vss")
    x = layout.place_mos(row, ROW_LEFT, "half_unit", *half_unit_strips())
    layout.place_mos(row, x, "half_unit", *NTAIL_UNIT)
    layout.finish_row(row)

    # place the cascodes and the ncas replica between dummies, then the pair replica
    row = layout.start_row("cascodes", rail="vss")
    x = layout.place_mos(row, ROW_LEFT, "cascode", ["vss", "vss"], ["vss"])
    for source, drain, gate in COPIES:
        x = layout.place_mos(row, x, "cascode", [source, drain], [gate])
    x = layout.place_mos(row, x, "cascode", ["ncasbot", "ncas"], ["ncas"])
    x = layout.place_mos(row, x, "cascode", ["vss", "vss"], ["vss"])
    x = layout.place_mos(row, x + 1.0, "pair_replica",
                         *layout.fingered("pair_replica", "ntref", "ntail", "vcm"))

    # place the enable inverter's NMOS and the pull-downs
    # Each switch is a single finger of its own, its drain on the left.
    x += 1.0
    for drain, gate in (("enb", "enable"), ("nbias", "enb"), ("ntail", "enb")):
        x = layout.place_mos(row, x, "switch_n", [drain, "vss"], [gate])
    layout.finish_row(row)

    # place the ncas mirror, the pcas generator and the pbias units with their halves
    # Each half unit sits beside the unit that it copies.
    row = layout.start_row("pmos", rail="vdd")
    x = layout.place_mos(row, ROW_LEFT, "mirror", *mirror_strips())
    for group, source, drain, gate in (("pcas_unit", "pcasfold", "pcas", "pcas"),
                                       ("source_replica", "pcastop", "pcasfold", "pcas"),
                                       ("pbias_unit", "pbiastop", "pbiasd", "pbias"),
                                       ("pbias_half", "ntsrctop", "ntsrcd", "pbias"),
                                       ("pcas_half", "ntsrcd", "ntail", "pcas"),
                                       ("pcas_unit", "pbiasd", "pbias", "pcas")):
        x = layout.place_mos(row, x + 1.0, group, *layout.fingered(group, source, drain, gate))

    # place the enable inverter's PMOS and the pull-ups
    x += 1.0
    for drain in ("enb", "pbias", "pcas", "ncasgate"):
        x = layout.place_mos(row, x, "switch_p", [drain, "vdd"], ["enable"])
    layout.finish_row(row)

    layout.finish("booquad_bias", PORTS)


if __name__ == "__main__":
    build()
