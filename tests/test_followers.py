import math
import re
import sys
from pathlib import Path

import pytest

from booquad import followers, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

FOLLOWERS_CELL = """\
* booquad followers
.subckt booquad_followers vdd vss lp_p lp_n bp_p bp_n outp outn bpp bpn ntail observe
xbuffer_outp vdd vss lp_p outp ntail vdd booquad_buffer
.ends booquad_followers
"""
BUFFER = """\
.subckt booquad_buffer vdd vss in out ntail en
xfollower vdd in out out sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5
.ends booquad_buffer
"""
TEXTS = {"booquad_followers": FOLLOWERS_CELL, "booquad_buffer": BUFFER}


def case_figures():
    return spice.read_figures((CASES / "followers_tt.txt").read_text())


def test_schematic_and_buffer_are_renamed_together():
    print("renaming the followers' schematic", flush=True)
    text = followers.renamed_schematic(TEXTS)
    assert ".subckt booquad_followers_schematic vdd vss" in text
    assert ".ends booquad_followers_schematic" in text
    assert "ntail vdd booquad_buffer_schematic\n" in text
    assert ".subckt booquad_buffer_schematic vdd vss in out ntail en" in text
    assert not re.search(r"booquad_(followers|buffer)\b(?!_schematic)", text)


@pytest.mark.parametrize("texts", [
    {},
    dict(TEXTS, booquad_buffer=""),
    dict(TEXTS, booquad_followers=FOLLOWERS_CELL.replace(".ends booquad_followers\n", ".ends\n")),
    dict(TEXTS, booquad_buffer=BUFFER + BUFFER),
])
def test_a_garbled_schematic_is_refused(texts):
    print("refusing a garbled schematic", flush=True)
    with pytest.raises(ValueError):
        followers.renamed_schematic(texts)


def test_deck_treats_both_cells_alike(tmp_path):
    print("writing the deck", flush=True)
    text = followers.deck(tmp_path / "header.spice", tmp_path / "cells.spice",
                          tmp_path / "schematic.spice")
    lines = text.splitlines()
    drawn = [line for line in lines if line.endswith("_drawn") or "_drawn " in line]
    schematic = [line for line in lines if line.endswith("_schematic") or "_schematic " in line]
    assert len(drawn) == len(schematic) > 10
    assert text.count("sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6") == 8
    assert text.count(f" {followers.SOURCE_OHM}\n") == 8
    assert "alter vobserve dc = 0" in text and "alter vdriveobserve dc = 0" in text
    assert text.index("alter vobserve") < text.index("alter vdriveobserve")


def test_deck_follows_the_cell_port_order(tmp_path):
    print("checking the port order against circuits/booquad_followers.spice", flush=True)
    ports = re.search(r"^\.subckt booquad_followers (.*)$",
                      (ROOT / "circuits" / "booquad_followers.spice").read_text(), re.MULTILINE).group(1)
    text = followers.deck(tmp_path / "h", tmp_path / "c", tmp_path / "s")
    line = next(line for line in text.splitlines() if line.startswith("xdrawn "))
    nets = [word.removesuffix("_drawn") for word in line.split()[1:-1]]
    assert nets == ["vdd", "0"] + ports.split()[2:]


def test_every_figure_is_printed_by_the_deck(tmp_path):
    text = followers.deck(tmp_path / "h", tmp_path / "c", tmp_path / "s")
    for name in followers.figure_names():
        assert f"print {name}\n" in text


def test_summary_of_a_recorded_run():
    print("summing up the recorded tt run", flush=True)
    result = followers.summary(case_figures())
    assert result["gain_error_pct"] == pytest.approx(0.0019, abs=1e-4)
    assert result["level_error_mv"] == pytest.approx(0.814, abs=1e-3)
    assert result["followers_off_ua"] == pytest.approx(1.762e-5, rel=1e-3)
    assert result["observation_on_drawn_ua"] == pytest.approx(107.84, abs=0.01)


def test_summary_takes_the_worst_follower():
    figures = case_figures()
    figures["bpn_level_drawn_v"] -= 0.003
    figures["outn_gain_drawn"] *= 0.99
    result = followers.summary(figures)
    assert result["level_error_mv"] == pytest.approx(3.814, abs=1e-3)
    assert result["gain_error_pct"] == pytest.approx(1.0019, abs=1e-3)


def test_an_off_pair_that_draws_current_is_seen():
    figures = case_figures()
    figures["supply_service_drawn_ua"] += 50
    assert followers.summary(figures)["followers_off_ua"] == pytest.approx(50, abs=1e-3)


@pytest.mark.parametrize("change", [
    lambda figures: figures.pop("bpp_gain_schematic"),
    lambda figures: figures.pop("supply_quiet_drawn_ua"),
    lambda figures: figures.update(outp_level_drawn_v=math.nan),
    lambda figures: figures.update(outn_gain_schematic=0.0),
])
def test_a_missing_or_broken_figure_is_refused(change):
    print("refusing an incomplete run", flush=True)
    figures = case_figures()
    change(figures)
    with pytest.raises(ValueError):
        followers.summary(figures)


def test_main_fails_without_the_drawn_cell(tmp_path, monkeypatch, capsys):
    print("running the bench on a netlist without the cell", flush=True)
    (tmp_path / "cells.spice").write_text(".subckt booquad_bias a b\n.ends booquad_bias\n")
    (tmp_path / "header.spice").write_text("* header\n")
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_DIR", tmp_path),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27"),
                        ("SIGNOFF_CORNER", "tt_27C_1v80")):
        monkeypatch.setenv(name, str(value))
    with pytest.raises(SystemExit) as failure:
        followers.main()
    assert failure.value.code not in (0, None)


def test_layout_units_mirror_about_the_middle():
    print("checking the drawn arrangement", flush=True)
    sys.path.insert(0, str(ROOT / "layout"))
    try:
        layout = pytest.importorskip("booquad_followers")
    finally:
        sys.path.remove(str(ROOT / "layout"))
    left = layout.sink_unit("outp", 1)
    right = layout.sink_unit("outn", 2)
    assert [group for group, _, _ in left] == [group for group, _, _ in reversed(right)]
    for (_, strips, gates), (_, mirror, mirror_gates) in zip(left, reversed(right)):
        assert [net and net.replace("outp", "outn") for net in strips] == mirror[::-1]
        assert gates == mirror_gates
    sinks = [strips for group, strips, gates in left if gates[0] == "ntail"]
    assert len(sinks) == 1 and len(sinks[0]) == layout.SINK_UNITS + 1
    gates = {output: gate for _, output, gate in layout.FOLLOWERS}
    assert gates == {"outp": "vdd", "outn": "vdd", "bpp": "observe", "bpn": "observe"}


def test_pocket_rings_cover_the_deep_well_edge():
    sys.path.insert(0, str(ROOT / "layout"))
    try:
        drawing = pytest.importorskip("drawing")
    finally:
        sys.path.remove(str(ROOT / "layout"))
    # n-well over the deep n-well's edge: 1.03 um inside, 0.4 um outside
    assert drawing.RING_DNWELL >= 1.03
    assert drawing.RING_WIDTH - drawing.RING_DNWELL >= 0.4
