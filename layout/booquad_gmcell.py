# booquad gm cell layout

import re
import subprocess
import sys
from dataclasses import dataclass, field
from datetime import datetime
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
CELLS = BUILD / "cells"
MAGICRC = "/opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc"

# device sizes
# MOS groups: model, w and l of each schematic instance, drawn finger width.
MOS = {
    "pair": ("nfet_01v8_lvt", 40, 1, 5),
    "tail": ("nfet_01v8_lvt", 3.2, 2, 3.2),
}

# Resistor groups: strip width, strip l, strips per schematic device.
RESISTORS = {
}

# schematic instances of each group
INSTANCES = {
    "pair": ["xinp", "xinn"],
    "tail": [f"xtail{side}{unit}" for side in "pn" for unit in range(1, 11)]
    + ["xreptail1", "xreptail2", "xtailpa", "xtailpb", "xtailna", "xtailnb",
       "xcascodetail1", "xcascodetail2"],
}

# GDS layers
NWELL = (64, 20)
TAP = (65, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
VIA3 = (70, 44)
MET4 = (71, 20)
NSDM = (93, 44)
PSDM = (94, 20)

# drawing rules
GRID = 0.005
CELL_GAP = 1.2
ROW_LEFT = 1.5
RAIL_GAP = 0.5
RAIL_HEIGHT = 0.41
RAIL_STUB_X = 0.6
STUB_WIDTH = 0.14
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.33
CHANNEL_MARGIN = 0.7
TRUNK_PITCH = 0.8
TRUNK_WIDTH = 0.33


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def centred(cell, layer, x, y, width, height):
    box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def number(value):
    return f"{value:g}".replace(".", "p")


# kit device cells
def run_magic(name, script):
    CELLS.mkdir(parents=True, exist_ok=True)
    gds = CELLS / f"{name}.gds"
    if gds.exists():
        return gds
    tcl = CELLS / f"{name}.tcl"
    tcl.write_text(script)
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, tcl.name],
        cwd=CELLS, capture_output=True, text=True, timeout=300,
    )
    if result.returncode != 0 or not gds.exists():
        sys.exit(f"magic failed on {tcl}:\n{result.stdout}\n{result.stderr}")
    return gds


def generator_script(name, proc, settings):
    lines = [f"load {name}", f"set p [sky130::{proc}_defaults]"]
    lines += [f"dict set p {key} {value}" for key, value in settings.items()]
    lines += [f"sky130::{proc}_draw $p", f"save {name}", f"gds write {name}.gds", "quit -noprompt", ""]
    return "\n".join(lines)


@dataclass
class Kit:
    library: gdstk.Library
    cells: dict = field(default_factory=dict)

    def load(self, name, script):
        if name not in self.cells:
            print(f"  device cell {name}", flush=True)
            gds = run_magic(name, script)
            source = gdstk.read_gds(str(gds))
            cell = next(c for c in source.cells if c.name == name)
            self.library.add(cell)
            self.cells[name] = cell
        return self.cells[name]


def rectangles(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((snap(x0), snap(y0), snap(x1), snap(y1)))
    return sorted(found)


@dataclass
class MosCell:
    cell: gdstk.Cell
    strips: list
    pads: list
    diff: tuple
    bbox: tuple
    nwell: bool


def mos_cell(kit, group, nf):
    model, _, length, finger = MOS[group]
    name = f"{model}_w{number(finger)}_l{number(length)}_nf{nf}"
    settings = {"w": finger, "l": length, "nf": nf, "guard": 0, "topc": 1, "botc": 0}
    cell = kit.load(name, generator_script(name, f"sky130_fd_pr__{model}", settings))
    diffs = rectangles(cell, (65, 20))
    diff = (min(d[0] for d in diffs), min(d[1] for d in diffs),
            max(d[2] for d in diffs), max(d[3] for d in diffs))
    metal = rectangles(cell, MET1)
    strips = sorted((m for m in metal if m[1] <= diff[1] + 0.01), key=lambda m: m[0])
    pads = sorted((m for m in metal if m[1] > diff[3]), key=lambda m: m[0])
    if len(strips) != nf + 1 or len(pads) != nf:
        sys.exit(f"{name}: found {len(strips)} strips and {len(pads)} gate pads")
    (x0, y0), (x1, y1) = cell.bounding_box()
    return MosCell(cell, strips, pads, diff, (x0, y0, x1, y1), model.startswith("pfet"))


# placement and wiring
@dataclass
class Pin:
    net: str
    x: float
    y: float


@dataclass
class Row:
    name: str
    rail: str = ""
    base: float = 0.0
    top: float = 0.0
    right: float = 0.0
    pins: list = field(default_factory=list)


class Layout:
    def __init__(self):
        self.library = gdstk.Library("booquad_gmcell")
        self.top = self.library.new_cell("booquad_gmcell")
        self.kit = Kit(self.library)
        self.rows = []
        self.wells = []

    def via1(self, x, y):
        centred(self.top, MET1, x, y, 0.32, 0.32)
        centred(self.top, VIA1, x, y, 0.15, 0.15)
        centred(self.top, MET2, x, y, 0.26, 0.32)

    def place_mos(self, row, x, group, strips, gates):
        mos = mos_cell(self.kit, group, len(gates))
        if len(strips) != len(mos.strips):
            sys.exit(f"{group}: {len(strips)} strip nets for {len(mos.strips)} strips")
        dx = x - mos.bbox[0]
        dy = row.base - mos.diff[1]
        self.top.add(gdstk.Reference(mos.cell, (dx, dy)))

        # source and drain strips
        for net, (x0, y0, x1, y1) in zip(strips, mos.strips):
            cx = (x0 + x1) / 2 + dx
            if net is None:
                continue
            if net == row.rail:
                box(self.top, MET1, x0 + dx, y0 + dy + 0.1, x1 + dx, row.base - RAIL_GAP - 0.1)
            else:
                cy = (y0 + y1) / 2 + dy
                self.via1(cx, cy)
                row.pins.append(Pin(net, cx, cy))

        # gates joined run by run
        start = 0
        while start < len(gates):
            end = start
            while end + 1 < len(gates) and gates[end + 1] == gates[start]:
                end += 1
            first, last = mos.pads[start], mos.pads[end]
            box(self.top, MET1, first[0] + dx, first[1] + dy, last[2] + dx, last[3] + dy)
            middle = mos.pads[(start + end) // 2]
            cx = (middle[0] + middle[2]) / 2 + dx
            cy = middle[1] + dy + 0.16
            self.via1(cx, cy)
            row.pins.append(Pin(gates[start], cx, cy))
            start = end + 1

        if mos.nwell:
            self.wells.append((x, row.base, x + mos.bbox[2] - mos.bbox[0], row.base))
        row.top = max(row.top, mos.bbox[3] + dy)
        row.right = max(row.right, x + mos.bbox[2] - mos.bbox[0])
        return x + mos.bbox[2] - mos.bbox[0]

    def rail(self, row):
        x0, x1 = 0.2, row.right
        y1 = row.base - RAIL_GAP
        y0 = y1 - RAIL_HEIGHT
        implant = PSDM if row.rail == "vss" else NSDM
        box(self.top, TAP, x0, y0, x1, y1)
        box(self.top, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        box(self.top, LI, x0, y0, x1, y1)
        box(self.top, MET1, x0, y0, x1, y1)
        cy = (y0 + y1) / 2
        count = int((x1 - x0 - 0.4) / 0.34)
        for index in range(count):
            centred(self.top, LICON, x0 + 0.285 + index * 0.34, cy, 0.17, 0.17)
        count = int((x1 - x0 - 0.4) / 0.36)
        for index in range(count):
            centred(self.top, MCON, x0 + 0.285 + index * 0.36, cy, 0.17, 0.17)
        self.via1(RAIL_STUB_X, cy)
        row.pins.append(Pin(row.rail, RAIL_STUB_X, cy))
        return y0 - 0.125

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(str(path), timestamp=datetime(2000, 1, 1))


# arrangement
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


def build():
    layout = Layout()

    print("row of tail units", flush=True)
    row = Row("tails", rail="vss", base=2.0)
    strips, gates = tail_row_strips()
    layout.place_mos(row, ROW_LEFT, "tail", strips, gates)
    layout.rail(row)
    layout.rows.append(row)

    out = BUILD / "booquad_gmcell.gds"
    layout.write(out)
    print(f"wrote {out.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    build()
