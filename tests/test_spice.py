import pytest

from booquad import kit, spice
from booquad.filtersim import code_params


def test_read_figures_takes_name_number_lines():
    text = "noise\nf3db_mhz = 0.99968\n  pole_q = 7.27e-01 \nbad = nan\nnote: x = 1 2\n"
    assert spice.read_figures(text) == {"f3db_mhz": 0.99968, "pole_q": 0.727}


def test_read_table_columns(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" 1.0e3 0.5 -0.1\n 1.0e6 0.25 -0.3\n")
    scale, real, imag = spice.read_table(path, 3)
    assert scale == (1e3, 1e6)
    assert imag == (-0.1, -0.3)


@pytest.mark.parametrize("text", ["", "1 2 3\n4 5\n", "1 2 x\n", "1 2\n3 4\n"])
def test_read_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.read_table(path, 3)


def test_error_lines_fail_a_run():
    with pytest.raises(spice.SpiceError):
        spice._check("Error: no such vector onoise_spectrum", "session")
    with pytest.raises(spice.SpiceError):
        spice._check("doAnalyses: TRAN:  Timestep too small; time = 1e-06", "session")
    spice._check("Warning: IKR too small - model effect disabled!", "session")
    spice._check("tail_error_pct = -0.2", "session")


@pytest.mark.parametrize("line", [
    "/run/tt_27c_1v80/booquad_trim.vvp: Unable to open input file.",
    "This VVP simulation has already run and can not be reused",
    "Instance: aregister   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.",
])
def test_cosim_failures_fail_a_run(line):
    with pytest.raises(spice.SpiceError):
        spice._check(line, "session")


def test_code_params_bits_and_range():
    params = code_params(14, 3)
    assert [params[f"cap_b{bit}"] for bit in range(5)] == [0, 1, 1, 1, 0]
    assert [params[f"q_b{bit}"] for bit in range(3)] == [1, 1, 0]
    with pytest.raises(ValueError):
        code_params(32, 0)
    with pytest.raises(ValueError):
        code_params(0, 8)


def test_header_names_corner_files():
    text = kit.header("ss_125C_1v62")
    assert "parameters_fet_ss.spice" in text
    assert "res_high__cap_high.spice" in text
    assert ".temp 125" in text and ".param vdd=1.62" in text
    assert ".param MC_MM_SWITCH=0" in text
    assert ".param MC_MM_SWITCH=1" in kit.header("tt_27C_1v80", seed=3)


def test_header_refuses_unknown_corner():
    with pytest.raises(ValueError):
        kit.header("nokit_27C_1v80")
