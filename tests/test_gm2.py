import re
from pathlib import Path

import pytest

from booquad import gm2, spice

CASES = Path(__file__).parent / "cases"


def parts():
    # split the cut-down schematic into one text per subcircuit
    text = (CASES / "gm2_parts.spice").read_text()
    pattern = re.compile(r"^\.subckt (\S+).*?^\.ends \1\n", re.MULTILINE | re.DOTALL)
    return {match.group(1): match.group(0) for match in pattern.finditer(text)}


def test_schematic_and_parts_are_renamed_together():
    text = gm2.renamed_schematic(parts())
    assert ".subckt booquad_gm2_schematic vdd vss" in text
    assert "q_code0 pbias nbias vtune booquad_gm2_slice_schematic\n" in text
    assert "nbias booquad_cmfb_schematic\n" in text
    assert ".ends booquad_gm2_slice_schematic" in text
    assert ".subckt booquad_cmfb_schematic vdd" in text
    assert not re.search(r"\bbooquad_gm2\b", text)
    assert not re.search(r"\bbooquad_gm2_slice\b", text)


@pytest.mark.parametrize("change", [
    lambda texts: {},
    lambda texts: dict(texts, booquad_gm2_slice=""),
    lambda texts: dict(texts, booquad_gm2=texts["booquad_gm2"].replace(".ends booquad_gm2\n", ".ends\n")),
    lambda texts: dict(texts, booquad_cmfb=texts["booquad_cmfb"] * 2),
])
def test_a_garbled_schematic_is_refused(change):
    with pytest.raises(ValueError):
        gm2.renamed_schematic(change(parts()))


@pytest.mark.parametrize("code, levels", [(0, ["1.8", "1.8", "1.8"]), (5, ["0", "1.8", "0"]),
                                          (7, ["0", "0", "0"])])
def test_a_set_bit_takes_its_pin_to_the_supply(code, levels):
    lines = gm2.code_steps(code, 1.8)
    assert lines == [f"alter vcode{bit} dc = {level}" for bit, level in enumerate(levels)]


def test_deck_drives_both_cells_alike_at_every_code(tmp_path):
    print("deck at every q code and tuning level", flush=True)
    text = gm2.deck(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "schematic.spice", 1.62)
    assert text.startswith("* gm2 transconductance")
    assert text.count(" vtune_schematic booquad_gm2_schematic\n") == 1
    assert text.count(" vtune_drawn booquad_gm2\n") == 1
    assert text.count("booquad_bias\n") == 2
    assert text.count(" vtlevel vtune_") == 2
    assert text.count("ac lin 1 10k 10k") == 8 * len(gm2.TUNE_LEVELS)
    assert "alter vcode2 dc = 1.62" in text
    for overdrive in (0.0325, 0.13, 0.512):
        assert f"alter vvtoverdrive dc = {overdrive}" in text
    for tune in (0, 64, 127):
        for code in range(8):
            for tag in ("drawn", "schematic"):
                name = f"code{code}_tune{tune}_gm_{tag}_us"
                assert f"echo {name} = $&{name}" in text
    assert text.rstrip().endswith(".end")


def test_worst_error_is_taken_over_the_codes():
    figures = spice.read_figures((CASES / "gm2_gm_output.txt").read_text())
    assert gm2.worst_error(figures) == pytest.approx(100 * (300.6 / 297.69 - 1))


def test_a_missing_code_fails():
    figures = spice.read_figures((CASES / "gm2_gm_output.txt").read_text())
    del figures["code3_tune127_gm_schematic_us"]
    with pytest.raises(ValueError, match="code3_tune127_gm_schematic_us"):
        gm2.worst_error(figures)


def test_a_dead_schematic_fails():
    figures = spice.read_figures((CASES / "gm2_gm_output.txt").read_text())
    figures["code6_tune0_gm_schematic_us"] = 0.0
    with pytest.raises(ValueError, match="q code 6 and tuning code 0"):
        gm2.worst_error(figures)
