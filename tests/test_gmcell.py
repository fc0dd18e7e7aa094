import pytest

from booquad import gmcell

SCHEMATIC = """\
* booquad gm cell
.subckt booquad_gmcell vdd vss inp inn outp outn senp senn vcm pbias pcas ncas nbias
xota vdd vss inp inn outp outn cmfb pbias pcas ncas nbias booquad_ota
.ends booquad_gmcell
"""


def test_schematic_is_renamed_at_both_ends():
    text = gmcell.renamed_schematic(SCHEMATIC, "booquad_gmcell_schematic")
    assert ".subckt booquad_gmcell_schematic vdd vss" in text
    assert ".ends booquad_gmcell_schematic" in text
    assert "booquad_ota" in text
    assert ".subckt booquad_gmcell " not in text


@pytest.mark.parametrize("text", ["", SCHEMATIC.replace(".ends booquad_gmcell\n", ".ends\n"),
                                  SCHEMATIC + SCHEMATIC])
def test_a_garbled_schematic_is_refused(text):
    with pytest.raises(ValueError):
        gmcell.renamed_schematic(text)


def test_deck_drives_both_cells_alike(tmp_path):
    text = gmcell.deck(tmp_path / "header.spice", tmp_path / "cells.spice",
                       tmp_path / "schematic.spice")
    assert text.count("booquad_gmcell_schematic\n") == 1
    assert text.count(" booquad_gmcell\n") == 1
    assert "vdrivep drivep vcm dc 0 ac 0.5" in text and "vdriven driven vcm dc 0 ac -0.5" in text
