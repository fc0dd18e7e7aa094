# booquad capacitor arrays layout

import math
import sys
from datetime import datetime

import gdstk

from drawing import (BUILD, MET1, MET2, MET2_LABEL, MET3, MET3_LABEL, MET4, MET4_LABEL, MET5,
                     NSDM, NWELL, PSDM, ROOT, TRACK_PITCH, TRACK_WIDTH, Kit, box,
                     check_schematic, mim_cell, mos_cell, rail_tap_strip, via1_at, via2, via3, via4)

# device sizes
# MOS groups: model, w and l of each schematic instance, drawn finger width. Every switch and
# tie is one finger of the schematic's width, so the extracted devices keep the schematic's bins.
# The MIM groups take the same form with w = l.
MOS = {
    "switch0": ("nfet_01v8", 0.75, 0.15, 0.75),
    "switch1": ("nfet_01v8", 1.5, 0.15, 1.5),
    "switch2": ("nfet_01v8", 3, 0.15, 3),
    "switch3": ("nfet_01v8", 6, 0.15, 6),
    "switch4": ("nfet_01v8", 12, 0.15, 12),
    "tie": ("pfet_01v8_lvt", 0.42, 0.35, 0.42),
    "unit": ("cap_mim_m3_1", 18.29, 18.29, 18.29),
    "float": ("cap_mim_m3_1", 17.25, 17.25, 17.25),
    "fixed": ("cap_mim_m3_1", 15.65, 15.65, 15.65),
}
BITS = 5
SIDES = "pn"

# schematic instances of each group
INSTANCES = {
    **{f"switch{bit}": [f"xswitch{bit}{side}" for side in SIDES] for bit in range(BITS)},
    "tie": [f"xbypass{bit}{side}" for bit in range(BITS) for side in SIDES],
    "unit": [f"xbit{bit}{side}{unit}" for bit in range(BITS) for side in SIDES
             for unit in range(1, 2 ** bit + 1)],
    "float": [f"xfloat{side}{unit}" for side in SIDES for unit in range(1, 9)],
    "fixed": [f"xfixed{side}{half}" for side in SIDES for half in (1, 2)],
}
SCHEMATICS = ["circuits/booquad_capbank.spice"]
PORTS = ["c1p", "c1n", "c2p", "c2n", "vss"] + [f"cap_code{bit}" for bit in range(BITS)]

# arrangement
# The active grid is 12 columns x 14 rows inside a ring of dummies. C2 is C1 turned by
# 180 degrees about the grid's centre, so the layout holds one half cell placed twice.
# Each column is split into a lower and an upper half column of seven cells, and each half
# column holds the top plates of one output only, so that the met5 spine joining them runs
# over its own plates. C1 takes the lower halves of the A columns and the upper halves of
# the others, a checkerboard of half columns with C2.
COLUMNS = 12
ROWS = 14
HALF = ROWS // 2
A_PAIRS = [(0, 11), (2, 9), (4, 7)]
OTHER_PAIRS = [(1, 10), (3, 8), (5, 6)]
SPINE_NETS = {0: "outp", 11: "outn", 2: "outn", 9: "outp", 4: "outp", 7: "outn",
              1: "outn", 10: "outp", 3: "outp", 8: "outn", 5: "outn", 6: "outp"}

# A quad takes the lower cells of one A pair in row r and the upper cells of one other pair
# in row 13 - r, so every group of C1, and so of C2, has its centroid on the grid's centre.
# Quads by row r: A pair, other pair and group. Bit 0 has only two cells: it takes the lower
# cells next to the centre, half a row below it, and the spare dummies take the upper ones.
QUADS = {
    0: [(0, 0, "bit4"), (1, 1, "float"), (2, 2, "bit3")],
    1: [(0, 1, "bit3"), (1, 2, "bit4"), (2, 0, "float")],
    2: [(0, 2, "bit4"), (1, 0, "bit4"), (2, 1, "bit2")],
    3: [(0, 0, "float"), (1, 1, "bit4"), (2, 2, "bit4")],
    4: [(0, 1, "bit4"), (1, 2, "bit3"), (2, 0, "fixed")],
    5: [(0, 2, "bit3"), (1, 0, "float"), (2, 1, "bit2")],
    6: [(0, 1, "bit4"), (1, 2, "bit1"), (2, 0, "bit0/spare")],
}

# wiring offsets from a row's centre, C1 below it; C2 takes the same offsets above
BOTTOM_NETS = (["vss"] + [f"bottom{bit}{side}" for bit in range(BITS) for side in SIDES]
               + ["outp", "outn"])
TRACKS = {net: -(0.9 + 0.6 * index) for index, net in enumerate(BOTTOM_NETS)}
PLATE_GAP = 1.2
GRID_TRACK_WIDTH = 0.3
TRUNK_WIDTH = 0.3
TRUNK_PITCH = 1.0
TRUNK_COLUMN = 4
DEVICE_PITCH = 2.6
GROUP_GAP = 3.0
GATE_VIA_OFFSET = 0.85
BOTTOM_VIA_OFFSET = 0.6
SPINE_WIDTH = 1.6
BUS_WIDTH = 1.6
BUS_PITCH = 3.2

# bus rows of the band under the grid, counted from the grid: C1's lower buses here,
# C1's upper buses in the band over the grid (turned, they are C2's rows 2 and 4 here)
LOWER_BUSES = {"outp": 1, "outn": 3}
UPPER_BUSES = {"outp": 2, "outn": 4}
SIDE_OFFSETS = {"outn": 2.5, "outp": 6.0}


def other(net):
    return "outn" if net == "outp" else "outp"


def role(group, top):
    """Kind, top net and bottom net of a cell of the group under an output's spine."""
    if group.startswith("bit"):
        return ("unit", top, f"bottom{group[3:]}{top[-1]}")
    if group == "float":
        return ("float", top, other(top))
    if group == "fixed":
        return ("fixed", top, "vss")
    return ("dummy", "vss", "vss")


def c1_cells():
    """C1's cells as (column, row, kind, top net, bottom net) in the active grid."""
    cells = []
    for row, quads in QUADS.items():
        for a_pair, other_pair, group in quads:
            lower, upper = (group.split("/") * 2)[:2]
            for column in A_PAIRS[a_pair]:
                cells.append((column, row, *role(lower, SPINE_NETS[column])))
            for column in OTHER_PAIRS[other_pair]:
                cells.append((column, ROWS - 1 - row, *role(upper, SPINE_NETS[column])))
    return cells


def turned(column, row):
    return COLUMNS - 1 - column, ROWS - 1 - row


def check_plan(cells):
    taken = {(column, row) for column, row, *_ in cells}
    turned_cells = {turned(column, row) for column, row, *_ in cells}
    if len(taken) != len(cells) or taken & turned_cells:
        sys.exit("plan: a grid cell is used twice")
    if len(taken | turned_cells) != COLUMNS * ROWS:
        sys.exit("plan: the grid is not filled")
    for column, row, kind, top, _ in cells:
        upper = row >= HALF
        a_column = any(column in pair for pair in A_PAIRS)
        if upper == a_column:
            sys.exit(f"plan: cell {column},{row} is in a half column of C2")
        if kind != "dummy" and top != SPINE_NETS[column]:
            sys.exit(f"plan: cell {column},{row} has its top on {top} under a {SPINE_NETS[column]} spine")

    # count each kind of cell against the schematic
    for kind, top, bottom in {tuple(cell[2:]) for cell in cells if cell[2] != "dummy"}:
        drawn = sum(1 for cell in cells if tuple(cell[2:]) == (kind, top, bottom))
        if kind == "unit":
            prefix = "x" + bottom.replace("bottom", "bit")
            wanted = sum(1 for name in INSTANCES["unit"] if name.startswith(prefix))
        else:
            wanted = sum(1 for name in INSTANCES[kind] if name.startswith(f"x{kind}{top[-1]}"))
        if drawn != wanted:
            sys.exit(f"plan: {drawn} cells {kind} {top} {bottom} drawn for {wanted} in the schematic")
    print(f"plan of {len(cells)} C1 cells agrees with the schematic", flush=True)


class Half:
    """C1 with its wiring, switches and half of the dummies, drawn in the top cell's frame."""

    def __init__(self, library, kit):
        self.cell = library.new_cell("booquad_arrays_half")
        self.kit = kit
        self.mims = {kind: mim_cell(kit, MOS[kind][1]) for kind in ("unit", "float", "fixed")}
        plate = self.mims["unit"].plate
        self.pitch_x = plate[2] - plate[0] + PLATE_GAP
        self.pitch_y = plate[3] - plate[1] + PLATE_GAP
        self.half_width = (plate[2] - plate[0]) / 2
        self.half_height = (plate[3] - plate[1]) / 2
        self.centre = ((COLUMNS + 1) / 2 * self.pitch_x, (ROWS + 1) / 2 * self.pitch_y)
        self.pins = {}
        self.trunks = {}
        self.trunk_tops = {}

    def x(self, column):
        return column * self.pitch_x

    def y(self, row):
        return row * self.pitch_y

    def place_mim(self, kind, column, row):
        mim = self.mims["unit" if kind == "dummy" else kind]
        cx, cy = self.x(column), self.y(row)
        dx = cx - (mim.plate[0] + mim.plate[2]) / 2
        dy = cy - (mim.plate[1] + mim.plate[3]) / 2
        self.cell.add(gdstk.Reference(mim.cell, (dx, dy)))
        shifted = {name: (x0 + dx, y0 + dy, x1 + dx, y1 + dy)
                   for name, (x0, y0, x1, y1) in (("plate", mim.plate), ("top", mim.top),
                                                   ("strip", mim.strip), ("capm", mim.capm))}
        return shifted

    def cells(self, cells):
        print("unit cells", flush=True)
        self.spines = {}
        for column, row, kind, top, bottom in cells:
            shape = self.place_mim(kind, column + 1, row + 1)
            cy = self.y(row + 1)
            if kind == "dummy":
                self.short(shape)
            else:
                # join the top plate to its half column's spine
                tx = (shape["top"][0] + shape["top"][2]) / 2
                via4(self.cell, tx, cy)
                self.spines.setdefault((column, row >= HALF), []).append((tx, cy))

            # drop the bottom plate onto its track
            # The via sits between the capm and the strip, because no via2 may lie under a capm.
            x = shape["capm"][2] + BOTTOM_VIA_OFFSET
            via2(self.cell, x, cy + TRACKS[bottom])
            self.pins.setdefault(bottom, {}).setdefault(row + 1, []).append(x)

    def short(self, shape):
        top, strip = shape["top"], shape["strip"]
        cy = (top[1] + top[3]) / 2
        box(self.cell, MET4, top[2] - 0.5, cy - 1.0, strip[0] + 0.2, cy + 1.0)

    def ring(self):
        # place the bottom row and the left column of the dummy ring
        print("dummy ring", flush=True)
        ring = [(column, 0) for column in range(COLUMNS + 2)] + [(0, row) for row in range(1, ROWS + 1)]
        for column, row in ring:
            self.short(self.place_mim("dummy", column, row))

        # bridge the dummies' plates, one step into the turned half at each end
        for column in range(COLUMNS + 1):
            self.bridge((column, 0), (column + 1, 0))
        self.bridge((COLUMNS + 1, 0), (COLUMNS + 1, 1))
        for row in range(ROWS):
            self.bridge((0, row), (0, row + 1))

    def bridge(self, first, second):
        (c0, r0), (c1, r1) = first, second
        if r0 == r1:
            x0 = self.x(c0) + self.half_width - 0.2
            x1 = self.x(c1) - self.half_width + 0.2
            box(self.cell, MET3, x0, self.y(r0) - 2.0, x1, self.y(r0) + 2.0)
        else:
            y0 = self.y(r0) + self.half_height - 0.2
            y1 = self.y(r1) - self.half_height + 0.2
            box(self.cell, MET3, self.x(c0) - 2.0, y0, self.x(c0) + 2.0, y1)

    def grid_tracks(self):
        # run one track per bottom net under each row, and one trunk per net down to the bank
        print("tracks and trunks", flush=True)
        start = self.x(TRUNK_COLUMN) - (len(BOTTOM_NETS) - 1) * TRUNK_PITCH / 2
        for index, net in enumerate(BOTTOM_NETS):
            rows = self.pins.get(net)
            if not rows:
                sys.exit(f"no cells on {net}")
            trunk = start + index * TRUNK_PITCH
            self.trunks[net] = trunk
            top = 0.0
            for row, xs in rows.items():
                y = self.y(row) + TRACKS[net]
                x0, x1 = min(xs + [trunk]) - 0.3, max(xs + [trunk]) + 0.3
                box(self.cell, MET2, x0, y - GRID_TRACK_WIDTH / 2, x1, y + GRID_TRACK_WIDTH / 2)
                via1_at(self.cell, trunk, y)
                top = max(top, y)
            self.trunk_tops[net] = top

    def bus_y(self, row):
        band_top = self.y(0) - self.half_height - 1.0
        return band_top - BUS_WIDTH / 2 - (row - 1) * BUS_PITCH

    def spines_and_buses(self):
        # run a met5 spine over each half column out to its bus in the band beyond the ring
        print("spines and buses", flush=True)
        cx, cy = self.centre
        edge = self.x(0) - self.half_width
        self.sides = {net: edge - offset for net, offset in SIDE_OFFSETS.items()}
        self.buses = {}
        reach = {}
        for (column, upper), vias in self.spines.items():
            net = SPINE_NETS[column]
            x = vias[0][0]
            if upper:
                bus = 2 * cy - self.bus_y(UPPER_BUSES[net])
                y0, y1 = min(y for _, y in vias) - SPINE_WIDTH / 2, bus + SPINE_WIDTH / 2
            else:
                bus = self.bus_y(LOWER_BUSES[net])
                y0, y1 = bus - SPINE_WIDTH / 2, max(y for _, y in vias) + SPINE_WIDTH / 2
            box(self.cell, MET5, x - SPINE_WIDTH / 2, y0, x + SPINE_WIDTH / 2, y1)
            via4(self.cell, x, bus)
            reach.setdefault((net, bus), []).append(x)

        # run the buses on met4 from the side lines at the left
        for (net, bus), xs in reach.items():
            side = self.sides[net]
            box(self.cell, MET4, side - BUS_WIDTH / 2, bus - BUS_WIDTH / 2, max(xs) + 0.8,
                bus + BUS_WIDTH / 2)
            self.buses.setdefault(net, []).append(bus)

        # join each output's lower and upper bus with a met5 side line
        for net, buses in self.buses.items():
            side = self.sides[net]
            low, high = min(buses), max(buses)
            box(self.cell, MET5, side - SPINE_WIDTH / 2, low - SPINE_WIDTH / 2, side + SPINE_WIDTH / 2,
                high + SPINE_WIDTH / 2)
            via4(self.cell, side, low)
            via4(self.cell, side, high)

    def bank(self):
        """Place the switches and ties under the grid, with one channel of tracks above them."""
        print("switches and ties", flush=True)
        nets = (["vss"] + [f"bottom{bit}{side}" for bit in reversed(range(BITS)) for side in SIDES]
                + ["outp", "outn"] + [f"cap_code{bit}" for bit in reversed(range(BITS))])
        channel_top = min(self.bus_y(row) for row in (1, 2, 3, 4)) - BUS_WIDTH / 2 - 1.0
        tracks = {net: channel_top - TRACK_WIDTH / 2 - index * TRACK_PITCH
                  for index, net in enumerate(nets)}
        self.bank_tracks = tracks
        channel_bottom = min(tracks.values()) - TRACK_WIDTH / 2
        spans = {net: [] for net in nets}

        # order the devices: p ties, switches p then n, n ties
        groups = [
            ("outp", NSDM, [("tie", bit, "p") for bit in range(BITS)]),
            ("vss", PSDM, [(f"switch{bit}", bit, "p") for bit in range(BITS)]
             + [(f"switch{bit}", bit, "n") for bit in reversed(range(BITS))]),
            ("outn", NSDM, [("tie", bit, "n") for bit in reversed(range(BITS))]),
        ]
        cells = {group: mos_cell(self.kit, MOS[group], 1)
                 for group in ["tie"] + [f"switch{bit}" for bit in range(BITS)]}
        tallest = max(cell.bbox[3] - cell.diff[1] for cell in cells.values())
        base = channel_bottom - 1.0 - tallest
        count = sum(len(devices) for _, _, devices in groups)
        width = count * DEVICE_PITCH + len(groups) * (GROUP_GAP + 1.8)
        x = self.trunks[BOTTOM_NETS[0]] - 2.0 - width
        rail_y0, rail_y1 = base - 0.5 - 0.41, base - 0.5
        pins = []
        for rail, implant, devices in groups:
            rail_x0 = x
            x += 1.8
            for group, bit, side in devices:
                drain = f"bottom{bit}{side}"
                gate = f"cap_code{bit}"
                pins += self.device(cells[group], x, base, drain, gate, rail_y1)
                x += DEVICE_PITCH
            rail_x1 = x - DEVICE_PITCH + 1.0
            rail_tap_strip(self.cell, rail_x0, rail_y0, rail_x1, rail_y1, implant)
            via1_at(self.cell, rail_x0 + 0.3, (rail_y0 + rail_y1) / 2)
            pins.append((rail, rail_x0 + 0.3, (rail_y0 + rail_y1) / 2))
            if rail != "vss":
                top = base + tallest + 0.4
                box(self.cell, NWELL, rail_x0 - 0.6, rail_y0 - 0.6, rail_x1 + 0.6, top)
            x = rail_x1 + GROUP_GAP
        self.bank_bottom = rail_y0 - 0.6

        # take every pin up to its track
        for net, px, py in pins:
            y = tracks[net]
            box(self.cell, MET2, px - 0.07, py, px + 0.07, y)
            via2(self.cell, px, y)
            spans[net].append(px)

        # land the trunks from the grid
        for net, trunk in self.trunks.items():
            y = tracks[net]
            box(self.cell, MET1, trunk - TRUNK_WIDTH / 2, y - 0.16, trunk + TRUNK_WIDTH / 2,
                self.trunk_tops[net] + 0.16)
            via1_at(self.cell, trunk, y)
            box(self.cell, MET2, trunk - 0.16, y - 0.16, trunk + 0.66, y + 0.16)
            via2(self.cell, trunk + 0.5, y)
            spans[net].append(trunk + 0.5)

        # take the outputs down from their lower buses, and the code lines to both sides
        for net, side in self.sides.items():
            via3(self.cell, side, tracks[net])
            spans[net].append(side)
            box(self.cell, MET4, side - 0.5, tracks[net] - 0.3, side + 0.5, min(self.buses[net]))
        self.code_sides = {}
        outer = min(self.sides.values()) - 3.0
        for bit in range(BITS):
            net = f"cap_code{bit}"
            side = outer - bit * 0.8
            self.code_sides[net] = side
            spans[net] += [side, 2 * self.centre[0] - side]
            y0, y1 = tracks[net], 2 * self.centre[1] - tracks[net]
            box(self.cell, MET2, side - 0.15, y0, side + 0.15, y1)
            via2(self.cell, side, y0)
            via2(self.cell, side, y1)

        # tie the ground track to the ring above it
        ground = self.x(round(spans["vss"][0] / self.pitch_x))
        spans["vss"].append(ground)
        box(self.cell, MET3, ground - 1.0, tracks["vss"], ground + 1.0,
            self.y(0) - self.half_height + 0.2)

        for net, xs in spans.items():
            y = tracks[net]
            box(self.cell, MET3, min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)

    def device(self, mos, x, base, drain, gate, rail):
        """One single-finger device: source strip to the rail, drain and gate as via pins."""
        dx = x - (mos.bbox[0] + mos.bbox[2]) / 2
        dy = base - mos.diff[1]
        self.cell.add(gdstk.Reference(mos.cell, (dx, dy)))
        source, drain_strip = [(x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in mos.strips]
        box(self.cell, MET1, source[0], source[1] + 0.1, source[2], rail - 0.1)
        dcx, dcy = (drain_strip[0] + drain_strip[2]) / 2, (drain_strip[1] + drain_strip[3]) / 2
        via1_at(self.cell, dcx, dcy)

        # Move the gate's via over the source strip, because a via on the pad leaves no
        # room for the drain's met2 beside it at L 0.15.
        pad = [(x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in mos.pads][0]
        gx, gy = x - GATE_VIA_OFFSET, pad[3] + 0.1
        box(self.cell, MET1, gx - 0.16, pad[1], pad[2], pad[3])
        via1_at(self.cell, gx, gy)
        return [(drain, dcx, dcy), (gate, gx, gy)]


def labels(top, half):
    # label the ports on metal, C2's at the turned places
    cx, cy = half.centre
    spots = {"vss": (MET3_LABEL, half.trunks["vss"] + 0.5, half.bank_tracks["vss"])}
    for array, turn in (("1", False), ("2", True)):
        for net in ("outp", "outn"):
            x, y = half.sides[net], min(half.buses[net])
            if turn:
                x, y = 2 * cx - x, 2 * cy - y
            spots[f"c{array}{net[-1]}"] = (MET4_LABEL, x, y)
    for net, side in half.code_sides.items():
        spots[net] = (MET2_LABEL, side, cy)
    if sorted(spots) != sorted(PORTS):
        sys.exit(f"labels {sorted(spots)} differ from the ports")
    for net, (layer, x, y) in spots.items():
        top.add(gdstk.Label(net, (round(x, 3), round(y, 3)), layer=layer[0], texttype=layer[1]))


def build():
    check_schematic(SCHEMATICS, INSTANCES, MOS, {})
    cells = c1_cells()
    check_plan(cells)
    library = gdstk.Library("booquad_arrays")
    top = library.new_cell("booquad_arrays")
    half = Half(library, Kit(library))

    half.cells(cells)
    half.ring()
    half.grid_tracks()
    half.spines_and_buses()
    half.bank()

    # place C1's half and C2's, turned about the grid's centre
    cx, cy = half.centre
    top.add(gdstk.Reference(half.cell, (0, 0)))
    top.add(gdstk.Reference(half.cell, (2 * cx, 2 * cy), rotation=math.pi))
    labels(top, half)

    out = BUILD / "booquad_arrays.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out), timestamp=datetime(2000, 1, 1))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"cell {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0) / 1e6:.4f} mm2", flush=True)
    print(f"wrote {out.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    build()
