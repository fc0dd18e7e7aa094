import re
from collections import Counter
from pathlib import Path

from booquad import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CIRCUIT = ROOT / "circuits" / "booquad_tune_dac.spice"
BENCHES = ROOT / "benches" / "blocks"


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def devices():
    rows = {}
    for line in joined_lines(CIRCUIT.read_text()):
        if line.startswith("x"):
            words = line.split()
            model = next(word for word in words if word.startswith("sky130_fd_pr__"))
            position = words.index(model)
            params = dict(word.split("=") for word in words[position + 1:])
            rows[words[0]] = (words[1:position], model, params)
    return rows


def test_ports_follow_the_top_level_instance():
    print("checking the port order against circuits/booquad.spice", flush=True)
    ports = re.search(r"^\.subckt booquad_tune_dac (.*)$", CIRCUIT.read_text(), re.MULTILINE).group(1)
    top = joined_lines((ROOT / "circuits" / "booquad.spice").read_text())
    instance = next(line for line in top if line.startswith("xdac "))
    assert instance.split()[1:-1] == ports.split()
    assert instance.split()[-1] == "booquad_tune_dac"


def test_every_mantissa_unit_is_one_device():
    print("counting the mantissa units", flush=True)
    units = {name: row for name, row in devices().items() if row[0][1] == "mirror"}
    sizes = {(row[2]["w"], row[2]["l"]) for row in units.values()}
    assert sizes == {("0.84", "8")}
    drains = Counter(row[0][0] for row in units.values())
    assert drains["bus"] == 32
    assert drains["mirror"] == 8
    for bit in range(5):
        assert drains[f"group{bit}"] == 2 ** bit


def test_string_taps_double():
    print("walking the string from the threshold node", flush=True)
    strips = {row[0][0]: row for name, row in devices().items() if name.startswith("xstring")}
    assert len(strips) == 16
    assert len({(row[2]["w"], row[2]["l"]) for row in strips.values()}) == 1
    node, count, taps = "threshold", 0, {}
    while node in strips:
        node = strips[node][0][1]
        count += 1
        taps[node] = count
    assert taps["tap1"] == 2 and taps["tap2"] == 4 and taps["tap4"] == 8 and taps["vtune"] == 16


def test_each_exponent_selects_its_own_tap():
    print("decoding the exponent", flush=True)
    rows = devices()
    select = {row[0][2]: row[0][1] for name, row in rows.items() if name.startswith("xselect")}
    assert select == {"tap1": "select0b", "tap2": "select1b", "tap4": "select2b", "vtune": "select3b"}
    for exponent in range(4):
        inputs = sorted(row[0][1] for name, row in rows.items()
                        if name.startswith(f"xnandselect{exponent}bp"))
        high = ["tune_code5" if exponent & 1 else "code5b", "tune_code6" if exponent & 2 else "code6b"]
        assert inputs == sorted(high)


def test_every_mosfet_has_junctions():
    print("checking junction areas", flush=True)
    for name, (_, model, params) in devices().items():
        if "fet" in model:
            assert {"ad", "as", "pd", "ps"} <= set(params), name


def test_benches_print_the_figures():
    print("reading the block benches", flush=True)
    codes = (BENCHES / "tune_dac_codes.sp").read_text()
    for name in ["smallest_step_mv", "largest_step_ratio", "dac_power_uw", "vtune_disabled_mv",
                 "vov_code64_mv", "law_holds_to_code"]:
        assert re.search(rf"^print .*\b{name}\b", codes, re.MULTILINE), name
    step = (BENCHES / "tune_dac_step.sp").read_text()
    for name in ["settle_unit_us", "overshoot_unit_pct", "settle_up_us", "overshoot_up_pct"]:
        assert re.search(rf"^print .*\b{name}\b", step, re.MULTILINE), name


def test_a_recorded_run_reads_as_plain_figures():
    print("reading a recorded tt run", flush=True)
    figures = spice.read_figures((CASES / "tune_dac_codes_tt.txt").read_text())
    assert not [name for name in figures if "." in name]
    assert figures["smallest_step_mv"] > 0
    assert figures["largest_step_ratio"] <= 2
    assert figures["dac_power_uw"] <= 5
