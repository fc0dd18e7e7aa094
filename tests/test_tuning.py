import pytest

from booquad import tuning
from booquad.filtersim import MID_TUNE_CODE, TOP_TUNE_CODE, tune_params


def rising(target):
    return lambda code: code - target


def test_nearest_code_lands_on_the_crossing():
    assert tuning.nearest_code(rising(37.4)) == 37
    assert tuning.nearest_code(rising(37.6)) == 38
    assert tuning.nearest_code(rising(100.2)) == 100


def test_nearest_code_stops_at_both_ends():
    assert tuning.nearest_code(rising(-5)) == 0
    assert tuning.nearest_code(rising(200)) == TOP_TUNE_CODE


def test_room_counts_to_the_nearer_end():
    assert tuning.TunePoint(3, 200.0, 200.0).room == 3
    assert tuning.TunePoint(120, 200.0, 200.0).room == TOP_TUNE_CODE - 120
    assert tuning.TunePoint(MID_TUNE_CODE, 200.0, 200.0).room == MID_TUNE_CODE - 1


def test_step_figures_of_a_known_law():
    # Steps of 1 % then 2 %: largest 2, smallest 1, adjacent ratio 2
    gms = [100.0, 101.0, 103.02]
    largest, smallest, ratio = tuning.step_figures(gms, 0, 2)
    assert largest == pytest.approx(2.0)
    assert smallest == pytest.approx(1.0)
    assert ratio == pytest.approx(2.0)
    # The same steps in the other order give the same ratio
    gms = [100.0, 102.0, 103.02]
    assert tuning.step_figures(gms, 0, 2)[2] == pytest.approx(2.0)


def test_step_figures_refuse_a_step_that_falls():
    with pytest.raises(ValueError, match="does not rise"):
        tuning.step_figures([100.0, 101.0, 100.5], 0, 2)


def test_tune_params_carry_the_code_bit_by_bit():
    assert tune_params(MID_TUNE_CODE) == {f"tune_b{bit}": int(bit == 6) for bit in range(7)}
    assert tune_params(5)["tune_b0"] == 1 and tune_params(5)["tune_b2"] == 1
    with pytest.raises(ValueError):
        tune_params(TOP_TUNE_CODE + 1)
