"""Decks around the booquad circuits, inside signoff or on their own."""

import os
from dataclasses import dataclass
from pathlib import Path

from booquad import kit

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
LEAVES = ["booquad_ota", "booquad_cmfb", "booquad_gm2_slice", "booquad_capbank", "booquad_bias",
          "booquad_buffer"]
PARENTS = ["booquad_gmcell", "booquad_gm2", "booquad_loop", "booquad"]
WIRES = ["booquad_gmcell_inside", "booquad_gmcell_between", "booquad_gm2_inside",
         "booquad_capbank_inside", "booquad_capbank_between", "booquad_bias_between",
         "booquad_buffer_inside", "booquad_buffer_between"]
DRAWN_WIRES = CIRCUITS / "wires" / "drawn"
BENCHES = ROOT / "benches"
CODES_TESTBENCH = BENCHES / "booquad_codes_tb.spice"
TESTBENCH = (BENCHES / "booquad_tb.spice", CODES_TESTBENCH)
REGISTER_TESTBENCH = (BENCHES / "booquad_tb.spice", BENCHES / "booquad_register_tb.spice")
CMLOOP_TESTBENCH = BENCHES / "booquad_cmloop_tb.spice"


@dataclass
class Context:
    """Where a bench runs and the conditions of its run."""

    workdir: Path
    header: Path
    leaves: Path
    corner: str
    vdd: float
    temp: float
    seed: str

    @property
    def label(self):
        return f"{self.corner} {self.temp:g} C {self.vdd:g} V"


def context(corner="tt_27C_1v80", workdir=None, temp=None, vdd=None, seed=None, drawn=()):
    """Read signoff's run settings, or make them for a run of our own.

    drawn lists extracted netlists (each one flat subcircuit) that stand in for their schematics
    in a run of our own.
    """
    if os.environ.get("SIGNOFF_HEADER"):
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                     "SIGNOFF_TEMP"):
            if not os.environ.get(name):
                raise RuntimeError(f"{name} is not set")
        return Context(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                       Path(os.environ["SIGNOFF_NETLIST"]), os.environ.get("SIGNOFF_CORNER", ""),
                       float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                       os.environ.get("SIGNOFF_SEED", ""))
    workdir = Path(workdir or ROOT / "build" / "runs" / corner).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = kit.write_header(workdir / "header.spice", corner, temp=temp, vdd=vdd,
                              seed=int(seed) if seed else None)
    leaves = workdir / "cells.spice"
    texts = [(CIRCUITS / f"{name}.spice").read_text() for name in LEAVES]
    for path in drawn:
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"no extracted netlist {path}: run signoff extract first")
        texts.append(path.read_text())
    leaves.write_text("".join(text + "\n" for text in texts))
    _, _, _, corner_vdd, corner_temp = kit.CORNERS[corner]
    return Context(workdir, header, leaves, corner, corner_vdd if vdd is None else vdd,
                   corner_temp if temp is None else temp, seed or "")


def defined_subcircuits(path):
    """Subcircuit names of a netlist, each with the names of the subcircuits it instantiates."""
    bodies = {}
    current = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            bodies[current] = set()
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            # Parameters follow the subcircuit name, so take the last word without '='.
            names = [word for word in words[1:] if "=" not in word]
            if names:
                bodies[current].add(names[-1])
    return bodies


def drawn_blocks(ctx):
    """Levels that the run's netlist already holds flat, as an extracted layout."""
    bodies = defined_subcircuits(ctx.leaves)
    return [name for name in PARENTS
            if name in bodies and not any(child.startswith("booquad") for child in bodies[name])]


def includes(ctx, levels=PARENTS):
    """Include lines for the models, the leaf cells, the wire loads and the levels above."""
    drawn = drawn_blocks(ctx)
    lines = [f".include {ctx.header}", f".include {ctx.leaves}"]
    for name in WIRES:
        inside_drawn = DRAWN_WIRES / f"{name}.spice"
        block = name.rsplit("_", 1)[0]
        folder = DRAWN_WIRES if block in drawn and inside_drawn.is_file() else CIRCUITS / "wires"
        lines.append(f".include {folder / (name + '.spice')}")
    lines += [f".include {CIRCUITS / (name + '.spice')}" for name in levels if name not in drawn]
    return lines


def testbench_deck(ctx, title, extra=(), testbench=TESTBENCH):
    """The circuit in its testbench, ready for a session or a batch run."""
    files = [testbench] if isinstance(testbench, (str, Path)) else list(testbench)
    lines = [f"* {title}"] + includes(ctx) + [f".include {path}" for path in files]
    lines += list(extra) + [".end"]
    path = ctx.workdir / f"{title.split()[0]}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path
