# booquad cell drawing

import os
import string
import subprocess
import sys
from dataclasses import dataclass, field
from datetime import datetime
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
CELLS = BUILD / "cells"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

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
TRACK_PITCH = 0.66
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
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), tcl.name],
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


def mos_cell(kit, size, nf):
    model, _, length, finger = size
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


@dataclass
class ResCell:
    cell: gdstk.Cell
    tops: list
    bottoms: list
    bbox: tuple


def res_cell(kit, size, count):
    width, length, _ = size
    code = f"{width:.2f}".replace(".", "p")
    name = f"res_high_po_{code}_l{number(length)}_nx{count}"
    settings = {"l": length, "nx": count, "guard": 0}
    cell = kit.load(name, generator_script(name, f"sky130_fd_pr__res_high_po_{code}", settings))
    metal = rectangles(cell, MET1)
    tops = sorted((m for m in metal if m[1] > 0), key=lambda m: m[0])
    bottoms = sorted((m for m in metal if m[3] < 0), key=lambda m: m[0])
    if len(tops) != count or len(bottoms) != count:
        sys.exit(f"{name}: found {len(tops)} and {len(bottoms)} heads")
    (x0, y0), (x1, y1) = cell.bounding_box()
    return ResCell(cell, tops, bottoms, (x0, y0, x1, y1))


# sizes against the schematic
def check_schematic(schematics, instances, mos, resistors, resistor_group=None):
    resistor_group = resistor_group or {}
    found = {}
    for path in schematics:
        for line in (ROOT / path).read_text().splitlines():
            words = line.split("$")[0].split()
            if words and words[0].startswith("x"):
                values = dict(word.split("=") for word in words if "=" in word)
                model = next(word for word in words if word.startswith("sky130_fd_pr__"))
                model = model.removeprefix("sky130_fd_pr__")
                found[words[0]] = (model, float(values["w"]), float(values["l"]))
    wrong = []
    for group, names in instances.items():
        if group in mos:
            model, width, length, _ = mos[group]
            wanted = {name: (model, width, length) for name in names}
        else:
            width, length, count = resistors[resistor_group.get(group, group)]
            wanted = {name + string.ascii_lowercase[index]: ("res_high_po", width, length)
                      for name in names for index in range(count)}
            wanted.update({name + string.ascii_lowercase[count]: None for name in names})
        for name, size in wanted.items():
            if found.get(name) != size:
                wrong.append(f"{name}: drawn {size}, schematic {found.get(name)}")
    if wrong:
        sys.exit("sizes differ from the schematic:\n  " + "\n  ".join(wrong))
    print(f"sizes of {len(found)} schematic devices agree with the table", flush=True)


# placement and wiring
def alternate(first, second, count):
    return [first if index % 2 == 0 else second for index in range(count + 1)]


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


@dataclass
class Channel:
    bottom: float
    tracks: dict


class Layout:
    def __init__(self, name, mos, resistors):
        self.library = gdstk.Library(name)
        self.top = self.library.new_cell(name)
        self.kit = Kit(self.library)
        self.mos = mos
        self.resistors = resistors
        self.rows = []
        self.channels = []
        self.wells = []
        self.ceiling = 0.0

    def via1(self, x, y):
        centred(self.top, MET1, x, y, 0.32, 0.32)
        centred(self.top, VIA1, x, y, 0.15, 0.15)
        centred(self.top, MET2, x, y, 0.26, 0.32)

    def fingers(self, group, parts=1):
        _, width, _, finger = self.mos[group]
        count = width / finger / parts
        if abs(count - round(count)) > 1e-6:
            sys.exit(f"{group}: w {width} is no whole number of {parts} x {finger} um fingers")
        return round(count)

    def fingered(self, group, first, second, gate):
        count = self.fingers(group)
        return alternate(first, second, count), [gate] * count

    def start_row(self, name, rail=""):
        base = self.ceiling + CHANNEL_MARGIN
        if rail:
            base += RAIL_HEIGHT + RAIL_GAP + 0.3
        row = Row(name, rail=rail, base=base, top=base)
        self.rows.append(row)
        print(f"row {name}", flush=True)
        return row

    def place_mos(self, row, x, group, strips, gates):
        mos = mos_cell(self.kit, self.mos[group], len(gates))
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

        right = x + mos.bbox[2] - mos.bbox[0]
        if mos.nwell and row not in self.wells:
            self.wells.append(row)
        row.top = max(row.top, mos.bbox[3] + dy + 0.3)
        row.right = max(row.right, right)
        return right + CELL_GAP

    def place_res(self, row, x, group, count, strings, dummies=()):
        res = res_cell(self.kit, self.resistors[group], count)
        dx = x - res.bbox[0]
        dy = row.base - res.bbox[1]
        self.top.add(gdstk.Reference(res.cell, (dx, dy)))
        tops = [(x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in res.tops]
        bottoms = [(x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in res.bottoms]
        row.top = max(row.top, res.bbox[3] + dy)
        used = set()

        def terminal(index, net):
            head = tops[index]
            cx = (head[0] + head[2]) / 2
            cy = head[3] - 0.3
            self.via1(cx, cy)
            row.pins.append(Pin(net, cx, cy))

        # strings of strips with alternate bottom and top jumpers
        for first_net, last_net, order in strings:
            if used & set(order):
                sys.exit(f"{group}: strip used twice")
            used |= set(order)
            terminal(order[0], first_net)
            terminal(order[-1], last_net)
            for step, (left, right) in enumerate(zip(order, order[1:])):
                heads = bottoms if step % 2 == 0 else tops
                outward = -1 if step % 2 == 0 else 1
                left, right = sorted((left, right))
                a, b = heads[left], heads[right]
                edge = a[1] if outward < 0 else a[3]
                if right - left == 1:
                    box(self.top, MET1, (a[0] + a[2]) / 2, edge - outward * 0.4,
                        (b[0] + b[2]) / 2, edge)
                    continue
                # A jumper over other strips leaves the heads and runs outside them.
                half = min(a[2] - a[0], 0.3) / 2
                far = edge + outward * 0.75
                for head in (a, b):
                    cx = (head[0] + head[2]) / 2
                    box(self.top, MET1, cx - half, edge - outward * 0.2, cx + half, far)
                box(self.top, MET1, (a[0] + a[2]) / 2 - half, far - outward * 0.3,
                    (b[0] + b[2]) / 2 + half, far)
                if outward > 0:
                    row.top = max(row.top, far + 0.3)

        # dummy strips, both heads on one net
        for index, net, side in dummies:
            used.add(index)
            terminal(index, net)
            top, bottom = tops[index], bottoms[index]
            edge = top[0] - 0.6 if side < 0 else top[2] + 0.3
            for head in (top, bottom):
                cy = (head[1] + head[3]) / 2
                box(self.top, MET1, edge, cy - 0.15, (head[0] + head[2]) / 2, cy + 0.15)
            box(self.top, MET1, edge, (bottom[1] + bottom[3]) / 2 - 0.15, edge + 0.3,
                (top[1] + top[3]) / 2 + 0.15)
        if used != set(range(count)):
            sys.exit(f"{group}: strips {sorted(set(range(count)) - used)} left open")

        right = x + res.bbox[2] - res.bbox[0]
        row.right = max(row.right, right)
        return right + CELL_GAP

    def place_res_strips(self, row, x, group, nets, bottom):
        """Place one strip per net, from its top head on that net to a bar on the bottom net."""
        res = res_cell(self.kit, self.resistors[group], len(nets))
        dx = x - res.bbox[0]
        dy = row.base - res.bbox[1]
        self.top.add(gdstk.Reference(res.cell, (dx, dy)))
        row.top = max(row.top, res.bbox[3] + dy)
        for net, (x0, y0, x1, y1) in zip(nets, res.tops):
            cx = (x0 + x1) / 2 + dx
            cy = y1 + dy - 0.3
            self.via1(cx, cy)
            row.pins.append(Pin(net, cx, cy))

        # join the bottom heads under the strips and take the bar up at both ends
        heads = [(x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in res.bottoms]
        low = min(head[1] for head in heads)
        for head in heads:
            box(self.top, MET1, head[0], head[1] + 0.1, head[2], low - 0.3)
        ends = (heads[0][0] - 0.5, heads[-1][2] + 0.5)
        box(self.top, MET1, ends[0], low - 0.6, ends[1], low - 0.2)
        for cx in ends:
            self.via1(cx, low - 0.4)
            row.pins.append(Pin(bottom, cx, low - 0.4))

        right = max(x + res.bbox[2] - res.bbox[0], ends[1] + 0.16)
        row.right = max(row.right, right)
        return right + CELL_GAP

    def place_grounded_res(self, row, x, group, nets, ground):
        """Place one strip per net between two dummies, with every bottom head on ground."""
        count = len(nets) + 2
        res = res_cell(self.kit, self.resistors[group], count)
        dx = x - res.bbox[0]
        dy = row.base - res.bbox[1]
        self.top.add(gdstk.Reference(res.cell, (dx, dy)))
        tops = [(x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in res.tops]
        bottoms = [(x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in res.bottoms]
        row.top = max(row.top, res.bbox[3] + dy)

        # top terminals, the dummies on ground
        for head, net in zip(tops, [ground, *nets, ground]):
            cx = (head[0] + head[2]) / 2
            cy = head[3] - 0.3
            self.via1(cx, cy)
            row.pins.append(Pin(net, cx, cy))

        # join the bottom heads
        first, last = bottoms[0], bottoms[-1]
        box(self.top, MET1, (first[0] + first[2]) / 2, first[1], (last[0] + last[2]) / 2, first[1] + 0.4)

        # tie the left dummy's heads, which takes the bottom bar to ground
        top, bottom = tops[0], bottoms[0]
        edge = top[0] - 0.6
        for head in (top, bottom):
            cy = (head[1] + head[3]) / 2
            box(self.top, MET1, edge, cy - 0.15, (head[0] + head[2]) / 2, cy + 0.15)
        box(self.top, MET1, edge, (bottom[1] + bottom[3]) / 2 - 0.15, edge + 0.3,
            (top[1] + top[3]) / 2 + 0.15)

        right = x + res.bbox[2] - res.bbox[0]
        row.right = max(row.right, right)
        return right + CELL_GAP

    def rail(self, row):
        # A row beside another block starts its rail at its own left edge.
        x0, x1 = getattr(row, "left", 0.2), row.right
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
        stub = x0 + RAIL_STUB_X - 0.2
        self.via1(stub, cy)
        row.pins.append(Pin(row.rail, stub, cy))

    def track_order(self, net):
        """Sort key of a net's track in a channel, lowest first."""
        return net

    def finish_row(self, row):
        if row.rail:
            self.rail(row)

        # channel above the row, one track per net
        nets = sorted({pin.net for pin in row.pins}, key=self.track_order)
        bottom = row.top + CHANNEL_MARGIN
        tracks = {}
        for index, net in enumerate(nets):
            tracks[net] = (bottom + TRACK_PITCH / 2 + index * TRACK_PITCH, [])
        for pin in row.pins:
            y, xs = tracks[pin.net]
            box(self.top, MET2, pin.x - STUB_WIDTH / 2, pin.y, pin.x + STUB_WIDTH / 2, y)
            xs.append(pin.x)
        self.channels.append(Channel(bottom, tracks))
        self.ceiling = bottom + len(nets) * TRACK_PITCH
        print(f"  {row.right:.1f} um wide, {len(row.pins)} pins on {len(nets)} tracks", flush=True)

    def trunks(self, width):
        # one met4 trunk for each net that reaches more than one channel
        reach = {}
        for channel in self.channels:
            for net, (y, xs) in channel.tracks.items():
                reach.setdefault(net, []).append((y, xs))
        taken = set()
        slots = int(width / TRUNK_PITCH)
        positions = {}
        for net in sorted(reach):
            if len(reach[net]) < 2:
                continue
            xs = [x for _, pins in reach[net] for x in pins]
            wanted = min(max(round((sum(xs) / len(xs) - TRUNK_PITCH / 2) / TRUNK_PITCH), 0), slots - 1)
            for offset in range(2 * slots):
                slot = wanted + (offset + 1) // 2 * (1 if offset % 2 else -1)
                if 0 <= slot < slots and slot not in taken:
                    break
            else:
                sys.exit("no room for another trunk")
            taken.add(slot)
            x = TRUNK_PITCH / 2 + slot * TRUNK_PITCH
            positions[net] = x
            ys = [y for y, _ in reach[net]]
            box(self.top, MET4, x - TRUNK_WIDTH / 2, min(ys) - TRUNK_WIDTH / 2,
                x + TRUNK_WIDTH / 2, max(ys) + TRUNK_WIDTH / 2)
            for y in ys:
                centred(self.top, VIA3, x, y, 0.2, 0.2)
        return positions

    def tracks(self, trunks, ports):
        labelled = set()
        for channel in self.channels:
            for net, (y, xs) in channel.tracks.items():
                ends = sorted(xs)
                if net in trunks:
                    ends = sorted(ends + [trunks[net]])
                x0, x1 = ends[0] - 0.3, ends[-1] + 0.3
                if x1 - x0 < 1.0:
                    x0, x1 = (x0 + x1) / 2 - 0.5, (x0 + x1) / 2 + 0.5
                box(self.top, MET3, x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)

                # Stubs closer than a via pitch share one via and a met2 bridge.
                last = None
                for x in sorted(xs):
                    if last is not None and x - last < 0.7:
                        box(self.top, MET2, last - 0.14, y - 0.185, x + 0.14, y + 0.185)
                        continue
                    centred(self.top, MET2, x, y, 0.28, 0.37)
                    centred(self.top, VIA2, x, y, 0.2, 0.2)
                    last = x
                if net in ports and net not in labelled:
                    self.top.add(gdstk.Label(net, (snap(xs[0]), snap(y)), layer=MET3_LABEL[0],
                                             texttype=MET3_LABEL[1]))
                    labelled.add(net)
        missing = set(ports) - labelled
        if missing:
            sys.exit(f"ports with no metal: {sorted(missing)}")

    def finish(self, name, ports):
        """Run the trunks and the port tracks, close the wells and write name.gds."""
        print("trunks and tracks", flush=True)
        width = max(row.right for row in self.rows) + 1.0
        self.tracks(self.trunks(width), ports)
        out = BUILD / f"{name}.gds"
        self.wells_and_write(out)
        (x0, y0), (x1, y1) = self.top.bounding_box()
        print(f"cell {x1 - x0:.2f} x {y1 - y0:.2f} um", flush=True)
        print(f"wrote {out.relative_to(ROOT)}", flush=True)

    def wells_and_write(self, path):
        if self.wells:
            bottom = min(row.base for row in self.wells) - RAIL_GAP - RAIL_HEIGHT - 0.3
            top = max(row.top for row in self.wells) + 0.2
            right = max(row.right for row in self.wells) + 0.5
            box(self.top, NWELL, -0.2, bottom, right, top)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(str(path), timestamp=datetime(2000, 1, 1))


# booquad_followers: isolated p-well pockets
DNWELL = (64, 18)
POCKET_MARGIN = 0.5
POCKET_TAP_GAP = 0.3
POCKET_TAP_WIDTH = 0.41
# The n-well ring must cover the deep n-well's edge from 1.03 um inside to 0.4 um outside.
RING_WIDTH = 2.1
RING_DNWELL = 1.6
DNWELL_SPACING = 6.3
PIN_ASIDE = 0.7


def tap_strip(cell, x0, y0, x1, y1, implant, metal=True):
    box(cell, TAP, x0, y0, x1, y1)
    box(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box(cell, LI, x0, y0, x1, y1)
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    along = x1 - x0 > y1 - y0
    length = (x1 - x0) if along else (y1 - y0)
    for pitch, layer, wanted in ((0.34, LICON, True), (0.36, MCON, metal)):
        if not wanted:
            continue
        count = int((length - 0.4) / pitch)
        start = -(count - 1) * pitch / 2
        for index in range(count):
            offset = start + index * pitch
            if along:
                centred(cell, layer, cx + offset, cy, 0.17, 0.17)
            else:
                centred(cell, layer, cx, cy + offset, 0.17, 0.17)
    if metal:
        box(cell, MET1, x0, y0, x1, y1)


def pocket_depth(layout, group, count):
    """How far a pocket reaches below its device's diffusion."""
    mos = mos_cell(layout.kit, layout.mos[group], count)
    return mos.diff[1] - mos.bbox[1] + POCKET_MARGIN + RING_WIDTH


def start_pocket_row(layout, name, group, count):
    row = layout.start_row(name)
    row.base += pocket_depth(layout, group, count)
    row.top = row.base
    return row


def place_pocket(layout, row, x, group, strips, gates, body, ring):
    """Place one device in an isolated p-well of its own, x being the ring's outer left edge.

    The pocket is tied to body by p-taps on both sides of the device and the n-well ring to
    ring by n-taps all round. Returns where the next pocket may start.
    """
    mos = mos_cell(layout.kit, layout.mos[group], len(gates))
    tap_left = x + RING_WIDTH + POCKET_MARGIN
    inset = mos.diff[0] - mos.bbox[0]
    device_x = tap_left + POCKET_TAP_WIDTH + POCKET_TAP_GAP - inset
    layout.place_mos(row, device_x, group, strips, gates)
    dx = device_x - mos.bbox[0]
    dy = row.base - mos.diff[1]
    diff = (mos.diff[0] + dx, mos.diff[1] + dy, mos.diff[2] + dx, mos.diff[3] + dy)
    outline = (mos.bbox[0] + dx, mos.bbox[1] + dy, mos.bbox[2] + dx, mos.bbox[3] + dy)

    # body taps beside the device
    tap_right = diff[2] + POCKET_TAP_GAP
    for x0 in (tap_left, tap_right):
        tap_strip(layout.top, x0, diff[1], x0 + POCKET_TAP_WIDTH, diff[3], PSDM)
        cx, cy = x0 + POCKET_TAP_WIDTH / 2, diff[3] - 0.2
        layout.via1(cx, cy)
        row.pins.append(Pin(body, cx, cy))

    # n-well ring with its taps, over the deep n-well's edge
    hole = (tap_left - POCKET_MARGIN, outline[1] - POCKET_MARGIN,
            tap_right + POCKET_TAP_WIDTH + POCKET_MARGIN, outline[3] + POCKET_MARGIN)
    outer = (hole[0] - RING_WIDTH, hole[1] - RING_WIDTH, hole[2] + RING_WIDTH, hole[3] + RING_WIDTH)
    sides = ((outer[0], outer[1], hole[0], outer[3]), (hole[2], outer[1], outer[2], outer[3]),
             (hole[0], outer[1], hole[2], hole[1]), (hole[0], hole[3], hole[2], outer[3]))
    for x0, y0, x1, y1 in sides:
        box(layout.top, NWELL, x0, y0, x1, y1)
    box(layout.top, DNWELL, hole[0] - RING_DNWELL, hole[1] - RING_DNWELL,
        hole[2] + RING_DNWELL, hole[3] + RING_DNWELL)
    middle = RING_WIDTH / 2
    half = POCKET_TAP_WIDTH / 2
    left, right = outer[0] + middle, outer[2] - middle
    bottom, top = outer[1] + middle, outer[3] - middle
    tap_strip(layout.top, left - half, bottom - half, right + half, bottom + half, NSDM, metal=False)
    tap_strip(layout.top, left - half, top - half, right + half, top + half, NSDM)
    for cx in (left, right):
        # keep the side contacts off the corners, where they would crowd the top and bottom ones
        tap_strip(layout.top, cx - half, bottom + half + 0.2, cx + half, top - half - 0.2, NSDM,
                  metal=False)
        box(layout.top, TAP, cx - half, bottom, cx + half, top)
        box(layout.top, LI, cx - half, bottom, cx + half, top)
        layout.via1(cx, top)
        row.pins.append(Pin(ring, cx, top))

    row.top = max(row.top, outer[3] + 0.3)
    right_edge = outer[2]
    row.right = max(row.right, right_edge)

    # start the next ring so the deep n-wells keep their spacing
    return right_edge + DNWELL_SPACING - 2 * (RING_WIDTH - RING_DNWELL) + 0.1


def strip_pin_aside(layout, row, x, group, count, index, net, side):
    """Take strip index of a device placed at x out sideways on met1, to a pin clear of its gates.

    A short-channel device's gate via sits too close to its strips for a met2 stub to pass.
    """
    mos = mos_cell(layout.kit, layout.mos[group], count)
    dx = x - mos.bbox[0]
    dy = row.base - mos.diff[1]
    x0, y0, x1, y1 = mos.strips[index]
    cy = (y0 + y1) / 2 + dy
    edge = (x0 if side < 0 else x1) + dx
    cx = edge + side * PIN_ASIDE
    box(layout.top, MET1, edge, cy - 0.16, cx, cy + 0.16)
    layout.via1(cx, cy)
    row.pins.append(Pin(net, cx, cy))
    row.right = max(row.right, cx + 0.16)


# booquad_gm2
def place_strip_heads(layout, row, x, group, heads, local=()):
    """Place one strip per (top net, bottom net) and take every head run to the channel.

    Adjacent heads on one net are joined in met1. Nets in local stay in the row.
    """
    res = res_cell(layout.kit, layout.resistors[group], len(heads))
    dx = x - res.bbox[0]
    dy = row.base - res.bbox[1]
    layout.top.add(gdstk.Reference(res.cell, (dx, dy)))
    row.top = max(row.top, res.bbox[3] + dy)
    tops = [(x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in res.tops]
    bottoms = [(x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in res.bottoms]

    # A bottom head reaches the channel on met2 halfway to the next strip.
    if len(tops) > 1:
        offset = (tops[1][0] - tops[0][0]) / 2
    else:
        offset = (tops[0][2] - tops[0][0]) / 2 + 0.3
    right = x + res.bbox[2] - res.bbox[0]

    for side, found in ((0, tops), (1, bottoms)):
        nets = [pair[side] for pair in heads]
        start = 0
        while start < len(nets):
            end = start
            while end + 1 < len(nets) and nets[end + 1] == nets[start]:
                end += 1
            net = nets[start]

            # join the run
            if end > start:
                first, last = found[start], found[end]
                if side == 0:
                    box(layout.top, MET1, (first[0] + first[2]) / 2 - 0.15, first[3] - 0.3,
                        (last[0] + last[2]) / 2 + 0.15, first[3])
                else:
                    box(layout.top, MET1, (first[0] + first[2]) / 2 - 0.15, first[1],
                        (last[0] + last[2]) / 2 + 0.15, first[1] + 0.3)
            if net in local:
                if nets.count(net) + [pair[1 - side] for pair in heads].count(net) != end - start + 1:
                    sys.exit(f"{group}: local net {net} is not one run of heads")
                start = end + 1
                continue

            # take one head of the run to the channel
            head = found[(start + end) // 2]
            cx = (head[0] + head[2]) / 2
            if side == 0:
                cy = head[3] - 0.3
                layout.via1(cx, cy)
                row.pins.append(Pin(net, cx, cy))
            else:
                cy = head[1] + 0.3
                layout.via1(cx, cy)
                box(layout.top, MET2, cx - 0.13, cy - 0.16, cx + offset + STUB_WIDTH / 2, cy + 0.16)
                row.pins.append(Pin(net, cx + offset, cy))
                right = max(right, cx + offset + 0.2)
            start = end + 1

    row.right = max(row.right, right)
    return right + CELL_GAP


def place_short_mos(layout, row, x, group, nets, gate):
    """Place a one-finger device whose strips sit too close for a via pad each.

    Each strip takes its via on a met1 arm outside the device instead.
    """
    right = layout.place_mos(row, x, group, [None, None], [gate])
    mos = mos_cell(layout.kit, layout.mos[group], 1)
    dx = x - mos.bbox[0]
    dy = row.base - mos.diff[1]
    for net, (x0, y0, x1, y1), outward in zip(nets, mos.strips, (-1, 1)):
        cx = (x0 + x1) / 2 + dx
        cy = (y0 + y1) / 2 + dy
        arm = cx + outward * 0.5
        box(layout.top, MET1, cx, cy - 0.16, arm, cy + 0.16)
        layout.via1(arm, cy)
        row.pins.append(Pin(net, arm, cy))
    row.right = max(row.right, right - CELL_GAP + 0.2)
    return right + 0.2


def isolated_trunks(layout, width, isolated):
    """Trunks as Layout.trunks draws them, but spaced: two slots apart, three around isolated nets."""
    reach = {}
    for channel in layout.channels:
        for net, (y, xs) in channel.tracks.items():
            reach.setdefault(net, []).append((y, xs))
    taken = {}
    slots = int(width / TRUNK_PITCH)
    positions = {}
    nets = sorted((net for net in reach if len(reach[net]) > 1), key=lambda net: (net not in isolated, net))
    for net in nets:
        spread = 2 if net in isolated else 1
        xs = [x for _, pins in reach[net] for x in pins]
        wanted = min(max(round((sum(xs) / len(xs) - TRUNK_PITCH / 2) / TRUNK_PITCH), 0), slots - 1)
        for offset in range(2 * slots):
            slot = wanted + (offset + 1) // 2 * (1 if offset % 2 else -1)
            if 0 <= slot < slots and all(abs(slot - other) > max(spread, apart)
                                         for other, apart in taken.items()):
                break
        else:
            sys.exit("no room for another trunk")
        taken[slot] = spread
        x = TRUNK_PITCH / 2 + slot * TRUNK_PITCH
        positions[net] = x
        ys = [y for y, _ in reach[net]]
        box(layout.top, MET4, x - TRUNK_WIDTH / 2, min(ys) - TRUNK_WIDTH / 2,
            x + TRUNK_WIDTH / 2, max(ys) + TRUNK_WIDTH / 2)
        for y in ys:
            centred(layout.top, VIA3, x, y, 0.2, 0.2)
    return positions


def finish_isolated(layout, name, ports, isolated):
    """Finish as Layout.finish does, keeping the isolated nets' trunks clear of their neighbours."""
    print("trunks and tracks", flush=True)
    width = max(row.right for row in layout.rows) + 1.0
    layout.tracks(isolated_trunks(layout, width, isolated), ports)
    out = BUILD / f"{name}.gds"
    layout.wells_and_write(out)
    (x0, y0), (x1, y1) = layout.top.bounding_box()
    print(f"cell {x1 - x0:.2f} x {y1 - y0:.2f} um", flush=True)
    print(f"wrote {out.relative_to(ROOT)}", flush=True)

# booquad_arrays steps
MET4_LABEL = (71, 5)
MET2_LABEL = (69, 5)
MET5 = (72, 20)
VIA4 = (71, 44)
CAPM = (89, 44)


@dataclass
class MimCell:
    cell: gdstk.Cell
    plate: tuple
    top: tuple
    strip: tuple
    capm: tuple


def mim_cell(kit, side):
    """A square cap_mim_m3_1 from Magic's generator: met3 plate, met4 top and bottom strip."""
    name = f"cap_mim_m3_1_w{number(side)}_l{number(side)}"
    settings = {"w": side, "l": side}
    cell = kit.load(name, generator_script(name, "sky130_fd_pr__cap_mim_m3_1", settings))
    plates = rectangles(cell, MET3)
    capms = rectangles(cell, CAPM)
    metal = sorted(rectangles(cell, MET4), key=lambda m: (m[2] - m[0]) * (m[3] - m[1]))
    if len(plates) != 1 or len(capms) != 1 or len(metal) != 2:
        sys.exit(f"{name}: found {len(plates)} plates, {len(capms)} capm and {len(metal)} met4 shapes")
    strip, top = metal
    if strip[0] < top[2]:
        sys.exit(f"{name}: the bottom strip is not right of the top plate")
    return MimCell(cell, plates[0], top, strip, capms[0])


def via2(cell, x, y):
    centred(cell, MET2, x, y, 0.28, 0.37)
    centred(cell, VIA2, x, y, 0.2, 0.2)
    centred(cell, MET3, x, y, 0.33, 0.33)


def via3(cell, x, y):
    centred(cell, MET3, x, y, 0.38, 0.38)
    centred(cell, VIA3, x, y, 0.2, 0.2)
    centred(cell, MET4, x, y, 0.34, 0.34)


def via4(cell, x, y):
    centred(cell, MET4, x, y, 1.18, 1.18)
    centred(cell, VIA4, x, y, 0.8, 0.8)
    centred(cell, MET5, x, y, 1.6, 1.6)


def rail_tap_strip(cell, x0, y0, x1, y1, implant):
    """A tap strip with its licons, li, mcons and met1, under the implant given."""
    box(cell, TAP, x0, y0, x1, y1)
    box(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box(cell, LI, x0, y0, x1, y1)
    box(cell, MET1, x0, y0, x1, y1)
    cy = (y0 + y1) / 2
    for index in range(int((x1 - x0 - 0.4) / 0.34)):
        centred(cell, LICON, x0 + 0.285 + index * 0.34, cy, 0.17, 0.17)
    for index in range(int((x1 - x0 - 0.4) / 0.36)):
        centred(cell, MCON, x0 + 0.285 + index * 0.36, cy, 0.17, 0.17)


def via1_at(cell, x, y):
    centred(cell, MET1, x, y, 0.32, 0.32)
    centred(cell, VIA1, x, y, 0.15, 0.15)
    centred(cell, MET2, x, y, 0.26, 0.32)
