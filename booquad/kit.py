"""SKY130 corner headers for runs made outside signoff."""

import os
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
STANDARD_CELLS = (PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
                  / "sky130_fd_sc_hd.spice")

SIGNOFF_CORNERS = {
    "tt_27C_1v80": ("tt", "nom", "nom", 1.80, 27),
    "ss_125C_1v62": ("ss", "high", "high", 1.62, 125),
    "ss_n40C_1v62": ("ss", "high", "high", 1.62, -40),
    "ff_n40C_1v98": ("ff", "low", "low", 1.98, -40),
}

# Crossings within the specification's ranges that the sign-off corners do not hold
CROSSINGS = {
    "ss_n40C_1v62": SIGNOFF_CORNERS["ss_n40C_1v62"],
    "ff_125C_1v62": ("ff", "low", "low", 1.62, 125),
    "ss_lrc_n40C_1v62": ("ss", "low", "low", 1.62, -40),
    "ff_hrc_n40C_1v98": ("ff", "high", "high", 1.98, -40),
    "ss_n40C_1v98": ("ss", "high", "high", 1.98, -40),
}

CORNERS = {**SIGNOFF_CORNERS, **CROSSINGS}

RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def header(corner="tt_27C_1v80", temp=None, vdd=None, seed=None):
    """Return SPICE lines that load the kit's models for a corner.

    The lines follow the combined library's split files, which load
    several times faster than the .lib entry.
    """
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}, expected one of {sorted(CORNERS)}")
    process, res, cap, corner_vdd, corner_temp = CORNERS[corner]
    if not COMBINED.is_dir():
        raise FileNotFoundError(f"kit models not found under {COMBINED}")
    temp = corner_temp if temp is None else temp
    vdd = corner_vdd if vdd is None else vdd
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    mismatch = 0 if seed is None else 1
    lines = [
        f"* {corner}",
        f".param MC_MM_SWITCH={mismatch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
        f".include {COMBINED}/continuous/parameters_res_{res}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rescap}.spice",
        f".include {COMBINED}/rescap/{rescap}__lin.spice",
        f".option seed={seed if seed is not None else 1}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def standard_cells():
    """Include line for the kit's standard cells at transistor level."""
    if not STANDARD_CELLS.is_file():
        raise FileNotFoundError(f"standard cells not found at {STANDARD_CELLS}")
    return f".include {STANDARD_CELLS}"


def write_header(path, corner="tt_27C_1v80", **kwargs):
    Path(path).write_text(header(corner, **kwargs))
    return Path(path)
