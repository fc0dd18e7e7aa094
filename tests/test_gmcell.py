import pytest

from booquad import gmcell

GMCELL = """\
* booquad gm cell
.subckt booquad_gmcell vdd vss inp inn outp outn senp senn vcm pbias pcas ncas nbias ntail vtune
xota vdd vss inp inn outp outn cmfb pbias pcas ncas nbias ntail vtune booquad_ota
xcmfb vdd vss senp senn vcm cmfb nbias booquad_cmfb
.ends booquad_gmcell
"""
OTA = ".subckt booquad_ota a b\nxinp a b sky130_fd_pr__nfet_01v8_lvt w=40 l=1\n.ends booquad_ota\n"
CMFB = ".subckt booquad_cmfb a b\nxdiode a b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5\n.ends booquad_cmfb\n"
TEXTS = {"booquad_gmcell": GMCELL, "booquad_ota": OTA, "booquad_cmfb": CMFB}


def test_schematic_and_parts_are_renamed_together():
    text = gmcell.renamed_schematic(TEXTS)
    assert ".subckt booquad_gmcell_schematic vdd vss" in text
    assert ".ends booquad_gmcell_schematic" in text
    assert "vtune booquad_ota_schematic\n" in text
    assert "nbias booquad_cmfb_schematic\n" in text
    assert ".subckt booquad_ota_schematic a b" in text
    assert "sky130_fd_pr__nfet_01v8_lvt" in text
    assert "booquad_gmcell " not in text and "booquad_ota\n" not in text


@pytest.mark.parametrize("texts", [
    {},
    dict(TEXTS, booquad_ota=""),
    dict(TEXTS, booquad_gmcell=GMCELL.replace(".ends booquad_gmcell\n", ".ends\n")),
    dict(TEXTS, booquad_cmfb=CMFB + CMFB),
])
def test_a_garbled_schematic_is_refused(texts):
    with pytest.raises(ValueError):
        gmcell.renamed_schematic(texts)


def test_deck_drives_both_cells_alike(tmp_path):
    text = gmcell.deck(tmp_path / "header.spice", tmp_path / "cells.spice",
                       tmp_path / "schematic.spice")
    assert text.count("booquad_gmcell_schematic\n") == 1
    assert text.count(" booquad_gmcell\n") == 1
    assert "vdrivep drivep vcm dc 0 ac 0.5" in text and "vdriven driven vcm dc 0 ac -0.5" in text


@pytest.mark.parametrize("code, volts", [(0, 0.0325), (32, 0.065), (64, 0.13), (96, 0.26), (127, 0.5119)])
def test_overdrive_follows_the_law(code, volts):
    assert gmcell.overdrive(code) == pytest.approx(volts, abs=1e-4)


def test_adjacent_steps_stay_within_two_to_one():
    steps = [gmcell.overdrive(code + 1) / gmcell.overdrive(code) - 1 for code in range(127)]
    assert min(steps) > 0
    assert max(steps) / min(steps) <= 2


def test_deck_tunes_each_cell_through_its_own_level(tmp_path):
    text = gmcell.deck(tmp_path / "header.spice", tmp_path / "cells.spice",
                       tmp_path / "schematic.spice")
    for tag in ("drawn", "schematic"):
        assert f"rvtune_{tag} vtlevel_{tag} vtune_{tag} 100k" in text
        assert f"xvtthreshold_{tag} vtthreshold_{tag} vtthreshold_{tag} vtsource_{tag} 0" in text
        assert text.count(f"alter vvtoverdrive_{tag} dc = ") == len(gmcell.CODES)
    for code in gmcell.CODES:
        assert f"echo gm_drawn_code{code}_us" in text and f"echo gm_schematic_code{code}_us" in text
