# booquad gm cell layout

import sys

from drawing import BUILD, ROOT, ROW_LEFT, Layout, check_schematic

# device sizes
# MOS groups: model, w and l of each schematic instance, drawn finger width.
MOS = {
    "pair": ("nfet_01v8_lvt", 40, 1, 5),
    "pair_replica": ("nfet_01v8_lvt", 5, 1, 5),
    "tail": ("nfet_01v8_lvt", 3.2, 2, 3.2),
    "tail_quarter": ("nfet_01v8_lvt", 3.3, 2, 3.3),
    "sink": ("nfet_01v8_lvt", 4, 0.5, 4),
    "ncas": ("nfet_01v8", 16, 0.5, 4),
    "gate_diode": ("nfet_01v8_lvt", 1, 0.5, 1),
    "cmfb_pair": ("nfet_01v8_lvt", 10, 1, 5),
    "source": ("pfet_01v8_lvt", 90, 1, 7.5),
    "source_replica": ("pfet_01v8_lvt", 22.5, 1, 7.5),
    "pcas": ("pfet_01v8_lvt", 40, 0.5, 5),
    "pcas_replica": ("pfet_01v8_lvt", 14, 0.5, 3.5),
    "load": ("pfet_01v8_lvt", 10, 0.5, 10),
    "load_cascode": ("pfet_01v8_lvt", 40, 1, 10),
    "cascode_bias": ("pfet_01v8_lvt", 2, 4, 2),
}

# Resistor groups: strip width, strip l, strips per schematic device.
RESISTORS = {
    "degen": (1.41, 5.52, 4),
    "source": (2.85, 6.05, 2),
    "sink": (0.69, 25.42, 2),
    "sense": (0.69, 4.19, 2),
    "cmfb_degen": (0.35, 23.63, 10),
    "gate": (0.69, 22.33, 16),
}

# schematic instances of each group
INSTANCES = {
    "pair": ["xinp", "xinn"],
    "pair_replica": ["xrepinp", "xrepinn"],
    "tail": [f"xtail{side}{unit}" for side in "pn" for unit in range(1, 11)]
    + ["xreptail1", "xreptail2", "xtailpa", "xtailpb", "xtailna", "xtailnb",
       "xcascodetail1", "xcascodetail2"],
    "tail_quarter": ["xrepquarter1", "xrepquarter2"],
    "sink": [f"xsink{side}{unit}" for side in "pn" for unit in range(1, 5)]
    + ["xdiode", "xdiodecascode"],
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
    "source_resistor": ["xrsrcp", "xrsrcn", "xrrep1", "xrrep2", "xrrep3", "xrrep4"],
    "sink_resistor": [f"xrsink{side}{unit}" for side in "pn" for unit in range(1, 5)] + ["xrdiode"],
    "sense_resistor": ["xrsense", "xrmirror"],
    "cmfb_degen": ["xdegenp", "xdegenn"],
    "gate_resistor": ["xrgate"],
}
RESISTOR_GROUP = {"source_resistor": "source", "sink_resistor": "sink", "sense_resistor": "sense",
                  "gate_resistor": "gate"}
SCHEMATICS = ["circuits/booquad_ota.spice", "circuits/booquad_cmfb.spice"]

# arrangement
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "senp", "senn", "vcm",
         "pbias", "pcas", "ncas", "nbias"]


def tail_row_strips():
    # Each drain strip serves two half units; the order puts both sides' centroids on the row's centre.
    order = "pnnpprnnpnp"
    nets = {"p": "srcp", "n": "srcn", "r": "reptail"}
    strips = ["vss", "vss"]
    for side in order:
        strips += [nets[side], "vss"]
    strips.append("vss")
    gates = ["vss"] + ["nbias"] * (2 * len(order)) + ["vss"]
    return strips, gates


PAIR_UNITS = {
    "a": (["srcp", "foldn", "srcp"], ["inp", "inp"]),
    "b": (["srcn", "foldp", "srcn"], ["inn", "inn"]),
    "dummy": (["vss", "vss", "vss"], ["vss", "vss"]),
}
CMFB_UNITS = {
    "sensep": (["srcpa", "sense"], ["senp"]),
    "refp": (["srcpb", "cmfb"], ["vcm"]),
    "sensen": (["srcna", "sense"], ["senn"]),
    "refn": (["srcnb", "cmfb"], ["vcm"]),
    "dummy": (["vss", "vss"], ["vss"]),
}


def build():
    check_schematic(SCHEMATICS, INSTANCES, MOS, RESISTORS, RESISTOR_GROUP)
    layout = Layout("booquad_gmcell", MOS, RESISTORS)

    # place the long resistors
    row = layout.start_row("long resistors")
    strings = []
    for unit in range(4):
        strings += [(f"botp{unit + 1}", "vss", [4 * unit, 4 * unit + 3]),
                    (f"botn{unit + 1}", "vss", [4 * unit + 1, 4 * unit + 2])]
    strings.append(("diodebot", "vss", [16, 17]))
    x = layout.place_res(row, ROW_LEFT, "sink", 18, strings)
    x = layout.place_res(row, x + 1.0, "gate", 16, [("gatebottom", "vss", list(range(16)))])
    p_order = [index for block in range(5) for index in (4 * block, 4 * block + 3)]
    n_order = [index for block in range(5) for index in (4 * block + 1, 4 * block + 2)]
    x = layout.place_res(row, x, "cmfb_degen", 20, [("srcpa", "srcpb", p_order), ("srcna", "srcnb", n_order)])
    layout.finish_row(row)

    # place the short resistors
    row = layout.start_row("short resistors")
    x = layout.place_res(row, ROW_LEFT, "degen", 6,
                         [("srcp", "degenmid", [1, 4]), ("degenmid", "srcn", [2, 3])],
                         dummies=[(0, "vss", -1), (5, "vss", 1)])
    x = layout.place_res(row, x, "source", 12,
                         [("vdd", "topp", [0, 3]), ("vdd", "topn", [1, 2]),
                          ("vdd", "reptop", list(range(4, 12)))])
    x = layout.place_res(row, x, "sense", 4, [("vdd", "sensetop", [0, 3]), ("vdd", "mirrortop", [1, 2])])
    layout.finish_row(row)

    # interleave the tail half units of both sides and the replica
    row = layout.start_row("tails", rail="vss")
    strips, gates = tail_row_strips()
    layout.place_mos(row, ROW_LEFT, "tail", strips, gates)
    layout.finish_row(row)

    # place the input pair and the CMFB pair, common centroid over two rows
    rows = (("pair a", "dummy a b b a dummy", "dummy sensep refp sensen refn dummy"),
            ("pair b", "dummy b a a b dummy", "dummy refn sensen refp sensep dummy"))
    for group, units, column in (("pair", PAIR_UNITS, 1), ("cmfb_pair", CMFB_UNITS, 2)):
        for unit in units:
            count = sum(row[column].split().count(unit) for row in rows)
            if unit != "dummy" and count * len(units[unit][1]) != layout.fingers(group):
                sys.exit(f"{group}: {count} units {unit} drawn for w {MOS[group][1]}")
    for name, pair, cmfb in rows:
        row = layout.start_row(name, rail="vss")
        x = ROW_LEFT
        for unit in pair.split():
            x = layout.place_mos(row, x, "pair", *PAIR_UNITS[unit])
        x += 1.0
        for unit in cmfb.split():
            x = layout.place_mos(row, x, "cmfb_pair", *CMFB_UNITS[unit])
        if name == "pair a":
            x = layout.place_mos(row, x + 2.0, "pair_replica", ["reptail", "repfold", "reptail"],
                                 ["inp", "inn"])
        layout.finish_row(row)

    # place the sinks, NMOS cascodes, CMFB tails and diode, and the stacks
    row = layout.start_row("sinks", rail="vss")
    x = ROW_LEFT
    for side, first, second in (("p", 1, 2), ("n", 1, 2), ("n", 3, 4), ("p", 3, 4)):
        x = layout.place_mos(row, x, "sink", [f"bot{side}{first}", f"sink{side}", f"bot{side}{second}"],
                             ["cmfb", "cmfb"])
    for side in "pn":
        x = layout.place_mos(row, x, "ncas", *layout.fingered("ncas", f"sink{side}", f"out{side}", "ncas"))
    x = layout.place_mos(row, x + 2.0, "sink", ["cmfb", None, "diodebot"], ["gate", "cmfb"])
    x = layout.place_mos(row, x + 1.0, "gate_diode", ["gate", "gatebottom"], ["gate"])
    x = layout.place_mos(row, x + 1.0, "tail", ["srcpa", "vss", "srcpb"], ["nbias", "nbias"])
    x = layout.place_mos(row, x, "tail", ["srcna", "vss", "srcnb"], ["nbias", "nbias"])
    x = layout.place_mos(row, x + 1.0, "tail", ["cascode", None, "vss"], ["nbias", "nbias"])
    x = layout.place_mos(row, x + 1.0, "tail_quarter", ["reptail", None, "vss"], ["nbias", "nbias"])
    layout.finish_row(row)

    # place the PMOS cascodes, sources and CMFB loads
    row = layout.start_row("cascodes", rail="vdd")
    x = layout.place_mos(row, ROW_LEFT, "pcas", *layout.fingered("pcas", "foldp", "outp", "pcas"))
    x = layout.place_mos(row, x + 1.0, "pcas_replica",
                         *layout.fingered("pcas_replica", "repfold", "cmfb", "pcas"))
    x = layout.place_mos(row, x + 1.0, "pcas", *layout.fingered("pcas", "foldn", "outn", "pcas"))
    layout.finish_row(row)

    row = layout.start_row("sources", rail="vdd")
    x = layout.place_mos(row, ROW_LEFT, "source", *layout.fingered("source", "topp", "foldp", "pbias"))
    x = layout.place_mos(row, x + 1.0, "source_replica",
                         *layout.fingered("source_replica", "reptop", "repfold", "pbias"))
    x = layout.place_mos(row, x + 1.0, "source", *layout.fingered("source", "topn", "foldn", "pbias"))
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

    print("trunks and tracks", flush=True)
    width = max(row.right for row in layout.rows) + 1.0
    trunks = layout.trunks(width)
    layout.tracks(trunks, PORTS)
    out = BUILD / "booquad_gmcell.gds"
    layout.wells_and_write(out)
    (x0, y0), (x1, y1) = layout.top.bounding_box()
    print(f"cell {x1 - x0:.2f} x {y1 - y0:.2f} um", flush=True)
    print(f"wrote {out.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    build()
