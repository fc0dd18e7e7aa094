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
    assert len(inner) == 2 * (strips - 2)
    ends = Counter(net for pair in heads for net in pair if net not in inner)
    assert ends == {"sp4a": 1, "sn4a": 1, "midp4a": 1, "midn4a": 1, "halfp4a": 2, "halfn4a": 2}
    mirrored, _ = layout.slice_block("4a", "np")
    assert mirrored == heads[::-1]


def test_the_tuning_stack_taps_each_slice_half_after_its_outer_strips():
    print("slice tuning taps", flush=True)
    heads, _ = layout.slice_block("2b", "pn")
    outer = layout.SLICE_OUTER
    assert "halfp2b" in heads[outer - 1] and "halfp2b" in heads[outer]
    assert "halfn2b" in heads[-outer] and "halfn2b" in heads[-outer - 1]


def resistance(heads, first, last):
    """Resistance between two nets of a network of unit strips, by nodal analysis."""
    nets = sorted({net for pair in heads for net in pair} - {last})
    index = {net: position for position, net in enumerate(nets)}
    size = len(nets)
    matrix = [[0.0] * size for _ in range(size)]
    for a, b in heads:
        for one, other in ((a, b), (b, a)):
            if one in index:
                matrix[index[one]][index[one]] += 1
                if other in index:
                    matrix[index[one]][index[other]] -= 1
    current = [0.0] * size
    current[index[first]] = 1.0
    # solve by Gaussian elimination
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        current[column], current[pivot] = current[pivot], current[column]
        for row in range(size):
            if row != column and matrix[row][column]:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [x - factor * y for x, y in zip(matrix[row], matrix[column])]
                current[row] -= factor * current[column]
    return current[index[first]] / matrix[index[first]][index[first]]


@pytest.mark.parametrize("side", "pn")
def test_fixed_blocks_are_3_4_and_3_2_of_a_strip(side):
    print(f"fixed networks, {side} half", flush=True)
    outer, outer_inner = layout.fixed_block(side, "outer")
    segment, segment_inner = layout.fixed_block(side, "segment")
    assert resistance(outer, f"fs{side}", f"fhalf{side}") == pytest.approx(3 / 4)
    assert resistance(segment, f"fhalf{side}", f"fm{side}") == pytest.approx(3 / 2)
    assert len(outer) + len(segment) == len(layout.INSTANCES["fixed_degen"]) // 2
    for heads, inner in ((outer, outer_inner), (segment, segment_inner)):
        for net in inner:
            for end in (0, 1):
                sides = [index for index, pair in enumerate(heads) if pair[end] == net]
                if sides:
                    assert sides == list(range(sides[0], sides[-1] + 1))
                    assert not any(pair[1 - end] == net for pair in heads)


def test_degeneration_row_mirrors_with_p_and_n_swapped():
    print("degeneration row arrangement", flush=True)
    row = layout.DEGENERATION
    assert sorted(name for name, _ in row) == sorted(layout.SLICES)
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


def test_pair_rows_draw_every_finger_of_the_fixed_pair():
    print("fixed pair fingers", flush=True)
    for unit in "ab":
        gates = len(layout.PAIR_UNITS[unit][1])
        count = sum(row[1].split().count(unit) for row in layout.PAIR_ROWS)
        assert count * gates == layout.PAIR_FINGERS
    assert len(layout.INSTANCES["pair"]) == 2 * layout.PAIR_FINGERS


def test_slice_tail_rows_hold_every_stack_once():
    print("slice tail rows", flush=True)
    groups = [group for row in layout.SLICE_TAIL_ROWS for group in row]
    assert len(groups) == len(set(groups))
    assert sorted(group for group in groups if group in layout.SLICES) == sorted(layout.SLICES)
    replica = [group for group in groups if group not in layout.SLICES]
    assert 2 * len(replica) == layout.REPLICA_STACKS
    tops = []
    for group in groups:
        stacks = layout.slice_tail_strips(group) if group in layout.SLICES else layout.replica_tail_strips(group)
        drains = [drain for drain, _ in stacks]
        assert drains in ([f"sp{group}", f"sn{group}"], ["reptail", "reptail"])
        tops += [top for _, top in stacks]
    assert len(tops) == len(set(tops)) == 2 * len(layout.SLICES) + layout.REPLICA_STACKS
