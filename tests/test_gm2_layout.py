import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import booquad_gm2 as layout  # noqa: E402

sys.path.remove(str(ROOT / "layout"))

SWAP = {"pn": "np", "np": "pn", "": ""}


@pytest.mark.parametrize("count", [2, 5, 9])
def test_a_series_string_turns_at_alternate_ends(count):
    print(f"series string of {count}", flush=True)
    heads, inner = layout.series("a", "b", count, "s")
    assert len(heads) == count and len(inner) == count - 1
    assert heads[0][0] == "a"
    assert heads[-1][count % 2 == 1] == "b"
    for index, net in enumerate(inner):
        side = 1 if index % 2 == 0 else 0
        assert heads[index][side] == net and heads[index + 1][side] == net


def test_a_slice_block_meets_its_switch_in_the_middle():
    print("slice block", flush=True)
    strips = layout.RESISTORS["slice_degen"][2]
    heads, inner = layout.slice_block("4a", "pn")
    assert len(heads) == 2 * strips
    assert heads[0][0] == "sp4a" and heads[-1][0] == "sn4a"
    assert heads[strips - 1][1] == "midp4a" and heads[strips][1] == "midn4a"
    assert len(inner) == 2 * (strips - 1)
    ends = Counter(net for pair in heads for net in pair if net not in inner)
    assert ends == {"sp4a": 1, "sn4a": 1, "midp4a": 1, "midn4a": 1}
    mirrored, _ = layout.slice_block("4a", "np")
    assert mirrored == heads[::-1]


def test_degeneration_row_mirrors_with_p_and_n_swapped():
    print("degeneration row arrangement", flush=True)
    row = layout.DEGENERATION
    assert sorted(name for name, _ in row if name != "F") == sorted(layout.SLICES)
    middle = len(row) // 2
    assert row[middle][0] == "1"
    for (name, order), (other, other_order) in zip(row[:middle], row[::-1][:middle]):
        assert name[0] == other[0] and SWAP[order] == other_order


def test_tails_and_feet_match_the_unit_counts():
    print("tail rows", flush=True)
    feet = layout.foot_strips()
    assert feet[0] == feet[-1] == "vss"
    for side, count in layout.TAIL_UNITS.items():
        drain, foot = layout.TAIL_NETS[side]
        assert feet.count(foot) == count
        assert sum(len(gates) for unit, _, gates in layout.tail_row_units() if unit == side) == count


def test_source_strings_sit_either_side_of_the_pair():
    print("source resistor strings", flush=True)
    heads, inner = layout.source_heads()
    assert len(heads) == 12
    assert heads[5:7] == [("vdd", "ptopp"), ("vdd", "ptopn")]
    assert [pair[1] for pair in heads].count("reptop") == 2
    assert heads[0][0] == heads[-1][0] == "vdd"
    assert len(inner) == 8
