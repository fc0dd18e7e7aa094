# booquad capacitor arrays layout

import math
import sys
from datetime import datetime

import gdstk

from drawing import (BUILD, MET1, MET2, MET2_LABEL, MET3, MET3_LABEL, MET4, MET4_LABEL, MET5,
                     NSDM, NWELL, PSDM, ROOT, TRACK_PITCH, TRACK_WIDTH, Kit, box,
                     check_schematic, mim_cell, mos_cell, tap_strip, via1_at, via2, via3, via4)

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
    "float": ("cap_mim_m3_1", 18.14, 18.14, 18.14),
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
# The active grid is 14 x 12 cells inside a ring of dummies. C2 is C1 turned by 180 degrees
# about the grid's centre, so the layout holds one half cell placed twice. A quad is four
# cells placed symmetrically about the centre; C1 takes two of them and C2 the other two.
COLUMNS = 14
ROWS = 12

# Groups of each column pair of the lower-left quadrant (0 outermost), by quad rows
# (0 outermost). In a pair of quads C1 takes the left column in the first and the right
# column in the second, so every group of C1 and of C2 has its centroid on the centre.
PLAN = {
    0: [("float", (4, 5)), ("bit4", (2, 3)), ("bit4", (0, 1))],
    1: [("bit4", (4, 5)), ("bit3", (2, 3)), ("fixed", (0, 1))],
    2: [("bit4", (4, 5)), ("bit4", (2, 3)), ("float", (0, 1))],
    3: [("bit3", (4, 5)), ("float", (2, 3)), ("bit4", (0, 1))],
    4: [("float", (4, 5)), ("bit4", (2, 3)), ("bit3", (0, 1))],
    5: [("bit2", (4, 5)), ("bit3", (2, 3)), ("bit4", (0, 1))],
    6: [("spare", (0,)), ("bit0", (5,)), ("bit1", (3, 4)), ("bit2", (1, 2))],
}

# wiring offsets from a row's centre, C1 below it; C2 takes the same offsets above
STRIPES = {"outp": -5.6, "outn": -2.0}
BOTTOM_NETS = ["vss"] + [f"bottom{bit}{side}" for bit in range(BITS) for side in SIDES]
TRACKS = {net: -(0.9 + 0.6 * index) for index, net in enumerate(BOTTOM_NETS)}
PLATE_GAP = 1.2
GRID_TRACK_WIDTH = 0.3
TRUNK_WIDTH = 0.3
TRUNK_PITCH = 1.5
DEVICE_PITCH = 2.6
GROUP_GAP = 3.0
GATE_VIA_OFFSET = 0.85
BOTTOM_VIA_OFFSET = 0.6
CAPM_CLEARANCE = 1.4


def roles(group):
    """Kind, top net and bottom net of the p and the n cell of one quad."""
    if group.startswith("bit"):
        bit = group[3:]
        return [("unit", "outp", f"bottom{bit}p"), ("unit", "outn", f"bottom{bit}n")]
    if group == "float":
        return [("float", "outp", "outn"), ("float", "outn", "outp")]
    if group == "fixed":
        return [("fixed", "outp", "vss"), ("fixed", "outn", "vss")]
    return [("dummy", "vss", "vss"), ("dummy", "vss", "vss")]


def c1_cells():
    """C1's cells as (column, row, kind, top net, bottom net) in the active grid."""
    cells = []
    pairs = {}
    for column, quads in PLAN.items():
        for group, rows in quads:
            # Alternate which side takes the lower cell, pair by pair, to balance p and n.
            flip = pairs.get(group, 0) % 2
            pairs[group] = pairs.get(group, 0) + 1
            for position, row in enumerate(rows):
                x = column if position == 0 else COLUMNS - 1 - column
                lower, upper = (row, x), (ROWS - 1 - row, x)
                p_role, n_role = roles(group)
                if (position + flip) % 2:
                    lower, upper = upper, lower
                cells.append((lower[1], lower[0], *p_role))
                cells.append((upper[1], upper[0], *n_role))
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
        self.plates = {}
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
        self.plates[(column, row)] = shifted["plate"]
        return shifted

    def cells(self, cells):
        print("unit cells", flush=True)
        for column, row, kind, top, bottom in cells:
            shape = self.place_mim(kind, column + 1, row + 1)
            cy = self.y(row + 1)
            if kind == "dummy":
                self.short(shape)
                continue

            # join the top plate to its stripe
            tx = (shape["top"][0] + shape["top"][2]) / 2
            via4(self.cell, tx, cy + STRIPES[top])

            # take a floating half's bottom plate up to the other output's stripe
            if kind == "float":
                strip = shape["strip"]
                y = cy + STRIPES[bottom]
                box(self.cell, MET4, strip[2] - 1.18, y - 0.59, strip[2], y + 0.59)
                via4(self.cell, strip[2] - 0.59, y)
                continue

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

    def spares(self, cells):
        # bridge the spare quad's dummies to the ring beside them
        for column, row, kind, *_ in cells:
            if kind != "dummy":
                continue
            if row == 0:
                self.bridge((column + 1, 0), (column + 1, 1))
            elif row == ROWS - 1:
                self.bridge((column + 1, ROWS), (column + 1, ROWS + 1))
            else:
                sys.exit("a spare dummy away from the ring has no ground")

    def grid_tracks(self):
        # run one track per bottom net under each row, and one trunk per net down to the bank
        print("tracks and trunks", flush=True)
        start = self.x(5) + 3.0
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

    def stripes(self):
        # run the output stripes on met5 and the output buses on met4 at the left
        print("stripes and buses", flush=True)
        edge = self.x(0) - self.half_width
        self.buses = {"outn": edge - 2.5, "outp": edge - 6.0}
        right = self.x(COLUMNS) + self.pitch_x / 2
        for net, offset in STRIPES.items():
            bus = self.buses[net]
            for row in range(1, ROWS + 1):
                y = self.y(row) + offset
                box(self.cell, MET5, bus - 0.8, y - 0.8, right, y + 0.8)
                via4(self.cell, bus, y)
        self.bus_top = self.y(ROWS) + max(STRIPES.values()) + 1.0

    def bank(self):
        """Place the switches and ties under the grid, with one channel of tracks above them."""
        print("switches and ties", flush=True)
        nets = (["vss"] + [f"bottom{bit}{side}" for bit in reversed(range(BITS)) for side in SIDES]
                + ["outp", "outn"] + [f"cap_code{bit}" for bit in reversed(range(BITS))])
        channel_top = self.y(0) - self.half_height + 0.2 - CAPM_CLEARANCE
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
            tap_strip(self.cell, rail_x0, rail_y0, rail_x1, rail_y1, implant)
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

        # take the outputs to their buses and the code lines to both sides
        for net, bus in self.buses.items():
            via3(self.cell, bus, tracks[net])
            spans[net].append(bus)
            box(self.cell, MET4, bus - 1.0, tracks[net] - 0.3, bus + 1.0, self.bus_top)
        self.sides = {}
        outer = min(self.buses.values()) - 3.0
        for bit in range(BITS):
            net = f"cap_code{bit}"
            side = outer - bit * 0.8
            self.sides[net] = side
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
    middle = (half.bank_tracks["outp"] + half.bus_top) / 2
    spots = {
        "c1p": (MET4_LABEL, half.buses["outp"], middle),
        "c1n": (MET4_LABEL, half.buses["outn"], middle),
        "c2p": (MET4_LABEL, 2 * cx - half.buses["outp"], 2 * cy - middle),
        "c2n": (MET4_LABEL, 2 * cx - half.buses["outn"], 2 * cy - middle),
        "vss": (MET3_LABEL, half.trunks["vss"] + 0.5, half.bank_tracks["vss"]),
    }
    for net, side in half.sides.items():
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
    half.spares(cells)
    half.grid_tracks()
    half.stripes()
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
