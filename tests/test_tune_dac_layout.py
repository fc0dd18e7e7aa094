import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import booquad_tune_dac as layout  # noqa: E402

sys.path.remove(str(ROOT / "layout"))

ROWS = layout.array_rows()


def unit_places(rows=ROWS, unit_gate="mirror"):
    places = {}
    for row, cells in enumerate(rows):
        start = 0
        for strips, gates in cells:
            for finger, gate in enumerate(gates):
                if gate == unit_gate:
                    drain = ({strips[finger], strips[finger + 1]} - {"vdd"}).pop()
                    places.setdefault(drain, []).append((start + finger, row))
            start += len(gates)
    return places


def centroid(places):
    return (sum(finger for finger, _ in places) / len(places), sum(row for _, row in places) / len(places))


def test_every_schematic_device_is_drawn_in_a_group():
    print("schematic devices against the drawn groups", flush=True)
    names = [line.split()[0] for line in (ROOT / layout.SCHEMATICS[0]).read_text().splitlines()
             if line.startswith("x")]
    drawn = []
    for group, instances in layout.INSTANCES.items():
        count = layout.RESISTORS.get(group, (0, 0, 1))[2]
        if count > 1:
            drawn += [name + "abcdefgh"[index] for name in instances for index in range(count)]
        else:
            drawn += instances
    assert sorted(drawn) == sorted(names)


def test_unit_counts_follow_the_bit_weights():
    print("unit counts per drain net", flush=True)
    assert layout.drawn_units(ROWS) == layout.UNIT_NETS
    for bit in range(5):
        assert layout.UNIT_NETS[f"group{bit}"] == 2 ** bit
    assert sum(layout.UNIT_NETS.values()) == len(layout.INSTANCES["unit"])


def test_rows_hold_equal_fingers_with_dummies_at_both_ends():
    print("array rows and their dummies", flush=True)
    fingers = sum(len(gates) for _, gates in ROWS[0])
    for cells in ROWS:
        assert sum(len(gates) for _, gates in cells) == fingers
        for strips, gates in cells:
            assert len(strips) == len(gates) + 1
        for strips, gates, finger in ((*cells[0], 0), (*cells[-1], len(cells[-1][1]) - 1)):
            assert strips[finger] == strips[finger + 1] == gates[finger] == "vdd"


def test_the_lone_unit_shares_no_strip_with_a_dummy():
    print("bit 0 unit", flush=True)
    for cells in ROWS:
        for strips, gates in cells:
            for index, net in enumerate(strips):
                if net == "group0":
                    neighbours = gates[max(index - 1, 0):index + 1]
                    assert neighbours == ["mirror"]


@pytest.mark.parametrize("net", ["mirror", "bus", "group1", "group2", "group3", "group4"])
def test_every_group_shares_the_array_centroid(net):
    print(f"centroid of {net}", flush=True)
    centre = ((sum(len(gates) for _, gates in ROWS[0]) - 1) / 2, (len(ROWS) - 1) / 2)
    assert centroid(unit_places()[net]) == pytest.approx(centre)


@pytest.mark.parametrize("gate, net", [("mirror", "core"), ("corefeed", "corefeed")])
def test_the_core_loop_and_reference_share_the_array_centroid(gate, net):
    print(f"centroid of the core's units on {net}", flush=True)
    rows = layout.unit_rows()
    assert rows[1:-1] == ROWS
    centre = ((sum(len(gates) for _, gates in ROWS[0]) - 1) / 2, (len(rows) - 1) / 2)
    assert centroid(unit_places(rows, gate)[net]) == pytest.approx(centre)


def test_the_core_diode_sits_at_the_centroid_of_its_copies():
    print("core diode amid its copies", flush=True)
    places = {"diode": [], "copies": []}
    start = 0
    for strips, gates in layout.core_row():
        for finger, gate in enumerate(gates):
            if gate == "core":
                kind = "diode" if "vss" in strips[finger:finger + 2] else "copies"
                places[kind].append(start + finger)
        start += len(gates)
    fingers = layout.MOS["core"][1] / layout.MOS["core"][3]
    assert len(places["diode"]) == fingers and len(places["copies"]) == 8 * fingers
    assert sum(places["diode"]) / len(places["diode"]) == pytest.approx(
        sum(places["copies"]) / len(places["copies"]))


def test_string_taps_sit_at_powers_of_two():
    print("string taps", flush=True)
    strips = [strip for _, _, order in layout.STRING_TAPS for strip in order]
    assert strips == list(range(1, len(layout.INSTANCES["string"]) + 1))
    reached = 0
    for first, last, order in layout.STRING_TAPS:
        reached += len(order)
        assert last == ("vtune" if reached == 16 else f"tap{reached // 2}")
