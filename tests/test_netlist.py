from pathlib import Path

from booquad import netlist

SCHEMATIC = """\
.subckt booquad_ota vdd vss inp inn outp outn cmfb pbias pcas ncas nbias
xinp foldn inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1
.ends booquad_ota
.subckt booquad_gmcell vdd vss inp inn outp outn senp senn vcm pbias pcas ncas nbias
xota vdd vss inp inn outp outn cmfb pbias pcas ncas nbias booquad_ota
xcmfb vdd vss senp senn vcm cmfb nbias booquad_cmfb
.ends booquad_gmcell
"""

EXTRACTED = """\
.subckt booquad_gmcell vdd vss inp inn outp outn senp senn vcm pbias pcas ncas nbias
X0 xota_foldn inp xota_srcp vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 w=10 l=1
C0 outp vss 12.5f
.ends
"""


def _context(tmp_path, text):
    leaves = tmp_path / "cells.spice"
    leaves.write_text(text)
    return netlist.Context(tmp_path, tmp_path / "header.spice", leaves, "tt_27C_1v80", 1.8, 27, "")


def test_subcircuits_and_their_children(tmp_path):
    bodies = netlist.defined_subcircuits(_context(tmp_path, SCHEMATIC).leaves)
    assert bodies["booquad_gmcell"] == {"booquad_ota", "booquad_cmfb"}
    assert bodies["booquad_ota"] == {"sky130_fd_pr__nfet_01v8_lvt"}


def test_schematic_gm_cell_is_not_drawn(tmp_path):
    ctx = _context(tmp_path, SCHEMATIC)
    assert netlist.drawn_blocks(ctx) == []
    lines = netlist.includes(ctx)
    assert any(line.endswith("circuits/booquad_gmcell.spice") for line in lines)
    assert f".include {netlist.CIRCUITS / 'wires' / 'booquad_gmcell_inside.spice'}" in lines


def test_extracted_gm_cell_drops_its_inside_wires_and_schematic(tmp_path):
    ctx = _context(tmp_path, EXTRACTED)
    assert netlist.drawn_blocks(ctx) == ["booquad_gmcell"]
    lines = netlist.includes(ctx)
    assert not any(line.endswith("circuits/booquad_gmcell.spice") for line in lines)
    assert f".include {netlist.DRAWN_WIRES / 'booquad_gmcell_inside.spice'}" in lines
    assert f".include {netlist.CIRCUITS / 'wires' / 'booquad_gmcell_between.spice'}" in lines


def test_every_wire_file_exists():
    for name in netlist.WIRES:
        assert (netlist.CIRCUITS / "wires" / f"{name}.spice").is_file(), name
    for path in netlist.DRAWN_WIRES.glob("*.spice"):
        assert Path(netlist.CIRCUITS / "wires" / path.name).is_file(), path.name
