"""The corner table: the kit's values, written once in code and repeated in the conventions,
and library names that state what was simulated."""
import re
from pathlib import Path

import pytest

from pinch_shift import PinchError
from pinch_shift.corners import CORNERS, corner, expand, lib_name

DOC = Path(__file__).resolve().parents[1] / "docs" / "CONVENTIONS.md"


def doc_table() -> dict:
    text = DOC.read_text()
    sec = text.split("## Corners", 1)[1].split("\n## ", 1)[0]
    rows = {}
    for m in re.finditer(r"^\| (\w+) \| (mos_\w+) \| ([\d.]+) V \| ([\d.]+) V \| (-?[\d.]+) C \|$",
                         sec, re.M):
        rows[m.group(1)] = (m.group(2), float(m.group(3)), float(m.group(4)), float(m.group(5)))
    return rows


def test_doc_repeats_the_code_table():
    assert doc_table() == {n: (c.section, c.vdd, c.vddh, c.temp) for n, c in CORNERS.items()}


def test_kit_values():
    """The kit's own corners (sg13g2_stdcell and sg13g2_io Liberty file names)."""
    got = {n: (c.section, c.vdd, c.vddh, c.temp) for n, c in CORNERS.items()}
    assert got == {"typ": ("mos_tt", 1.2, 3.3, 25.0), "slow_125": ("mos_ss", 1.08, 3.0, 125.0),
                   "slow_m40": ("mos_ss", 1.08, 3.0, -40.0),
                   "fast_m40": ("mos_ff", 1.32, 3.6, -40.0)}


def test_kit_library_files_name_these_corners():
    import os
    root = os.environ.get("PDK_ROOT")
    io = Path(root or "/nonexistent") / "ihp-sg13g2/libs.ref/sg13g2_io/lib"
    if not io.is_dir():
        pytest.fail(f"nokit: {io} missing")
    names = {p.stem for p in io.glob("*.lib")}
    for c in CORNERS.values():
        if c.name == "slow_m40":            # the kit has no cold slow library; we add it
            continue
        assert lib_name(c.process, c.vdd, c.vddh, c.temp, "sg13g2_io") in names, c


def test_library_names():
    assert lib_name("slow", 1.08, 3.0, 125) == "pinch_shift_slow_1p08V_3p0V_125C"
    assert lib_name("typ", 1.2, 3.3, 25) == "pinch_shift_typ_1p2V_3p3V_25C"
    assert lib_name("fast", 1.32, 3.6, -40) == "pinch_shift_fast_1p32V_3p6V_m40C"
    assert lib_name("typ", 0.4, 3.3, 25) == "pinch_shift_typ_0p4V_3p3V_25C"


def test_supply_families_and_words():
    assert [CORNERS[n].supply(3.3) for n in CORNERS] == [3.3, 3.0, 3.0, 3.6]
    assert [CORNERS[n].supply(1.2) for n in CORNERS] == [1.2, 1.08, 1.08, 1.32]
    with pytest.raises(PinchError, match="nominal 2.5"):
        CORNERS["typ"].supply(2.5)
    assert expand(["typ", "slow"]) == ["typ", "slow_125", "slow_m40"]
    assert expand(["all"]) == list(CORNERS)
    with pytest.raises(PinchError, match="unknown corner"):
        corner("tt")
