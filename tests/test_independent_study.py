"""Independent figures for the schematic study: the committed reports/<cell>.json against a
bench of our own (tests/indep_study.py, nothing of pinch_shift.char or pinch_shift.study).

lsup_lecc: conversion pass/fail and delays at every (corner, VDDL, frequency) of the report,
the minimum VDDL (converts at it, not 6 mV below), the highest converting frequency
(converts at it, not 30 % above; both limits are the safe end of a mixed band, see
indep_study.FMAX_OVER), the typ figures (delays, energy per edge per supply, static
power per input state from DC operating points), Eq. 7 (the bench's own delays at the report's
points and its own fit: eta within 3 %, R^2 within 0.01), tau_p of both mirrors and of the
sweep's chosen and smallest MP1 = MP3 (C, G, gm from a current step and DC points), and the two
schematic faults.  lsup_lecc_lv: the minimum VDDL.  iso_and: truth table and clamp at every
corner.

Every comparison is shown to catch a damaged copy of the report (a delay halved, rise and fall
swapped, an energy doubled, a min VDDL raised, fmax doubled, eta doubled, a fault marked as
converting, a truth-table row flipped, a 100 kHz pass flipped, a fast corner served as slow)
through the same function, against the simulations already run.
"""
import copy
import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import indep_study as ist
from kit import need_kit, unlisted
from pinch_shift.corners import CORNERS

ROOT = Path(__file__).resolve().parents[1]
REPORTS = ROOT / "reports"
CELLS = ("lsup_lecc", "lsup_lecc_lv", "iso_and")
WORKERS = 2                               # ngspice runs at a time (one thread each)
MISSES = "lsup-lecc-indep-misses"         # the SHORTFALLS.md row of this bench's listed misses


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    """(reports, sims): the committed reports and the bench's figures of every run they call
    for (indep_study.plan), all in one pool of WORKERS."""
    need_kit("ngspice")
    from pinch_shift.netlist import parse_cdl
    missing = [c for c in CELLS if not (REPORTS / f"{c}.json").is_file()]
    assert not missing, f"committed reports missing: {missing}"
    reports = {c: json.loads((REPORTS / f"{c}.json").read_text()) for c in CELLS}
    cells = {c: parse_cdl(ROOT / "cells" / f"{c}.cdl") for c in CELLS}
    jobs = list(ist.plan(reports))
    base = tmp_path_factory.mktemp("indep_study")
    t0 = time.monotonic()
    with ThreadPoolExecutor(WORKERS) as pool:
        futs = {k: pool.submit(ist.execute, k, cells, base / f"run{i:03d}")
                for i, k in enumerate(jobs)}
        sims = {k: f.result() for k, f in futs.items()}
    cpu = sum(s["seconds"] for s in sims.values())
    again = {k: s["attempts"] - 1 for k, s in sims.items() if s.get("attempts", 1) > 1}
    print(f"\nindependent study benches: {len(sims)} benches, {cpu:.0f} ngspice CPU s on "
          f"{WORKERS} workers, {time.monotonic() - t0:.0f} s; re-run after an abort: {again}")
    return reports, sims


def new_problems(compare, good: dict, bad: dict, sims: dict, *args) -> list:
    """What a damaged copy adds to the committed report's problems, so each catch stands
    whether or not the committed report itself passes."""
    before = set(compare(good, sims, *args))
    return [p for p in compare(bad, sims, *args) if p not in before]


def _show(problems) -> str:
    return "\n".join(problems)


# --------------------------------------------------------------------------- the checks

def test_lecc_conversion_agrees(study):
    reports, sims = study
    bad = ist.compare_conversion(reports["lsup_lecc"], sims)
    assert not bad, _show(bad)


@pytest.mark.parametrize("cell", ["lsup_lecc", "lsup_lecc_lv"])
def test_min_vddl_agrees(study, cell):
    reports, sims = study
    bad = ist.compare_min_vddl(reports[cell], sims, cell)
    bad = unlisted(bad, MISSES, f"test_min_vddl_agrees[{cell}]")
    assert not bad, _show(bad)


def test_lecc_fmax_agrees(study):
    reports, sims = study
    bad = ist.compare_fmax(reports["lsup_lecc"], sims)
    assert not bad, _show(bad)


def test_lecc_typ_figures_agree(study):
    reports, sims = study
    rep = reports["lsup_lecc"]
    rows = ist.typ_rows(rep, sims)
    print("\n" + "\n".join(f"{n:<26} {r:>12.6g} {s:>12.6g} {ist.pct(r, s):>+8.2f} %"
                           for n, r, s in rows))
    bad = unlisted(ist.compare_typ(rep, sims), MISSES, "test_lecc_typ_figures_agree")
    assert not bad, _show(bad)


def test_lecc_eq7_agrees(study):
    reports, sims = study
    print("\n" + "\n".join(f"{c:<9} {e:<4} eta {re:.4f} / {be:.4f}  R^2 {rr:.4f} / {br:.4f}"
                           for c, e, re, be, rr, br in ist.eq7_rows(reports["lsup_lecc"], sims)))
    bad = unlisted(ist.compare_eq7(reports["lsup_lecc"], sims), MISSES, "test_lecc_eq7_agrees")
    assert not bad, _show(bad)


def test_lecc_tau_p_agrees(study):
    reports, sims = study
    for k, s in sims.items():
        if k[0] == "tau":
            print(f"\n{k}: C {s['c_area'] * 1e15:.4f} fF (tau_63 x G {s['c_63'] * 1e15:.4f}), "
                  f"G {s['g_node'] * 1e9:.3f} nS, gm {s['gm_model'] * 1e9:.3f} nS, "
                  f"V {s['v_node']:.4f} V")
    bad = ist.compare_tau(reports["lsup_lecc"], sims)
    assert not bad, _show(bad)


def test_lecc_faults_stop_conversion(study):
    reports, sims = study
    bad = ist.compare_faults(reports["lsup_lecc"], sims)
    assert not bad, _show(bad)
    good = ist.conv_sim(sims, "lsup_lecc", *ist.FAULT_POINT)
    assert good["converts"], f"the good lsup_lecc does not convert at {ist.FAULT_POINT}"
    assert set(reports["lsup_lecc"]["lecc"]["faults"]) == set(ist.FAULTS)
    for name in ist.FAULTS:
        s = ist.conv_sim(sims, "lsup_lecc", *ist.FAULT_POINT, fault=name)
        assert not s["converts"], (f"fault {name}: the bench still converts at "
                                   f"{ist.FAULT_POINT}, X at the half periods' ends {s['x']}")


def test_lecc_thick_overshoot_agrees(study):
    """The overshoot table (this cell and the kit's sg13g2_LevelUp, per corner) against the
    bench's own MAX/MIN of every thick-oxide pair and its own reading of the waveforms."""
    reports, sims = study
    for k, s in sims.items():
        if k[0] == "over":
            print(f"\n{k}: {s['peak']:.4f} V {s['device']} {s['quantity']}, "
                  f"{s['over_ns']:.3f} ns past {s['vddh']} V")
    bad = ist.compare_overshoot(reports["lsup_lecc"], sims)
    assert not bad, _show(bad)


@pytest.mark.parametrize("what", ["peak doubled past VDDH", "time halved", "kit as cell",
                                  "fast served as slow_m40"])
def test_a_damaged_overshoot_is_caught(study, what):
    rep, sims = _lecc(study)

    def edit(r):
        o = r["overshoot"]
        if what == "peak doubled past VDDH":
            x = o["typ"]["cell"]
            x["peak"] = x["limit"] + 2 * (x["peak"] - x["limit"])
        elif what == "time halved":
            o["slow_125"]["kit"]["over_ns"] /= 2
        elif what == "kit as cell":
            o["typ"]["cell"], o["typ"]["kit"] = o["typ"]["kit"], o["typ"]["cell"]
        else:
            fast = copy.deepcopy(o["fast_m40"])
            for who in ("cell", "kit"):
                fast[who]["limit"] = o["slow_m40"][who]["limit"]     # the label kept
            o["slow_m40"] = fast
    problems = new_problems(ist.compare_overshoot, rep, _damaged(rep, edit), sims)
    assert any(p.startswith("overshoot ") for p in problems), problems


def test_a_listed_miss_covers_only_its_own_figures():
    row = ("| r | x | y | `test_a`: `typ static A VDDH` (0.41 / 0.43 nW); "
           "`test_b[c]`: `eq7 fast 0.1 V rise_ns` |\n")
    p = ["typ static A VDDH: report 1, bench 2", "typ static A total_nw: report 1, bench 2"]
    assert unlisted(p[:1], "r", "test_a", row) == []
    assert unlisted(p, "r", "test_a", row) == [p[1]]               # not listed: fails
    other = unlisted(["eq7 fast 0.1 V rise_ns: x"] + p[:1], "r", "test_b[c]", row)
    assert other == [p[0]]                                          # another test's listing
    stale = unlisted([], "r", "test_b[c]", row)                     # now agrees: stale row
    assert len(stale) == 1 and "no longer found" in stale[0]
    assert unlisted(p[:1], "nope", "test_a", row) == [p[0]]


def test_overshoot_comparison_one_corner_at_a_time():
    """Synthetic figures: each corner and each of cell / kit judged alone, the bench's overshoot
    past VDDH and its time each just inside and just past their tolerances."""
    def peak(pk, t, vh):
        return {"peak": pk, "over_ns": t, "limit": vh, "converts": True, "device": "XM"}
    vh = {"typ": 3.3, "slow_m40": 3.0}
    sims = {("over", "c", k, w): {"peak": vh[k] + 0.5, "over_ns": 2.0, "vddh": vh[k]}
            for k in vh for w in ("cell", "kit")}
    rep = {"overshoot": {k: {"vddl": 1.2, "cell": peak(vh[k] + 0.5, 2.0, vh[k]),
                             "kit": peak(vh[k] + 0.5, 2.0, vh[k])} for k in vh}}
    assert ist.compare_overshoot(rep, sims, "c") == []
    for field, base, rel in (("peak", 0.5, ist.OVER_REL), ("over_ns", 2.0, ist.OVER_T_REL)):
        for sign in (+1, -1):
            for who in ("cell", "kit"):
                for near, bad in ((1 - 1e-6, False), (1 + 1e-6, True)):
                    sm = copy.deepcopy(sims)
                    x = base * (1 + sign * rel * near)
                    sm[("over", "c", "slow_m40", who)][field] = x + (vh["slow_m40"]
                                                                   if field == "peak" else 0)
                    got = ist.compare_overshoot(rep, sm, "c")
                    assert bool(got) == bad, (field, sign, who, near, got)
                    assert all(g.startswith(f"overshoot slow_m40 {who}") for g in got)
    gone = {k: v for k, v in sims.items() if k[2] != "typ"}
    assert any("not simulated" in g for g in ist.compare_overshoot(rep, gone, "c"))
    assert ist.compare_overshoot({}, sims, "c") == ["c: the report has no overshoot table"]


def test_longest_excursion_of_the_bench():
    """The bench's own time past a limit: the longer of two excursions, in either order."""
    for a, b in ((2e-9, 5e-9), (5e-9, 2e-9)):
        ts = [0.0, 1e-9, 1e-9 + a, 2e-9 + a, 20e-9, 21e-9, 21e-9 + b, 22e-9 + b]
        vs = [0.0, 4.0, 4.0, 0.0, 0.0, 4.0, 4.0, 0.0]
        # 4 V ramps crossing 3 V at 3/4 of the first ramp and 1/4 into the falling one
        assert ist.longest_over(ts, vs, 3.0) == pytest.approx(max(a, b) + 0.5e-9)


def test_iso_and_agrees(study):
    reports, sims = study
    bad = ist.compare_iso(reports["iso_and"], sims)
    assert not bad, _show(bad)
    for corner in CORNERS:
        vdd = CORNERS[corner].vdd
        cl = sims[("iso", corner, "clamp")]
        assert cl["max"] < ist.SWING * vdd, (corner, cl)
        tt = sims[("iso", corner, "table")]
        assert all(abs(x - (a & en) * vdd) <= ist.SWING * vdd for a, en, x in tt["states"])


# --------------------------------------------------------------------------- what it catches

def _lecc(study):
    reports, sims = study
    return reports["lsup_lecc"], sims


def _damaged(rep, edit):
    bad = copy.deepcopy(rep)
    edit(bad)
    return bad


def _caught(problems, prefix):
    return any(p.startswith(prefix) for p in problems)


def verified(compare, rep, sims, prefix: str, *args) -> list:
    """The corners whose claims the comparison finds no fault with in the committed report:
    a damaged copy can show a catch only where the bench confirms the original."""
    bad = compare(rep, sims, *args)
    return [c for c in rep["corners"] if not any(p.startswith(prefix.format(c)) for p in bad)]


def _only(rep, corner, v):
    """The report cut down to one (corner, VDDL) of its fmax claims."""
    c = copy.deepcopy(rep["corners"][corner])
    c["fmax_hz"] = {v: c["fmax_hz"][v]}
    return dict(rep, corners={corner: c})


def test_a_delay_halved_is_caught(study):
    rep, sims = _lecc(study)
    bad = _damaged(rep, lambda r: r["typ_figures"].update(rise_ns=r["typ_figures"]["rise_ns"] / 2))
    assert _caught(new_problems(ist.compare_typ, rep, bad, sims), "typ rise_ns")

    def conv(r):
        x = r["corners"]["slow_m40"]["conversion"]["0.3"]["10000"]
        x["fall_ns"] /= 2
    bad = _damaged(rep, conv)
    assert _caught(new_problems(ist.compare_conversion, rep, bad, sims),
                   "conversion slow_m40 0.3 V 10 kHz fall_ns")

    def eq7(r):
        p = r["corners"]["typ"]["eq7"]["points"][0]
        p[1] /= 2
    bad = _damaged(rep, eq7)
    assert _caught(new_problems(ist.compare_eq7, rep, bad, sims), "eq7 typ")


def test_rise_and_fall_swapped_is_caught(study):
    rep, sims = _lecc(study)

    def swap(r):
        t = r["typ_figures"]
        t["rise_ns"], t["fall_ns"] = t["fall_ns"], t["rise_ns"]
        t["energy"]["rise"], t["energy"]["fall"] = t["energy"]["fall"], t["energy"]["rise"]
    problems = new_problems(ist.compare_typ, rep, _damaged(rep, swap), sims)
    for f in ("typ rise_ns", "typ fall_ns", "typ energy rise", "typ energy fall"):
        assert _caught(problems, f), (f, problems)

    def swap_eq7(r):
        e = r["corners"]["slow_m40"]["eq7"]
        e["points"] = [[v, f, ri] for v, ri, f in e["points"]]
    assert _caught(new_problems(ist.compare_eq7, rep, _damaged(rep, swap_eq7), sims),
                   "eq7 slow_m40")


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("pg", ["VDD", "VDDH"])
def test_an_energy_doubled_is_caught(study, edge, pg):
    rep, sims = _lecc(study)

    def double(r):
        r["typ_figures"]["energy"][edge][f"{pg}_pj"] *= 2
    problems = new_problems(ist.compare_typ, rep, _damaged(rep, double), sims)
    assert _caught(problems, f"typ energy {edge} {pg}_pj"), problems


@pytest.mark.parametrize("state", ["!A", "A"])
def test_a_static_power_doubled_is_caught(study, state):
    rep, sims = _lecc(study)

    def double(r):
        r["typ_figures"]["static"][state]["VDDH"] *= 2
    problems = new_problems(ist.compare_typ, rep, _damaged(rep, double), sims)
    assert _caught(problems, f"typ static {state} VDDH"), problems


@pytest.mark.parametrize("cell", ["lsup_lecc", "lsup_lecc_lv"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_a_min_vddl_moved_by_two_bands_is_caught(study, cell, sign):
    reports, sims = study
    rep = reports[cell]
    shown = 0
    for corner in verified(ist.compare_min_vddl, rep, sims, f"{cell} {{}} min VDDL", cell):
        c = rep["corners"][corner]
        if sign < 0 and ist.at_bottom(c):
            continue                # the study's range ends there: nothing below to hold to

        def move(r):
            c = r["corners"][corner]
            c["min_vddl"] += sign * 2 * ist.MINV_BAND_V
        problems = new_problems(ist.compare_min_vddl, rep, _damaged(rep, move), sims, cell)
        word = "bench converts at" if sign > 0 else "bench does not convert at"
        assert any(p.startswith(f"{cell} {corner} min VDDL") and word in p for p in problems), \
            (corner, problems)
        shown += 1
    assert shown, f"no {cell} corner whose min VDDL the bench confirms"


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_fmax_doubled_or_halved_is_caught(study, factor):
    rep, sims = _lecc(study)
    shown = 0
    for corner, c in rep["corners"].items():
        for v, fm in c["fmax_hz"].items():
            if fm is None or ist.compare_fmax(_only(rep, corner, v), sims):
                continue            # a claim the bench does not confirm cannot show a catch
            if factor > 1 and fm * ist.FMAX_OVER > ist.fmax_top(c, v):
                continue            # the study's search ends below the band: no failure claimed

            def move(r):
                r["corners"][corner]["fmax_hz"][v] *= factor
            problems = new_problems(ist.compare_fmax, rep, _damaged(rep, move), sims)
            word = "bench does not convert at" if factor > 1 else "bench converts at"
            assert any(p.startswith(f"{corner} {v} V fmax") and word in p for p in problems), \
                (corner, v, problems)
            shown += 1
    assert shown, "no fmax the bench confirms"


def test_a_100khz_pass_flipped_is_caught(study):
    rep, sims = _lecc(study)
    for corner, c in rep["corners"].items():
        for v in c["conversion"]:
            def flip(r):
                x = r["corners"][corner]["conversion"][v]["100000"]
                x["ok"] = not x["ok"]
            problems = new_problems(ist.compare_conversion, rep, _damaged(rep, flip), sims)
            assert _caught(problems, f"conversion {corner} {v} V 100 kHz: report"), problems


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_eta_doubled_or_halved_is_caught(study, factor):
    rep, sims = _lecc(study)
    for corner, c in rep["corners"].items():
        if "eq7" not in c:
            continue
        for edge in ("rise", "fall"):
            def scale(r):
                r["corners"][corner]["eq7"][edge]["eta"] *= factor
            problems = new_problems(ist.compare_eq7, rep, _damaged(rep, scale), sims)
            assert problems == [f for f in problems if f.startswith(f"eq7 {corner} {edge} eta")]
            assert problems, (corner, edge)
    # and a fit that no longer holds: R^2 off by more than 0.01
    c0 = next(k for k, c in rep["corners"].items() if "eq7" in c)

    def r2(r):
        r["corners"][c0]["eq7"]["rise"]["r2"] -= 2 * ist.R2_ABS
    assert _caught(new_problems(ist.compare_eq7, rep, _damaged(rep, r2), sims),
                   f"eq7 {c0} rise R^2")


@pytest.mark.parametrize("figure", ["c_f", "g_node_s", "gm_s", "tau_s"])
@pytest.mark.parametrize("mirror", ["HLECC", "LLECC"])
def test_tau_p_doubled_is_caught(study, figure, mirror):
    rep, sims = _lecc(study)

    def double(r):
        r["lecc"]["tau_p"][mirror][figure] *= 2
    problems = new_problems(ist.compare_tau, rep, _damaged(rep, double), sims)
    assert _caught(problems, f"tau_p {mirror} {figure}"), problems


def test_sweep_rows_doubled_are_caught(study):
    rep, sims = _lecc(study)
    rows = rep["lecc"]["sweep"]["rows"]
    small = min(r["w_um"] for r in rows)
    for i, row in enumerate(rows):
        if not (row["chosen"] or row["w_um"] == small):
            continue
        for f in ("c_ff", "gm_ns", "tau_ns"):
            def double(r):
                r["lecc"]["sweep"]["rows"][i][f] *= 2
            problems = new_problems(ist.compare_tau, rep, _damaged(rep, double), sims)
            assert _caught(problems, f"sweep MP1=MP3 {row['w_um']} um {f}"), problems


def test_a_fault_marked_as_converting_is_caught(study):
    rep, sims = _lecc(study)
    for name in rep["lecc"]["faults"]:
        def flip(r):
            f = r["lecc"]["faults"][name]
            f["converts"] = not f["converts"]
        problems = new_problems(ist.compare_faults, rep, _damaged(rep, flip), sims)
        assert _caught(problems, f"fault {name}"), problems


def test_a_truth_table_row_flipped_is_caught(study):
    reports, sims = study
    rep = reports["iso_and"]
    for corner, c in rep["corners"].items():
        vdd = CORNERS[corner].vdd
        for i in range(len(c["rows"])):
            def flip_x(r):
                row = r["corners"][corner]["rows"][i]
                row["X"] = vdd if row["X"] < vdd / 2 else 0.0
            problems = new_problems(ist.compare_iso, rep, _damaged(rep, flip_x), sims)
            assert _caught(problems, f"iso {corner} row {i}"), (corner, i, problems)

            def flip_a(r):
                row = r["corners"][corner]["rows"][i]
                row["A"] = 1 - row["A"]
            problems = new_problems(ist.compare_iso, rep, _damaged(rep, flip_a), sims)
            if rep["corners"][corner]["rows"][i]["EN"]:      # with EN=0 X is 0 either way
                assert _caught(problems, f"iso {corner} row {i}"), (corner, i, problems)

    def unclamped(r):
        r["corners"]["typ"]["clamp_ok"] = False
    assert _caught(new_problems(ist.compare_iso, rep, _damaged(rep, unclamped), sims),
                   "iso typ clamp")


@pytest.mark.parametrize("slow", ["slow_125", "slow_m40"])
def test_fast_served_as_slow_is_caught(study, slow):
    """A min (fast) corner's figures in a max (slow) corner's place."""
    rep, sims = _lecc(study)

    def serve(r):
        fast = copy.deepcopy(r["corners"]["fast_m40"])
        fast["vddh"] = r["corners"][slow]["vddh"]        # the label kept, the figures fast
        r["corners"][slow] = fast
    bad = _damaged(rep, serve)
    problems = (new_problems(ist.compare_conversion, rep, bad, sims)
                + new_problems(ist.compare_min_vddl, rep, bad, sims, "lsup_lecc")
                + new_problems(ist.compare_eq7, rep, bad, sims))
    # a disagreement with what the bench ran, not only points it never ran
    assert any(p.startswith(f"conversion {slow}") and "not simulated" not in p
               for p in problems), problems


# --------------------------------------------------------------------------- its own parts

@pytest.mark.parametrize("rel", [ist.REL, ist.ETA_REL, ist.GM_REL, ist.OVER_REL, ist.OVER_T_REL])
@pytest.mark.parametrize("sign", [+1, -1])
def test_tolerance_just_inside_passes_just_past_fails(rel, sign):
    ref = 1.2345
    assert ist.off("f", ref, ref * (1 + sign * rel * (1 - 1e-6)), rel) == []
    assert ist.off("f", ref, ref * (1 + sign * rel * (1 + 1e-6)), rel) != []


def test_eq7_fit_recovers_eta():
    import math
    vt = ist.thermal_voltage(25.0)
    pts = [(v, math.exp(2.0 - v / (1.8 * vt))) for v in (0.1, 0.2, 0.3, 0.45)]
    f = ist.eq7_fit(pts, 25.0)
    assert f["eta"] == pytest.approx(1.8, rel=1e-9) and f["r2"] == pytest.approx(1.0)
    # kT/q enters: the same points read at -40 C give a larger eta
    assert ist.eq7_fit(pts, -40.0)["eta"] > 1.8


def test_step_response_gives_the_area_time_constant():
    """One pole: tau_63 = tau_area = tau; two poles: the area is the sum of the weighted
    time constants (what C/G of the node is), tau_63 something else."""
    import math
    t0, tr, tau = 1e-9, 1e-13, 2e-9
    t = [k * 1e-11 for k in range(20000)]

    def resp(f):
        return [1.0 if x <= t0 else f(x - t0) for x in t]
    one = ist.step_response(t, resp(lambda s: math.exp(-s / tau)), t0, 0.0, 1.0)
    assert one["tau63"] == pytest.approx(tau, rel=1e-3)
    assert one["tau_area"] == pytest.approx(tau, rel=1e-3)
    two = ist.step_response(t, resp(lambda s: 0.8 * math.exp(-s / tau)
                                    + 0.2 * math.exp(-s / (3 * tau))), t0, 0.0, 1.0)
    assert two["tau_area"] == pytest.approx(0.8 * tau + 0.2 * 3 * tau, rel=2e-3)
    with pytest.raises(ist.BenchError):               # not settled within the window
        ist.step_response(t[:400], resp(lambda s: math.exp(-s / tau))[:400], t0, tr, 1.0)


def test_min_vddl_at_the_bottom_of_the_range_claims_nothing_below():
    c = {"min_vddl": 0.02, "min_vddl_resolution": 0.0006,
         "min_vddl_history": [(0.62, True), (0.02, True)]}
    assert ist.at_bottom(c)
    assert not ist.at_bottom(dict(c, min_vddl=0.05, min_vddl_history=[(0.62, True),
                                                                        (0.02, False)]))
