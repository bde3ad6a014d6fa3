"""The committed views against a rebuild from source: synth, Magic extraction, ngspice, views.

The committed LEF must be equal, each Liberty figure within 1 % (or 0.5 ps), Verilog delays come
from the Liberty file, one arc re-simulates within 5 % or 2 ps, and SHORTFALLS.md carries every
conversion failure with its figure."""
import re
from pathlib import Path

from kit import need_kit

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "lib"
TYP = "pinch_shift_typ_1p2V_3p3V_25C"


def test_committed_views_equal_regenerated(rebuilt):
    from pinch_shift.views.compare import compare_views
    b, _, _ = rebuilt
    problems = compare_views(LIB, b / "views")
    assert not problems, "\n".join(problems)


def test_halved_liberty_delay_is_caught(rebuilt, tmp_path):
    from pinch_shift.views.compare import compare_liberty
    b, _, _ = rebuilt
    src = (LIB / f"liberty/{TYP}.lib").read_text()
    m = re.search(r'(cell_rise \(\w+\) \{.*?values \(\s*\\?\s*")([\d.]+)', src, re.S)
    bad = src[:m.start(2)] + f"{float(m.group(2)) / 2:.6f}" + src[m.end(2):]
    (tmp_path / "x.lib").write_text(bad)
    assert compare_liberty(tmp_path / "x.lib", b / f"views/liberty/{TYP}.lib")


def test_moved_lef_pin_is_caught(rebuilt, tmp_path):
    from pinch_shift.views.lef import check_lef
    b, cell, _ = rebuilt
    lef = (LIB / "lef/lsup_xc_1.lef").read_text()
    assert not check_lef(LIB / "lef/lsup_xc_1.lef", cell / "lsup_xc_1.gds")
    # the first rectangle of X, moved 0.5 um right as a whole (not merely narrowed)
    m = re.search(r"PIN X.*?RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", lef, re.S)
    x0, y0, x1, y1 = (float(g) for g in m.groups())
    moved = (lef[:m.start(1)] + f"{x0 + 0.5:g} {y0:g} {x1 + 0.5:g} {y1:g}" + lef[m.end(4):])
    (tmp_path / "m.lef").write_text(moved)
    assert check_lef(tmp_path / "m.lef", cell / "lsup_xc_1.gds")


def test_verilog_delays_come_from_liberty():
    from pinch_shift.views.verilog import check_verilog_delays
    assert not check_verilog_delays(LIB / "verilog/pinch_shift.v",
                                    LIB / f"liberty/{TYP}.lib")


def test_one_arc_resimulates(rebuilt):
    from pinch_shift.char import resim_arc
    b, cell, _ = rebuilt
    net = cell / "extract/lsup_xc_1.pex.spice"
    res = resim_arc(net, cell / "char/typ.json", 2, 2)
    assert res["ok"], res


def _row(text: str, key: str) -> str:
    rows = [l for l in text.splitlines() if key in l]
    assert rows, f"SHORTFALLS.md has no row for '{key}'"
    return rows[0]


def test_shortfalls_carry_every_failed_conversion(rebuilt):
    _, _, summary = rebuilt
    text = (ROOT / "SHORTFALLS.md").read_text()
    from pinch_shift.corners import CORNERS
    assert set(summary["corners"]) == set(CORNERS)
    for corner, c in summary["corners"].items():
        assert c["converts"]["1.2"], f"{corner}: must convert at 1.2 V"
        assert c["min_vddl_bracket_ok"], f"{corner}: min VDDL bisection bracket too wide"
        for v in ("0.4", "0.3"):
            if not c["converts"][v]:
                row = _row(text, f"lsup_xc_1 conversion at VDDL {v} V")
                fig = f"{corner} {c['min_vddl']:.2f} V"
                assert fig in row, f"row for {v} V lacks the measured min VDDL '{fig}'"


def test_soa_per_corner_and_the_thick_oxide_overshoot_beside_the_kits(rebuilt):
    """Thin oxide inside its model card and thick oxide settled inside VDDH at every corner
    (else the cell would not convert); the instantaneous thick-oxide peak and its time past
    VDDH are recorded per corner, beside the kit's sg13g2_LevelUp in the same bench, and the
    regenerated datasheet shows both (docs/CONVENTIONS.md: reported, not gated)."""
    b, _, summary = rebuilt
    sheet = (b / "views/datasheet/lsup_xc_1.md").read_text()
    for corner, c in summary["corners"].items():
        s = c["soa"]
        assert s and s["ok"], (corner, s)
        assert s["thin"]["margin"] > 0 and s["thin"]["limit"] == 1.6, (corner, s["thin"])
        assert s["thick"]["limit"] == c["vddh"], (corner, s["thick"])
        o = c["overshoot"]
        assert o["cell"]["converts"] and o["kit"]["converts"], (corner, o)
        for who in ("cell", "kit"):
            assert o[who]["limit"] == c["vddh"] and o[who]["over_ns"] >= 0, (corner, who, o)
        assert o["kit"]["peak"] > c["vddh"], "the kit cell's own overshoot is the yardstick"
    assert sheet.count("sg13g2_LevelUp in the same bench") == len(summary["corners"])


def test_extracted_capacitance_matches_the_c_only_extraction(rebuilt):
    _, _, summary = rebuilt
    net, pct = summary["cap_check_worst"]
    assert abs(pct) <= 2.0, (net, pct)


def test_opensta_times_a_path_through_the_committed_liberty(tmp_path):
    import subprocess
    need_kit("sta")
    from pinch_shift.views.liberty import arc_tables, parse_liberty
    import os
    kit = (Path(os.environ["PDK_ROOT"]) /
           "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
    lib = LIB / f"liberty/{TYP}.lib"
    cases = ROOT / "tests/cases/views"
    tcl = tmp_path / "sta.tcl"
    tcl.write_text(
        f"read_liberty {kit}\nread_liberty {lib}\nread_verilog {cases / 'sta_top.v'}\n"
        f"link_design sta_top\nread_sdc {cases / 'sta_top.sdc'}\n"
        "report_checks -through u_ls/X -path_delay max -digits 4\nexit\n")
    r = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True,
                       cwd=tmp_path)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and "Error" not in out, out
    m = re.search(r"^\s*([\d.]+)\s+([\d.]+)\s+[v^]\s+u_ls/X \(lsup_xc_1\)", out, re.M)
    assert m, out
    rise = arc_tables(parse_liberty(lib), "lsup_xc_1")["cell_rise"][2]
    flat = [v for row in rise for v in row]
    assert min(flat) <= float(m.group(1)) <= max(flat), out
