import io
import math

import pytest

from booquad import crossings, kit, mismatch, spice


def test_crossings_are_corners_with_their_own_files():
    assert set(kit.SIGNOFF_CORNERS) <= set(kit.CORNERS)
    assert set(kit.CROSSINGS) <= set(kit.CORNERS)
    text = kit.header("ff_125C_1v62")
    assert "parameters_fet_ff.spice" in text and "res_low__cap_low.spice" in text
    assert ".temp 125" in text and ".param vdd=1.62" in text
    text = kit.header("ss_lrc_n40C_1v62")
    assert "parameters_fet_ss.spice" in text and "res_low__cap_low.spice" in text
    assert ".temp -40" in text and ".param vdd=1.62" in text
    text = kit.header("ff_hrc_n40C_1v98")
    assert "parameters_fet_ff.spice" in text and "res_high__cap_high.spice" in text
    assert ".temp -40" in text and ".param vdd=1.98" in text


def test_bench_rows_judge_each_figure():
    print("rows of one block bench: met, missed, recorded, not printed")
    limits = {"branch_min_ratio": crossings.Limit(1 / 3, None, "a third"),
              "static_cm_error": crossings.Limit(-3, 3, "3 mV"),
              "branch_quiescent_uA": crossings.RECORDED,
              "cm_overshoot": crossings.Limit(None, 20, "20 %")}
    figures = {"branch_min_ratio": 0.42, "static_cm_error": -16.0, "branch_quiescent_uA": 40.5}
    rows = crossings.bench_rows("ff_125C_1v62", "gmcell_dc", limits, figures)
    status = {row["figure"]: row["status"] for row in rows}
    assert status == {"branch_min_ratio": "met", "static_cm_error": "missed",
                      "branch_quiescent_uA": "recorded", "cm_overshoot": "failed to run"}
    assert rows[1]["value"] == "-16" and rows[1]["low"] == "-3" and rows[1]["high"] == "3"
    assert "not printed" in rows[3]["note"]


def test_bench_rows_keep_the_error_of_a_deck_that_fails():
    limits = {"pole_mhz": crossings.Limit(20, None, "20 MHz")}
    rows = crossings.bench_rows("ss_n40C_1v62", "buffer_ac", limits, {},
                                "SpiceError: ngspice exited 1")
    assert rows[0]["status"] == "failed to run"
    assert rows[0]["value"] == "" and rows[0]["note"] == "SpiceError: ngspice exited 1"


def test_stage_keeps_reached_figures_and_the_error_of_the_rest():
    figures, errors = {}, {}

    def step():
        figures["f3db_mhz"] = 0.99
        raise RuntimeError("fit failed")

    crossings.stage(figures, errors, ["f3db_mhz", "pole_q"], step)
    assert figures == {"f3db_mhz": 0.99}
    assert errors == {"pole_q": "RuntimeError: fit failed"}


def test_prefixed_stream_marks_whole_lines():
    stream = io.StringIO()
    prefixed = crossings.Prefixed("tt_27C_1v80 seed 1001", stream)
    prefixed.write("cap_code = 14\nq_co")
    prefixed.write("de = 3\n")
    assert stream.getvalue() == ("tt_27C_1v80 seed 1001: cap_code = 14\n"
                                 "tt_27C_1v80 seed 1001: q_code = 3\n")


def summary(samples, figure):
    rows = mismatch.summary_rows("ss_n40C_1v62", samples)
    return {row["sample"]: row for row in rows if row["figure"] == figure}


@pytest.mark.parametrize("levels", [(0.90, 0.86), (0.86, 0.90)])
def test_summary_takes_mean_sigma_and_worst_in_either_order(levels):
    samples = {1001: ({"node1_cm_v": levels[0]}, {}), 1002: ({"node1_cm_v": levels[1]}, {})}
    rows = summary(samples, "node1_cm_v")
    assert float(rows["mean"]["value"]) == pytest.approx(0.88)
    assert float(rows["sigma"]["value"]) == pytest.approx(0.02 * math.sqrt(2), rel=1e-5)
    worst_seed = 1001 if levels[0] == 0.86 else 1002
    assert float(rows["worst"]["value"]) == pytest.approx(0.86)
    assert rows["worst"]["note"].startswith(f"seed {worst_seed};")
    assert rows["worst"]["status"] == "met"

    # mean - 3 sigma is 0.795 V, below the 0.85 V end
    assert float(rows["3 sigma"]["value"]) == pytest.approx(0.88 - 0.06 * math.sqrt(2), rel=1e-5)
    assert rows["3 sigma"]["status"] == "missed"


def test_summary_counts_misses_and_failures():
    samples = {1001: ({"thd_dbc": -52.0}, {}), 1002: ({"thd_dbc": -44.0}, {}),
               1003: ({}, {"thd_dbc": "SpiceError: timestep too small"})}
    rows = summary(samples, "thd_dbc")
    assert rows["worst"]["status"] == "missed"
    assert float(rows["worst"]["value"]) == -44.0
    assert "2 of 3 samples ran, 1 missed" in rows["worst"]["note"]

    samples[1002] = ({"thd_dbc": -50.0}, {})
    rows = summary(samples, "thd_dbc")
    assert rows["worst"]["status"] == "failed to run"


def test_summary_of_a_figure_without_limit_takes_the_largest_magnitude():
    samples = {1001: ({"output_offset_mv": 7.8}, {}), 1002: ({"output_offset_mv": -12.1}, {})}
    rows = summary(samples, "output_offset_mv")
    assert float(rows["worst"]["value"]) == -12.1
    assert rows["worst"]["status"] == "recorded"
    assert "3 sigma" not in rows


def test_summary_fails_with_fewer_than_two_samples():
    samples = {1001: ({"pole_q": 0.72}, {}), 1002: ({}, {"pole_q": "TrimError: code 31"})}
    rows = summary(samples, "pole_q")
    assert list(rows) == ["worst"]
    assert rows["worst"]["status"] == "failed to run"


def test_sample_rows_keep_errors():
    rows = mismatch.sample_rows("tt_27C_1v80", 1001, {"cap_code": 30},
                                {"q_code": "TrimError: q_code search ended at code 7"})
    status = {row["figure"]: (row["status"], row["note"]) for row in rows}
    assert status["cap_code"] == ("missed", "")
    assert status["q_code"] == ("failed to run", "TrimError: q_code search ended at code 7")
    assert status["thd_dbc"] == ("failed to run", "not measured")
    assert len(rows) == len(mismatch.LIMITS)


class BrokenSession:
    def __init__(self, *args, **kwargs):
        raise spice.SpiceError("ngspice session ended before answering")


def test_a_crossing_that_cannot_run_fails_every_figure(monkeypatch):
    monkeypatch.setattr(crossings.netlist, "context", lambda *args, **kwargs: None)
    monkeypatch.setattr(crossings, "FilterSession", BrokenSession)
    rows = crossings.run_filter("ff_hrc_n40C_1v98")
    assert rows and all(row["status"] == "failed to run" for row in rows)
    assert all("session ended" in row["note"] for row in rows)
    limits = {row["figure"]: row["low"] for row in rows}
    assert limits["f3db_mhz"] == "0.96"
    assert limits["tune_code_room"] == "4"


def test_a_sample_that_cannot_run_fails_every_figure(monkeypatch):
    monkeypatch.setattr(mismatch.netlist, "context", lambda *args, **kwargs: None)
    monkeypatch.setattr(mismatch, "FilterSession", BrokenSession)
    figures, errors = mismatch.run_sample("tt_27C_1v80", 1001)
    assert figures == {}
    assert set(errors) == set(mismatch.LIMITS)
    rows = mismatch.sample_rows("tt_27C_1v80", 1001, figures, errors)
    assert all(row["status"] == "failed to run" for row in rows)


def test_a_figure_that_is_not_finite_failed_to_run():
    entry = crossings.row("ss_n40C_1v62", "response", "pole_q",
                          crossings.Limit(0.657, 0.757, "Q"), float("inf"))
    assert entry["status"] == "failed to run" and "not a finite number" in entry["note"]
