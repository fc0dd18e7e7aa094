import sys
from collections import Counter
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import booquad_arrays as layout  # noqa: E402

CELLS = layout.c1_cells()
CENTRE = ((layout.COLUMNS - 1) / 2, (layout.ROWS - 1) / 2)


def groups(cells):
    found = {}
    for column, row, kind, top, bottom in cells:
        group = bottom[:-1] if kind == "unit" else kind
        found.setdefault(group, []).append((column, row))
    return found


def centroid(places):
    return (sum(column for column, _ in places) / len(places),
            sum(row for _, row in places) / len(places))


def test_c1_and_its_turned_copy_fill_the_grid_once():
    taken = [(column, row) for column, row, *_ in CELLS]
    turned = [layout.turned(column, row) for column, row in taken]
    assert len(set(taken)) == len(taken) == layout.COLUMNS * layout.ROWS // 2
    assert not set(taken) & set(turned)


def test_unit_counts_follow_the_bit_weights():
    counts = Counter((kind, top, bottom) for _, _, kind, top, bottom in CELLS)
    for bit in range(layout.BITS):
        for side in "pn":
            assert counts[("unit", f"out{side}", f"bottom{bit}{side}")] == 2 ** bit
    assert counts[("float", "outp", "outn")] == counts[("float", "outn", "outp")] == 8
    assert counts[("fixed", "outp", "vss")] == counts[("fixed", "outn", "vss")] == 2
    assert counts[("dummy", "vss", "vss")] == 2


@pytest.mark.parametrize("group", ["bottom1", "bottom2", "bottom3", "bottom4", "float", "fixed"])
def test_every_group_of_c1_and_c2_is_centred(group):
    places = groups(CELLS)[group]
    assert centroid(places) == pytest.approx(CENTRE)
    assert centroid([layout.turned(*place) for place in places]) == pytest.approx(CENTRE)


def test_bit_zero_sits_half_a_row_off_the_centre():
    column, row = centroid(groups(CELLS)["bottom0"])
    assert column == pytest.approx(CENTRE[0])
    assert abs(row - CENTRE[1]) == pytest.approx(0.5)


def test_each_half_column_holds_one_output_and_one_array():
    for column, row, kind, top, _ in CELLS:
        a_column = any(column in pair for pair in layout.A_PAIRS)
        assert (row >= layout.HALF) != a_column
        if kind != "dummy":
            assert top == layout.SPINE_NETS[column]
