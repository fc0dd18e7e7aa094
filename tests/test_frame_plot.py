# Timing figure's reading of the register's VCD

from pathlib import Path

import pytest

from booquad import frame_plot

CASES = Path(__file__).parent / "cases"


def test_changes_in_nanoseconds():
    changes, end = frame_plot.read_vcd(CASES / "frame_dump.txt")
    assert end == 150.0
    assert changes["rst_n"] == [(0.0, "1"), (25.0, "0")]
    assert changes["cap_code"][-1] == (25.0, "1101")
    assert changes["sclk"][-1] == (150.0, "1")


def test_signal_without_changes_is_refused(tmp_path):
    text = (CASES / "frame_dump.txt").read_text().replace("1'\n", "")
    text = text.replace("0'\n", "")
    path = tmp_path / "frame_dump.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match="sclk"):
        frame_plot.read_vcd(path)
