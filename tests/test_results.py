# Datasheet tables from the sign-off table

from pathlib import Path

import pytest

from booquad import results

CASES = Path(__file__).parent / "cases"


def test_rows_keep_escaped_bars():
    rows = results.read_table(CASES / "signoff_table.md")
    assert [row["Unit"] for row in rows] == ["", "LSB", "%"]
    assert rows[1]["Row"].startswith("landed capacitor code against the crossing of \\|BP\\|")
    assert rows[1]["Least"] == "0.000828"


def test_unmeasured_row_prints_dashes():
    rows = results.read_table(CASES / "signoff_table.md")
    text = results.rst_table("caption", rows[2:])
    assert "     - -" in text
    assert "not measured" in text


def test_other_columns_are_refused(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit |\n|---|---|\n| a | b |\n")
    with pytest.raises(ValueError, match="columns"):
        results.read_table(path)
