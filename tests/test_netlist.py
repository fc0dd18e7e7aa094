from pathlib import Path

import pytest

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


# A drawn gm cell as the extractor writes it: devices X0, X1 ..., strings through unnamed nets
DRAWN = """\
.subckt booquad_gmcell vdd vss inp inn outp outn senp senn vcm pbias pcas ncas nbias ntail
X0 xota_foldn inp xota_srcp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1
X1 xota_srcp ntail xota_tailpfoot vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2
X2 xota_tailpfoot vss vss sky130_fd_pr__res_high_po_0p69 l=28.61
X3 vdd net_1_2 vss sky130_fd_pr__res_high_po_2p85 l=6.05
X4 net_1_2 xota_topp vss sky130_fd_pr__res_high_po_2p85 l=6.05
X5 xota_foldp pbias xota_topp vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1
X6 outp cmfb net_5_6 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
X7 net_5_6 net_7_8 vss sky130_fd_pr__res_high_po_0p69 l=25.42
X8 net_7_8 vss vss sky130_fd_pr__res_high_po_0p69 l=25.42
X9 cmfb vcm xcmfb_srcpb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X10 xota_srcp xota_halfp vss sky130_fd_pr__res_high_po_1p41 l=5.52
X11 outp pcas xota_foldp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
X12 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X13 xota_repfold pbias xota_reptop vdd sky130_fd_pr__pfet_01v8_lvt w=7.32 l=1
.ends
"""


def test_device_groups_read_a_drawn_cell_from_its_nets():
    groups = netlist.device_groups(DRAWN)
    print(f"groups: {groups}")
    assert groups == {"x0": "pair", "x1": "tails", "x2": "tails", "x3": "sources", "x4": "sources",
                      "x5": "sources", "x6": "sinks", "x7": "sinks", "x8": "sinks", "x9": "cmfb",
                      "x10": "degeneration", "x11": "cascodes", "x12": "other", "x13": "replica"}


def test_device_groups_refuse_a_netlist_without_the_cell():
    with pytest.raises(ValueError, match="no subcircuit booquad_gmcell"):
        netlist.device_groups(SCHEMATIC.replace("booquad_gmcell", "booquad_other"))


FOLLOWERS = """\
.subckt booquad_followers vdd vss lp_p lp_n bp_p bp_n outp outn bpp bpn ntail observe
X0 xbuffer_outp_sinkfoot ntail outp vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2
X2 xbuffer_bpn_foot observe vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
X3 bpn bp_n vdd bpn sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
X6 vss vss vss sky130_fd_pr__res_high_po_0p69 l=28.61
X7 xbuffer_outn_sinkfoot xbuffer_outn_foot vss sky130_fd_pr__res_high_po_0p69 l=28.61
X26 vdd lp_p outp outp sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
.ends
"""


def test_follower_groups_read_each_follower_from_its_nets():
    groups = netlist.follower_groups(FOLLOWERS)
    print(f"groups: {groups}")
    assert groups == {
        "x0": ("buffer_outp", "follower_sink"),
        "x2": ("buffer_bpn", "follower_sink"),
        "x3": ("buffer_bpn", "follower"),
        "x6": ("followers", "other"),
        "x7": ("buffer_outn", "follower_sink"),
        "x26": ("buffer_outp", "follower"),
    }


def test_drawn_followers_keep_their_inside_wires_estimate(tmp_path):
    text = (netlist.DRAWN_WIRES / "booquad_buffer_inside.spice").read_text()
    assert "dpocket out vdd" in text


GMCELL_DRAWN = """\
.subckt booquad_gmcell vdd vss inp inn outp outn senp senn vcm pbias pcas ncas nbias ntail
X13 xota_foldp pbias xota_topp vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1
X14 outn pcas xota_foldn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
X25 outp pcas xota_foldp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
X118 xota_tailpfoot ntail xota_srcp vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2
X120 xota_tailpfoot vss sky130_fd_pr__res_high_po_0p69 l=28.61
.ends
"""


def test_headroom_devices_are_found_by_their_nets():
    found = netlist.headroom_devices(GMCELL_DRAWN)
    assert found == {"source": "x13", "cascode": "x25", "tail": "x118"}
    with pytest.raises(ValueError, match="tail"):
        netlist.headroom_devices(GMCELL_DRAWN.replace("X118", "*X118"))


def test_schematic_beside_drawn_renames_the_parts_and_tells_a_drawn_cell(tmp_path):
    ctx = _context(tmp_path, EXTRACTED)
    texts = {"booquad_gmcell": SCHEMATIC.split(".ends booquad_ota\n")[1],
             "booquad_ota": SCHEMATIC.split(".ends booquad_ota\n")[0] + ".ends booquad_ota\n"}
    path, drawn = netlist.schematic_beside_drawn(ctx, "booquad_gmcell",
                                                 ["booquad_gmcell", "booquad_ota"], "_copy", texts)
    assert drawn
    text = path.read_text()
    assert ".subckt booquad_gmcell_copy" in text and "booquad_ota_copy" in text
    _, drawn = netlist.schematic_beside_drawn(_context(tmp_path, SCHEMATIC), "booquad_gmcell",
                                              ["booquad_gmcell", "booquad_ota"], "_copy", texts)
    assert not drawn
    with pytest.raises(SystemExit):
        netlist.schematic_beside_drawn(ctx, "booquad_gm2", ["booquad_gm2"], "_copy", texts)
