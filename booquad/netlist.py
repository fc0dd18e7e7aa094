"""Decks around the booquad circuits, inside signoff or on their own."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from booquad import kit

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
LEAVES = ["booquad_ota", "booquad_cmfb", "booquad_gm2_slice", "booquad_capbank", "booquad_bias",
          "booquad_buffer", "booquad_tune_dac"]
PARENTS = ["booquad_gmcell", "booquad_gm2", "booquad_arrays", "booquad_followers", "booquad_loop",
           "booquad"]
WIRES = ["booquad_gmcell_inside", "booquad_gmcell_between", "booquad_gm2_inside",
         "booquad_capbank_inside", "booquad_capbank_between", "booquad_bias_between",
         "booquad_buffer_inside", "booquad_buffer_between", "booquad_tune_dac_between"]
DRAWN_WIRES = CIRCUITS / "wires" / "drawn"
# The drawn cell that holds each block whose inside wiring its extraction replaces
DRAWN_OWNER = {"booquad_capbank": "booquad_arrays", "booquad_buffer": "booquad_followers"}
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
    extracted = []
    for path in drawn:
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"no extracted netlist {path}: run signoff extract first")
        extracted.append(path.read_text())
    # An extracted leaf replaces its schematic, or the netlist would define it twice
    replaced = {name for text in extracted for name in defined_subcircuits_text(text)}
    texts = [(CIRCUITS / f"{name}.spice").read_text() for name in LEAVES if name not in replaced]
    texts += extracted
    leaves.write_text("".join(text + "\n" for text in texts))
    _, _, _, corner_vdd, corner_temp = kit.CORNERS[corner]
    return Context(workdir, header, leaves, corner, corner_vdd if vdd is None else vdd,
                   corner_temp if temp is None else temp, seed or "")


def renamed_parts(texts, parts, suffix):
    """Subcircuits of a block under other names, so that its schematic can sit beside its drawing.

    texts maps each part to its subcircuit file's text; every name of a part takes the suffix.
    """
    out = []
    for part in parts:
        text = texts.get(part, "")
        heads = re.findall(rf"^(?:\.subckt|\.ends)\s+{part}\b", text, re.IGNORECASE | re.MULTILINE)
        if len(heads) != 2:
            raise ValueError(f"expected one .subckt and one .ends of {part}, found {len(heads)} lines")
        # Rename the longer names first, so that no name is caught inside another
        for name in sorted(parts, key=len, reverse=True):
            text = re.sub(rf"\b{name}\b", name + suffix, text)
        out.append(text)
    return "\n".join(out)


def schematic_beside_drawn(ctx, cell, parts, suffix, texts=None):
    """Write the schematic's parts under other names beside the run's cell, for a bench that
    compares the two; says whether the run's cell is extracted, and returns the file and that.

    texts maps each part to its text, read from circuits/ when not given.
    """
    if cell not in defined_subcircuits(ctx.leaves):
        raise SystemExit(f"the run's netlist {ctx.leaves} has no {cell}")
    drawn = cell in drawn_blocks(ctx)
    print(f"{cell} in the run's netlist is {'extracted' if drawn else 'the schematic'}", flush=True)
    texts = texts or {part: (CIRCUITS / f"{part}.spice").read_text() for part in parts}
    path = Path(ctx.workdir) / f"{cell}{suffix}.spice"
    path.write_text(renamed_parts(texts, parts, suffix))
    return path, drawn


def defined_subcircuits(path):
    """Subcircuit names of a netlist, each with the names of the subcircuits it instantiates."""
    return defined_subcircuits_text(Path(path).read_text())


def defined_subcircuits_text(text):
    """Subcircuit names in a netlist's text, each with the subcircuits it instantiates."""
    bodies = {}
    current = None
    for line in text.splitlines():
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
    """Blocks that the run's netlist holds as an extracted layout.

    A level above the leaves is drawn when it is flat; a leaf is drawn when its devices are
    numbered, as the extraction names them.
    """
    text = Path(ctx.leaves).read_text()
    bodies = defined_subcircuits_text(text)
    drawn = [name for name in LEAVES
             if name in bodies and re.search(rf"^\.subckt\s+{name}\b(?:(?!^\.ends).)*?^x\d+\s",
                                             text, re.IGNORECASE | re.MULTILINE | re.DOTALL)]
    return drawn + [name for name in PARENTS
                    if name in bodies and not any(child.startswith("booquad") for child in bodies[name])]


def includes(ctx, levels=PARENTS):
    """Include lines for the models, the leaf cells, the wire loads and the levels above."""
    drawn = drawn_blocks(ctx)
    lines = [f".include {ctx.header}", f".include {ctx.leaves}"]
    for name in WIRES:
        inside_drawn = DRAWN_WIRES / f"{name}.spice"
        block = name.rsplit("_", 1)[0]
        block = DRAWN_OWNER.get(block, block)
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


# Net names that mark a device group inside the gm cell, tried in this order
NET_GROUPS = [
    ("cmfb", r"^xcmfb_"),
    ("replica", r"rep"),
    ("tails", r"tail"),
    ("sources", r"top|rsrc"),
    ("degeneration", r"src[pn]$|half|degenmid|^f[sm][pn]$|_s[pn]$|_mid[pn]$"),
    ("sinks", r"bot|rsink"),
]
GATE_GROUPS = {"ntail": "tails", "nbias": "tails", "pbias": "sources", "pcas": "cascodes",
               "ncas": "sinks", "cmfb": "sinks", "inp": "pair", "inn": "pair",
               "q_code0": "degeneration", "q_code1": "degeneration", "q_code2": "degeneration",
               "vtune": "degeneration"}
RAILS = {"vdd", "vss", "0"}


def _subckt_devices(text, name):
    """Instance lines of one subcircuit as (instance, nets, model), continuations joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        if raw.startswith("+") and lines and inside:
            lines[-1] += " " + raw[1:]
            continue
        words = raw.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            lines.append(raw)
    if not lines:
        raise ValueError(f"no subcircuit {name} with devices in the netlist")
    devices = []
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        devices.append((words[0].lower(), words[1:-1], words[-1]))
    return devices


def device_groups(text, name="booquad_gmcell"):
    """Device group of each instance of a drawn gm cell's flat netlist, read from its nets.

    An extracted cell names its devices X0, X1 and so on, so the groups come from the nets:
    resistor strings are followed through their unnamed middle nets to a named end.
    """
    devices = _subckt_devices(text, name)
    resistor = [device for device in devices if "res_" in device[2]]

    # Join the nets that resistors connect, rails apart
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for _, nets, _ in resistor:
        ends = [net for net in nets[:2] if net.lower() not in RAILS]
        for net in ends:
            find(net)
        if len(ends) == 2:
            parent[find(ends[0])] = find(ends[1])
    clusters = {}
    for net in list(parent):
        clusters.setdefault(find(net), set()).add(net)

    def by_name(nets):
        for group, pattern in NET_GROUPS:
            if any(re.search(pattern, net) for net in nets):
                return group
        return None

    # Place each transistor by its CMFB or replica nets, else by its gate
    groups = {}
    for instance, nets, model in devices:
        if "res_" in model:
            continue
        drain, gate, source = nets[:3]
        special = [group for group, pattern in NET_GROUPS[:2]
                   if any(re.search(pattern, net) for net in (drain, gate, source))]
        if special:
            groups[instance] = special[0]
        elif gate == "vdd" and source.lower() not in RAILS and drain.lower() not in RAILS:
            # An always-on switch sits at the midpoint of gm2's fixed degeneration.
            groups[instance] = "degeneration"
        else:
            groups[instance] = GATE_GROUPS.get(gate, "other")

    # Place each resistor by a named net of its string, else by a transistor on the string
    touching = {}
    for instance, nets, model in devices:
        if "res_" not in model:
            for net in (nets[0], nets[2]):
                if net in parent:
                    touching.setdefault(find(net), []).append(groups[instance])
    for instance, nets, model in resistor:
        ends = [net for net in nets[:2] if net.lower() not in RAILS]
        if not ends:
            groups[instance] = "other"
            continue
        root = find(ends[0])
        neighbours = [group for group in touching.get(root, []) if group != "other"]
        groups[instance] = by_name(sorted(clusters[root])) or (neighbours[0] if neighbours
                                                               else "other")
    return groups


# Outputs of the followers cell, each with the input that its follower takes
FOLLOWER_OUTPUTS = {"outp": "lp_p", "outn": "lp_n", "bpp": "bp_p", "bpn": "bp_n"}


def follower_groups(text, name="booquad_followers"):
    """Follower and device group of each instance of the drawn followers' flat netlist.

    The follower device is the one gated by a node; every other device carries the follower's
    output or a net of its own instance in its name, and belongs to the sink.
    """
    inputs = {node: output for output, node in FOLLOWER_OUTPUTS.items()}
    groups = {}
    for instance, nets, _ in _subckt_devices(text, name):
        terminals = nets[:3]
        gate = nets[1] if len(nets) > 3 else None
        if gate in inputs:
            groups[instance] = (f"buffer_{inputs[gate]}", "follower")
            continue
        owners = {output for output in FOLLOWER_OUTPUTS for net in terminals
                  if net == output or net.startswith(f"xbuffer_{output}_")}
        groups[instance] = ((f"buffer_{owners.pop()}", "follower_sink") if len(owners) == 1
                            else ("followers", "other"))
    return groups


# The nets that mark each device of the headroom figures in the drawn gm cell
HEADROOM_NETS = {
    "source": ("pbias", {"xota_foldp", "xota_topp"}),
    "cascode": ("pcas", {"outp", "xota_foldp"}),
    "tail": ("ntail", {"xota_srcp", "xota_tailpfoot"}),
}


def headroom_devices(text, name="booquad_gmcell"):
    """One finger of each headroom device in the drawn gm cell's flat netlist, by its nets."""
    found = {}
    for instance, nets, _ in _subckt_devices(text, name):
        if len(nets) < 4:
            continue
        drain, gate, source = nets[:3]
        for device, (wanted_gate, terminals) in HEADROOM_NETS.items():
            if device not in found and gate == wanted_gate and {drain, source} == terminals:
                found[device] = instance
    missing = sorted(set(HEADROOM_NETS) - set(found))
    if missing:
        raise ValueError(f"no {', '.join(missing)} device in the drawn {name}")
    return found
