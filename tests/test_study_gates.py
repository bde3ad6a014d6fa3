"""Gates of the schematic study and the ngspice runner, each with a case just inside and
just past its limit (no simulation)."""
import math

import pytest

from pinch_shift import char
from pinch_shift import study as S
from pinch_shift.netlist import parse_cdl_text
from pinch_shift.views.report import REL, compare_reports

INV2 = """.SUBCKT t A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
*.POWER VDD:1.2
*.GROUND VSS
*.RELATED A:VDD X:VDD
*.FUNCTION X=A
*.KIND plain
MN1 N A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MP1 N A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MN2 X N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MP2 X N VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ENDS
"""


def test_eq7_fit_recovers_eta_and_needs_three_vddl():
    vt = S.thermal_voltage(25.0)
    pts = [(v, math.exp(3.0 - v / (1.7 * vt))) for v in (0.2, 0.3, 0.4, 0.5)]
    f = S.fit_eq7(pts, 25.0)
    assert abs(f["eta"] - 1.7) < 1e-9 and abs(f["r2"] - 1) < 1e-12 and f["n"] == 4
    assert S.fit_eq7(pts[:3], 25.0)["n"] == 3
    with pytest.raises(S.StudyError):
        S.fit_eq7(pts[:2], 25.0)
    with pytest.raises(S.StudyError):      # repeated VDDL is not a third point
        S.fit_eq7(pts[:2] + [pts[1]], 25.0)
    # the temperature enters through kT/q: the same points read at 125 C give a smaller eta
    assert S.fit_eq7(pts, 125.0)["eta"] < 1.7


def test_eq7_grid_starts_at_the_minimum_and_ends_at_the_top():
    g = S.eq7_grid(0.086)
    assert g[0] == 0.1 and g[-1] == S.EQ7_TOP and len(g) <= S.EQ7_MAX_POINTS
    assert S.eq7_grid(0.1)[0] == 0.1            # on the grid: kept
    assert S.eq7_grid(0.1000001)[0] == 0.125    # just past it: the next point
    assert S.eq7_grid(0.49)[0] == 0.5 and len(S.eq7_grid(0.49)) == 1


def test_log_bisect_finds_the_highest_frequency_within_its_resolution():
    f, hist = S.log_bisect(lambda f: f <= 123e3, 1e4, 1e8, 10)
    step = 10 ** (4 / 2 ** 10)
    assert f <= 123e3 and 123e3 / f < step
    assert S.log_bisect(lambda f: False, 1e4, 1e8, 10)[0] is None
    assert S.log_bisect(lambda f: True, 1e4, 1e8, 10)[0] == pytest.approx(1e8)


def _rows(chosen_tau, chosen_ok=True):
    return [{"w_um": 0.15, "tau_ns": 1.0, "converts": True, "chosen": False},
            {"w_um": 0.30, "tau_ns": chosen_tau, "converts": chosen_ok, "chosen": True},
            {"w_um": 0.60, "tau_ns": 0.5, "converts": False, "chosen": False}]


def test_sweep_gate_chosen_near_the_smallest_tau_that_converts():
    near = S.SWEEP_NEAR
    assert S.near_smallest(_rows(1.0 * (1 + near) - 1e-6))[0]        # just inside
    assert not S.near_smallest(_rows(1.0 * (1 + near) + 1e-6))[0]    # just past
    assert S.near_smallest(_rows(0.9))[0]                             # the smallest itself
    assert not S.near_smallest(_rows(0.9, chosen_ok=False))[0]        # does not convert
    with pytest.raises(S.StudyError):
        S.near_smallest([dict(r, chosen=False) for r in _rows(1.0)])


@pytest.mark.parametrize("sign", [1, -1])
def test_report_comparison_gate(sign):
    a = {"x": 100.0, "ok": True, "s": "abc", "l": [1.0, 2.0]}
    assert not compare_reports(a, dict(a, x=100.0 * (1 + sign * (REL - 1e-4))))
    assert compare_reports(a, dict(a, x=100.0 * (1 + sign * (REL + 1e-4))))
    assert compare_reports(a, dict(a, ok=False))
    assert compare_reports(a, dict(a, s="abd"))
    assert compare_reports(a, dict(a, l=[1.0]))
    assert compare_reports(a, {k: v for k, v in a.items() if k != "s"})
    assert not compare_reports(a, dict(a, seconds=5.0))     # bookkeeping, not a figure


def test_schematic_faults_change_only_what_they_name():
    nl = parse_cdl_text(INV2)
    sw = S.swap_gate_nets(nl, "A", "N")
    assert [d.g for d in sw.devices] == ["N", "N", "A", "A"]
    with pytest.raises(S.StudyError):
        S.swap_gate_nets(nl, "A", "nonet")
    cut = S.cut_gate(nl, "MN2", "N")
    assert cut.device("MN2").g == "MN2_G_CUT" and cut.device("MP2").g == "N"
    with pytest.raises(S.StudyError):
        S.cut_gate(nl, "MN2", "A")
    assert S.resize(nl, {"MP1": 0.6}).device("MP1").w == 0.6
    assert not S.has_lecc(nl)


def test_runner_reads_an_aborted_transient_as_aborted():
    log = "doAnalyses: TRAN:  Timestep too small; time = 1.5e-05, timestep = 3e-21\n" \
          "tran simulation(s) aborted\n"
    assert "Timestep too small" in char._aborted(log)
    assert char._aborted("tran simulation(s) aborted")
    assert not char._aborted("No. of Data Rows : 6107\nngspice-45 done\n")
    deck = "x\ntran 2.5e-09 5.0e-06 0 2.5e-09\ny\n"
    assert char._tstop(deck) == 5e-6
    s = char._scaled_steps(deck, 0.7)
    assert "tran 1.750000e-09 5.0e-06 0 1.750000e-09" in s and char._tstop(s) == 5e-6


def test_confirm_moves_a_limit_past_a_mixed_band():
    down = lambda x: round(x - 1, 6)                      # noqa: E731 (safer: one lower)
    # a clean limit: the five points below pass, the limit stands
    assert S.confirm(lambda x: x <= 50, 50, down, 5, 3)[0] == 50
    # a fail 3 below the bisected limit: the limit moves to the first pass beyond it
    x, hist = S.confirm(lambda x: x <= 50 and x != 47, 50, down, 5, 3)
    assert x == 46 and (47, False) in hist and all(ok for q, ok in hist if q < 47)
    # the last probe fails: one step further must pass, then it is probed again
    x, hist = S.confirm(lambda x: x <= 50 and x != 45, 50, down, 5, 3)
    assert x == 44
    # a band wider than the rounds allow: no safe limit
    assert S.confirm(lambda x: x <= 50 and x % 2 == 0 and x > 48, 50, down, 5, 3)[0] is None
    # more rounds than needed are not spent
    calls = []
    S.confirm(lambda x: calls.append(x) or True, 50, down, 5, 3)
    assert len(calls) == 5


def test_no_bench_writes_a_start_state():
    """Every bench, ours and the independent ones, starts from its DC operating point as at
    power-up: no deck text sets .nodeset, .ic or uic (a latch that works only from a chosen
    start state would pass unseen).  test_char checks the decks char sends; this checks the
    source of every bench writer, the study's tau_p bench and tests/indep_*.py included."""
    import re
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    files = list((root / "pinch_shift").rglob("*.py")) + list((root / "tests").glob("indep_*.py"))
    pat = re.compile(r"^\s*\.(nodeset|ic)\b|\buic\b", re.I | re.M)
    hits = []
    for f in files:
        for m in pat.finditer(f.read_text()):
            line = f.read_text()[:m.start()].count("\n") + 1
            hits.append(f"{f.relative_to(root)}:{line}")
    assert not hits, hits
    assert pat.search(".nodeset v(q)=0\n") and pat.search("tran 1n 1u uic")   # it can fail
