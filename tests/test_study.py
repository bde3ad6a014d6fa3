"""Schematic-level proof of the first-release circuits, from their CDLs alone.

The study runs now (tests/conftest.py `studied`) and every claim of the committed reports in
reports/ is checked against it: lsup_lecc converts 0.4 V and 0.3 V into VDDH at every corner
at 10 kHz, every point that does not convert at 100 kHz is a SHORTFALLS row with its figure,
the minimum VDDL of lsup_lecc and lsup_lecc_lv are bisected by count, the Eq. 7 fit, tau_p of
both mirrors and the MP1/MP3 sweep are there, VR/VF swapped and MN2's gate cut stop
conversion, and iso_and keeps its truth table and its clamp at every corner."""
import json
import re
from pathlib import Path

import pytest

from pinch_shift import study as S
from pinch_shift.corners import CORNERS
from pinch_shift.views.report import compare_reports, markdown

ROOT = Path(__file__).resolve().parents[1]
REPORTS = ROOT / "reports"
SHORTFALLS = (ROOT / "SHORTFALLS.md").read_text()


def _rows():
    return {m.group(1): line for line in SHORTFALLS.splitlines()
            if (m := re.match(r"\|\s*([\w.-]+)\s*\|", line))}


def _with(res, part):
    """The studied level shifters whose plan holds ``part`` (study.PLANS)."""
    return [c for c, r in res.items() if part in r.get("parts", ())]


def row_id(cell, corner, vddl, freq):
    return f"{cell.replace('_', '-')}-{freq / 1e3:g}k-{corner}-{vddl:g}".replace(".", "p")


def test_lecc_converts_at_10khz_at_every_corner(studied):
    res, _ = studied
    r = res["lsup_lecc"]
    assert tuple(r["parts"]) == S.PARTS
    for name in CORNERS:
        for v in ("0.4", "0.3"):
            x = r["corners"][name]["conversion"][v]["10000"]
            assert x["ok"], f"{name} {v} V 10 kHz: {x['reason']}"
            assert x["rise_ns"] > 0 and x["fall_ns"] > 0


def test_every_100khz_miss_is_a_shortfall_row_with_its_figure(studied):
    res, _ = studied
    rows = _rows()
    for cell in _with(res, "conversion"):
        for name, c in res[cell]["corners"].items():
            for v, byf in c["conversion"].items():
                rid = row_id(cell, name, float(v), 100e3)
                if byf["100000"]["ok"]:
                    assert rid not in rows, f"stale SHORTFALLS row {rid}: it converts now"
                    continue
                assert rid in rows, f"{cell} {name} {v} V fails at 100 kHz: no row {rid}"
                fm = c["fmax_hz"][v]
                assert f"{fm / 1e3:.3g} kHz" in rows[rid], (rid, fm)


def test_highest_frequency_is_bracketed(studied):
    res, _ = studied
    for cell in _with(res, "fmax"):
        for name, c in res[cell]["corners"].items():
            for v, fm in c["fmax_hz"].items():
                hist = c["fmax_history"][v]
                assert len(hist) == S.FMAX[2] + 2 or len(hist) <= 2
                if c["conversion"][v]["10000"]["ok"]:
                    assert fm is not None and fm >= 10e3 * (1 - 1e-9), (cell, name, v)
                passing = [f for f, ok in hist if ok]
                failing = [f for f, ok in hist if not ok]
                if passing and failing:
                    assert max(passing) < min(failing), (cell, name, v, hist)
                    assert min(failing) / max(passing) < 1.05


def test_min_vddl_is_bisected_by_count(studied):
    res, _ = studied
    assert {"lsup_lecc", "lsup_lecc_lv"} <= set(_with(res, "min_vddl"))
    for cell in _with(res, "min_vddl"):
        for name, c in res[cell]["corners"].items():
            assert c["min_vddl"] is not None, (cell, name)
            assert c["min_vddl_bracket_ok"], (cell, name, c["min_vddl_history"])
            assert len(c["min_vddl_history"]) in (1, 2, S.MINV[2] + 2)
            assert S.MINV[0] <= c["min_vddl"] <= S.MINV[1]


def test_thin_oxide_inside_its_soa_at_every_corner(studied):
    res, _ = studied
    for name, c in res["lsup_lecc"]["corners"].items():
        assert c["thin_margin_worst"] is not None and c["thin_margin_worst"] > 0, name


def test_typ_figures(studied):
    res, _ = studied
    t = res["lsup_lecc"]["typ_figures"]
    assert (t["corner"], t["vddl"], t["vddh"], t["freq_hz"]) == ("typ", 0.4, 3.3, 100e3)
    assert 0 < t["rise_ns"] < 5e3 and 0 < t["fall_ns"] < 5e3
    for edge in ("rise", "fall"):
        e = t["energy"][edge]
        assert e["total_pj"] > 0 and e["VDDH_pj"] > 0
        assert abs(e["VDD_pj"] + e["VDDH_pj"] - e["total_pj"]) < 1e-9
    assert set(t["static"]) == {"!A", "A"}
    assert all(s["total_nw"] > 0 for s in t["static"].values())


def test_eq7_fit_at_every_corner(studied):
    res, _ = studied
    for cell in _with(res, "eq7"):
        for name, c in res[cell]["corners"].items():
            e = c["eq7"]
            assert len(e["points"]) >= 3, (cell, name)
            assert e["points"][0][0] >= c["min_vddl"] - 1e-9
            assert e["points"][-1][0] <= S.EQ7_TOP + 1e-9
            for edge in ("rise", "fall"):
                f = e[edge]
                assert 1.0 < f["eta"] < 20 and 0 < f["r2"] <= 1, (cell, name, edge, f)


def test_tau_p_of_both_mirrors_and_the_sweep(studied):
    res, _ = studied
    lecc = res["lsup_lecc"]["lecc"]
    for m, t in lecc["tau_p"].items():
        assert t["corner"] == "typ" and t["c_f"] > 0 and t["gm_s"] > 0, m
        assert abs(t["tau_s"] - t["c_f"] / t["gm_s"]) < 1e-18
    s = lecc["sweep"]
    assert (s["corner"], s["vddl"], s["freq_hz"]) == S.SWEEP_POINT
    ws = [r["w_um"] for r in s["rows"]]
    assert len(ws) >= 4 and sum(r["chosen"] for r in s["rows"]) == 1
    ok, chosen, best = S.near_smallest(s["rows"])
    assert ok, f"chosen MP1/MP3 tau_p {chosen:.4f} ns, smallest that converts {best:.4f} ns"


@pytest.mark.parametrize("fault", ["vr_vf_swapped", "mn2_gate_cut"])
def test_schematic_faults_stop_conversion(studied, fault):
    res, _ = studied
    f = res["lsup_lecc"]["lecc"]["faults"][fault]
    assert not f["converts"], f"{fault}: X still follows A"
    assert "X=" in f["reason"]


def test_iso_and_truth_table_and_clamp_at_every_corner(studied):
    res, _ = studied
    r = res["iso_and"]
    assert set(r["corners"]) == set(CORNERS)
    for name, c in r["corners"].items():
        assert c["truth_table_ok"], (name, c["reason"])
        states = {(row["A"], row["EN"]) for row in c["rows"]}
        assert states == {(0, 0), (0, 1), (1, 0), (1, 1)}
        assert c["clamp_ok"], (name, c["clamp_reason"], c["clamp_extremes"])


def test_committed_reports_equal_regenerated(studied):
    res, out = studied
    for cell in res:
        committed = json.loads((REPORTS / f"{cell}.json").read_text())
        problems = compare_reports(committed, res[cell])
        assert not problems, f"{cell}: " + "; ".join(problems[:10])
        md = (REPORTS / f"{cell}.md").read_text()
        svg = f"{cell}_eq7.svg" if (REPORTS / f"{cell}_eq7.svg").is_file() else None
        assert markdown(committed, svg) == md, f"reports/{cell}.md is not its JSON's report"


def test_device_counts_match_the_cdls(studied):
    from pinch_shift.netlist import parse_cdl
    res, _ = studied
    for cell, r in res.items():
        assert r["devices"] == len(parse_cdl(ROOT / "cells" / f"{cell}.cdl").devices)


def test_thick_oxide_overshoot_is_reported_beside_the_kits(studied):
    """Thick oxide is judged on settled voltages (docs/CONVENTIONS.md gives the limit and its
    source); the instantaneous peak and its time past VDDH are reported per corner, beside the
    kit's sg13g2_LevelUp in the same bench."""
    res, _ = studied
    for cell in _with(res, "overshoot"):
        r = res[cell]
        assert set(r["overshoot"]) == set(CORNERS), cell
        for name, o in r["overshoot"].items():
            vh = r["corners"][name]["vddh"]
            assert o["kit"]["converts"] and o["cell"]["converts"], (cell, name, o)
            assert o["kit"]["limit"] == o["cell"]["limit"] == vh
            assert o["kit"]["peak"] > vh and o["kit"]["over_ns"] > 0, (name, o["kit"])
        md = (REPORTS / f"{cell}.md").read_text()
        assert "## Thick-oxide overshoot beside the kit's sg13g2_LevelUp" in md
    assert _with(res, "overshoot") == ["lsup_lecc"]


def test_the_thick_oxide_limit_names_its_source():
    conv = (ROOT / "docs/CONVENTIONS.md").read_text()
    sec = conv[conv.index("## Safe operating area"):]
    sec = sec[:sec.index("\n## ", 3)]
    for words in ("SG13G2 Process Specification, sections 2.4", "settled", "VDS_MAX 3.0 V",
                  "not used", "sg13g2_LevelUp"):
        assert words in sec, words
    rows = _rows()
    assert not [r for r in rows if r.endswith("soa-peak")], "the limit is ruled: no peak rows"


def test_every_cell_without_a_signed_off_layout_is_a_shortfall_row():
    """A circuit in cells/ with no committed LEF and Liberty is not released: it stands in
    SHORTFALLS.md until its layout is signed off and characterised."""
    rows = _rows()
    libs = "".join(p.read_text() for p in (ROOT / "lib" / "liberty").glob("*.lib"))
    for cdl in sorted((ROOT / "cells").glob("*.cdl")):
        cell = cdl.stem
        laid = (ROOT / "lib" / "lef" / f"{cell}_1.lef").is_file() and f"cell ({cell}_1)" in libs
        rid = f"{cell.replace('_', '-')}-layout"
        assert laid or rid in rows, f"{cell} has no LEF/Liberty and no SHORTFALLS row {rid}"
        if laid:
            assert rid not in rows, f"stale row {rid}"


def test_limits_are_confirmed_on_their_safe_side(studied):
    """A bisected limit stands only if the points just inside it convert too (study.confirm):
    the 5 points 5 % below f max and 1 mV apart above min VDDL."""
    res, _ = studied
    r, n, _ = S.FMAX_CONFIRM
    step, m, _ = S.MINV_CONFIRM
    for cell in _with(res, "fmax"):
        for name, c in res[cell]["corners"].items():
            for v, fm in c["fmax_hz"].items():
                if fm is None:
                    continue
                near = [(q, ok) for q, ok in c["fmax_confirm"][v]
                        if fm / r ** n * (1 - 1e-9) <= q < fm * (1 - 1e-12)]
                assert len({round(q, 3) for q, _ in near}) >= n, (cell, name, v, near)
                assert all(ok for _, ok in near), (cell, name, v, near)
    for cell in _with(res, "min_vddl"):
        for name, c in res[cell]["corners"].items():
            vm = c["min_vddl"]
            near = [(q, ok) for q, ok in c["min_vddl_confirm"]
                    if vm + 1e-9 < q <= vm + m * step + 1e-9]
            assert len({round(q, 6) for q, _ in near}) >= m and all(ok for _, ok in near), \
                (cell, name, near)
