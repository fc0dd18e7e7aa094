from pathlib import Path

import pytest

from booquad import arrays

CASES = Path(__file__).parent / "cases"
ARRAYS = """\
* booquad capacitor arrays C1 and C2
.subckt booquad_arrays c1p c1n c2p c2n vss cap_code0 cap_code1 cap_code2 cap_code3 cap_code4
xc1 c1p c1n vss cap_code0 cap_code1 cap_code2 cap_code3 cap_code4 booquad_capbank
xc2 c2p c2n vss cap_code0 cap_code1 cap_code2 cap_code3 cap_code4 booquad_capbank
.ends booquad_arrays
"""
CAPBANK = (".subckt booquad_capbank outp outn vss\n"
           "xfixedp1 outp vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65\n.ends booquad_capbank\n")
INSIDE = ".subckt booquad_capbank_inside outp outn vss\ncbottomp outp vss 136f\n.ends booquad_capbank_inside\n"
TEXTS = {"booquad_arrays": ARRAYS, "booquad_capbank": CAPBANK, "booquad_capbank_inside": INSIDE}


def test_schematic_and_parts_are_renamed_together():
    text = arrays.renamed_schematic(TEXTS)
    assert ".subckt booquad_arrays_schematic c1p c1n" in text
    assert text.count("cap_code4 booquad_capbank_schematic\n") == 2
    assert ".subckt booquad_capbank_schematic outp outn vss" in text
    assert ".subckt booquad_capbank_inside_schematic outp" in text
    assert "booquad_capbank_schematic_inside" not in text


@pytest.mark.parametrize("texts", [
    {},
    dict(TEXTS, booquad_capbank=""),
    dict(TEXTS, booquad_arrays=ARRAYS.replace(".ends booquad_arrays\n", ".ends\n")),
    dict(TEXTS, booquad_capbank_inside=INSIDE + INSIDE),
])
def test_a_garbled_schematic_is_refused(texts):
    with pytest.raises(ValueError):
        arrays.renamed_schematic(texts)


def test_deck_drives_one_array_at_a_time(tmp_path):
    text = arrays.deck(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "schematic.spice")
    assert text.count(" booquad_arrays\n") == 2
    assert text.count(" booquad_arrays_schematic\n") == 2
    assert "vdrawn1_1p drawn1_1p 0 dc 0.9 ac 0.5\n" in text
    assert "vdrawn1_1n drawn1_1n 0 dc 0.9 ac 0.5 180\n" in text
    assert "vdrawn1_2p drawn1_2p 0 dc 0.9 ac 0\n" in text
    assert "vschematic2_2n schematic2_2n 0 dc 0.9 ac 0.5 180\n" in text
    assert text.count("booquad_capbank_inside_schematic\n") == 4
    assert "while code < 32" in text
    for bit in range(5):
        assert f"vcode{bit} cap_code{bit} 0 dc 0\n" in text


def test_codes_are_read_and_the_worst_ratio_found():
    codes = arrays.read_codes((CASES / "arrays_ratio.log").read_text())
    assert sorted(codes) == list(range(32))
    assert codes[7]["c1_drawn"] == pytest.approx(30.065)
    assert arrays.ratio_error_pct(codes) == pytest.approx(100 * (30.065 / 30.02 - 1), rel=1e-9)
    assert arrays.c_error_pct(codes) == pytest.approx(100 * (25.4 / 22.7 - 1), rel=1e-9)


def test_a_missing_code_is_refused():
    text = (CASES / "arrays_ratio.log").read_text().replace("arrays_code 31 ", "arrays_code x ")
    with pytest.raises(ValueError, match="31"):
        arrays.read_codes(text)


@pytest.mark.parametrize("value", ["nan", "-1.5", "0"])
def test_a_capacitance_that_is_not_positive_is_refused(value):
    text = (CASES / "arrays_ratio.log").read_text().replace("arrays_code 4 28.04 ",
                                                            f"arrays_code 4 {value} ")
    with pytest.raises(ValueError):
        arrays.read_codes(text)


def test_plate_overlap_counts_only_each_output_over_its_own_bottom_plates():
    text = "\n".join([
        ".subckt booquad_arrays c1p c1n c2p c2n vss",
        "C0 c1p xc1_bottom4p 4.96e-13",
        "C1 xc2_bottom0n c2n 6.2e-14",
        "C2 c1p xc1_bottom4n 1e-12",
        "C3 c1n vss 3e-13",
        ".ends",
    ])
    assert arrays.plate_overlap_ff(text) == pytest.approx(558 / 124)
    with pytest.raises(ValueError):
        arrays.plate_overlap_ff("C3 c1n vss 3e-13")
