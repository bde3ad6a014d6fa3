"""Every pass/fail gate of the project, fed values just past its limit on each side (which must
fail) and just inside (which must pass).  Pure functions, no kit: the gates themselves.

Gates: Liberty figure 1 % or 0.5 ps (committed against regenerated), one arc re-simulated 5 %
or 2 ps, Verilog delay 1 % or 1 ps, full swing within 10 % of the rails (at the high and at the
low rail), SOA limit, LEF equality, min-VDDL bisection resolution.  The extraction's 2 % C
gate has its cases in tests/test_extract.py beside the check it guards.
"""
import pytest

from pinch_shift import char, soa
from pinch_shift.views import compare

EPS = 1e-6   # "just": far below any limit, far above float noise


def lib(value: float, group: str = "cell_rise") -> str:
    """A minimal library holding one figure: a timing table value, or a pin capacitance."""
    if group == "capacitance":
        body = f"cell (c) {{ pin (A) {{ capacitance : {value!r}; }} }}"
    else:
        body = (f'cell (c) {{ pin (X) {{ timing () {{ {group} (t) {{ index_1 ("0.1"); '
                f'index_2 ("0.01"); values ("{value!r}"); }} }} }} }}')
    return f"library (l) {{ {body} }}\n"


def liberty_problems(committed: float, regenerated: float, group: str, tmp_path) -> list:
    a, b = tmp_path / "a.lib", tmp_path / "b.lib"
    a.write_text(lib(committed, group))
    b.write_text(lib(regenerated, group))
    return compare.compare_liberty(a, b)


# --------------------------------------------------------------------------- Liberty 1 % / 0.5 ps

@pytest.mark.parametrize("ref", [1.0, 0.02])        # a delay where 1 % wins, one where 0.5 ps wins
@pytest.mark.parametrize("sign", [+1, -1])
def test_liberty_time_figure_gate(ref, sign, tmp_path):
    tol = max(compare.REL_TOL * ref, compare.ABS_TOL_NS)
    inside = ref + sign * (tol - EPS)
    past = ref + sign * (tol + 10 * EPS)
    assert liberty_problems(inside, ref, "cell_rise", tmp_path) == []
    assert liberty_problems(past, ref, "cell_rise", tmp_path)


@pytest.mark.parametrize("sign", [+1, -1])
def test_liberty_non_time_figure_gate_is_1_percent_only(sign, tmp_path):
    ref = 0.007812                                   # a pin capacitance, pF: no 0.5 ps floor
    tol = compare.REL_TOL * ref
    assert liberty_problems(ref + sign * (tol - 1e-9), ref, "capacitance", tmp_path) == []
    assert liberty_problems(ref + sign * (tol + 1e-8), ref, "capacitance", tmp_path)


# --------------------------------------------------------------------------- resim 5 % / 2 ps

@pytest.mark.parametrize("table", [1.0, 0.01])      # 5 % wins / 2 ps wins
@pytest.mark.parametrize("sign", [+1, -1])
def test_resim_gate(table, sign):
    tol = max(char.TOL_REL * table, char.TOL_ABS)
    assert char.agrees(table, table + sign * (tol - EPS))
    assert not char.agrees(table, table + sign * (tol + 10 * EPS))


def test_resim_gate_catches_a_factor_of_two():
    assert not char.agrees(0.5, 1.0) and not char.agrees(1.0, 0.5)


# --------------------------------------------------------------------------- Verilog 1 % / 1 ps

def verilog(rise: float) -> str:
    return ("`timescale 1ns/1ps\nmodule c (input A, output X);\n  buf (X, A);\n  specify\n"
            f"    (A => X) = ({rise:.6f}, 0.500000);\n  endspecify\nendmodule\n")


@pytest.mark.parametrize("ref", [2.0, 0.05])        # 1 % wins / 1 ps wins
@pytest.mark.parametrize("sign", [+1, -1])
def test_verilog_delay_gate(ref, sign, tmp_path):
    tol = max(compare.REL_TOL * ref, compare.VERILOG_ABS_NS)
    a, b = tmp_path / "a.v", tmp_path / "b.v"
    b.write_text(verilog(ref))
    a.write_text(verilog(ref + sign * (tol - 2e-6)))
    assert compare.compare_verilog(a, b) == []
    a.write_text(verilog(ref + sign * (tol + 2e-6)))
    assert compare.compare_verilog(a, b)


# --------------------------------------------------------------------------- full swing 10 %

@pytest.mark.parametrize("vddh", [3.3, 3.0, 3.6, 1.2])
def test_full_swing_gate_at_both_rails(vddh):
    hi, lo = (1 - char.SWING) * vddh, char.SWING * vddh
    # at the high rail: just below 90 % fails, just above passes
    assert not char.full_swing(hi - EPS, True, vddh)
    assert char.full_swing(hi + EPS, True, vddh)
    # at the low rail: just above 10 % fails, just below passes
    assert not char.full_swing(lo + EPS, False, vddh)
    assert char.full_swing(lo - EPS, False, vddh)
    # the wrong rail entirely
    assert not char.full_swing(0.0, True, vddh) and not char.full_swing(vddh, False, vddh)


# --------------------------------------------------------------------------- SOA limit

THIN = soa.Mosfet("MN0", "sg13_lv_nmos", "d", "g", "s", "b")
THICK = soa.Mosfet("MN1", "sg13_hv_nmos", "d", "g", "s", "b")


def waves(**peak):
    """Node waveforms (two samples) giving one device terminal pair its peak."""
    w = {"d": [0.0, 0.0], "g": [0.0, 0.0], "s": [0.0, 0.0], "b": [0.0, 0.0]}
    for node, v in peak.items():
        w[node] = [0.0, v]
    return w


def test_soa_gate_value():
    lim = 1.6
    step = lim * soa.RESOLUTION
    assert not soa.exceeds(lim + step - EPS, lim)
    assert soa.exceeds(lim + step + EPS, lim)
    assert not soa.exceeds(lim - EPS, lim)


@pytest.mark.parametrize("node", ["d", "g", "s"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_soa_thin_oxide_each_terminal_each_sense(node, sign, monkeypatch):
    """A thin-oxide terminal driven just past the model-card limit, positive or negative, fails;
    just inside passes."""
    monkeypatch.setattr(soa, "model_limits", lambda model: {q: 1.6 for q in soa.QUANTITIES})
    past = sign * 1.6 * (1 + soa.RESOLUTION) * (1 + 1e-5)
    inside = sign * 1.6 * (1 - 1e-5)
    assert not soa.check([THIN], waves(**{node: past}), 3.3).ok
    assert soa.check([THIN], waves(**{node: inside}), 3.3).ok


@pytest.mark.parametrize("sign", [+1, -1])
def test_soa_thick_oxide_against_vddh_settled(sign, monkeypatch):
    vddh = 3.0
    past = sign * vddh * (1 + soa.RESOLUTION) * (1 + 1e-5)
    inside = sign * vddh * (1 - 1e-5)
    # settled sample is the last one (index 1) for both
    r = soa.check([THICK], waves(d=past), vddh, settled=[1])
    assert not r.ok and r.device == "MN1" and r.quantity in ("vds", "vdb", "vgd")
    assert soa.check([THICK], waves(d=inside), vddh, settled=[1]).ok
    # an instantaneous overshoot between settled samples is reported, not gated
    r = soa.check([THICK], waves(d=past), vddh, settled=[0])
    assert r.ok and r.thick_peak["margin"] < 0


@pytest.mark.parametrize("first, second", [(2e-9, 5e-9), (5e-9, 2e-9)])
def test_time_past_vddh_is_the_longest_single_excursion(first, second):
    """Two excursions past 3.0 V of unequal length, in both orders: the longer one is the
    figure (a min would give the shorter; a sum 7 ns)."""
    ts = [0.0, 1e-9, 1e-9 + first, 20e-9, 21e-9, 21e-9 + second, 40e-9]
    vs = [0.0, 3.5, 3.5, 0.0, 3.5, 3.5, 0.0]
    got = soa.time_over(ts, vs, 3.0)
    # each plateau is 3.5 V; its crossings of 3.0 V (plus the resolution) sit on the ramps
    lim = 3.0 * (1 + soa.RESOLUTION)

    def span(t0, t1, t2, t3):   # up-ramp t0 -> t1, down-ramp t2 -> t3
        return (t2 + (1 - lim / 3.5) * (t3 - t2)) - (t0 + lim / 3.5 * (t1 - t0))
    want = max(span(0.0, 1e-9, 1e-9 + first, 20e-9), span(20e-9, 21e-9, 21e-9 + second, 40e-9))
    assert got == pytest.approx(want, rel=1e-9)
    assert got > max(first, second)


def test_time_past_vddh_just_inside_and_just_past_the_limit():
    ts = [0.0, 1e-9, 2e-9, 3e-9]
    assert soa.time_over(ts, [0.0, 3.0, 3.0, 0.0], 3.0) == 0.0
    assert soa.time_over(ts, [0.0, 3.0 * (1 + soa.RESOLUTION) * (1 + 1e-6)] * 2, 3.0) > 0
    # a run that ends past the limit counts to its last sample
    assert soa.time_over(ts, [0.0, 0.0, 4.0, 4.0], 3.0) == pytest.approx(
        3e-9 - (1e-9 + 3.0 * (1 + soa.RESOLUTION) / 4.0 * 1e-9))


def test_soa_check_times_the_worst_thick_peak_not_another():
    """Two thick devices: MNa peaks higher but briefly, MNb lower and longer; the reported
    peak is MNa's and its time is MNa's own (not the longer one of MNb)."""
    a = soa.Mosfet("MNa", "sg13_hv_nmos", "da", "g", "s", "b")
    b = soa.Mosfet("MNb", "sg13_hv_nmos", "db", "g", "s", "b")
    ts = [0.0, 1e-9, 2e-9, 3e-9, 10e-9, 11e-9]
    w = {"da": [0.0, 3.0, 3.9, 3.0, 3.0, 3.0], "db": [0.0, 3.0, 3.5, 3.5, 3.5, 3.0],
         "g": [0.0] * 6, "s": [0.0] * 6, "b": [0.0] * 6}
    for devs in ([a, b], [b, a]):
        r = soa.check(devs, w, 3.3, settled=[5], times=ts)
        assert r.ok and r.thick_peak["device"] == "MNa"
        assert r.thick_peak["peak"] == pytest.approx(3.9)
        assert r.thick_peak["over_ns"] < 2.0
    # without times there is no duration (and no made-up zero)
    assert "over_ns" not in soa.check([a, b], w, 3.3, settled=[5]).thick_peak


def test_soa_thin_oxide_is_gated_on_every_sample():
    w = waves(g=1.7)
    r = soa.check([THIN], w, 3.3, settled=[0])          # peak between settled instants
    assert not r.ok and r.device == "MN0"


# --------------------------------------------------------------------------- LEF equality

def test_lef_equality_gate(tmp_path):
    text = "MACRO c\n  SIZE 7.2 BY 7.56 ;\n  PIN A\n    RECT 0.3 1.5 0.6 2.2 ;\nEND c\n"
    a, b = tmp_path / "a.lef", tmp_path / "b.lef"
    b.write_text(text)
    a.write_text(text)
    assert compare.compare_lef(a, b) == []
    for bad in (text.replace("0.3 1.5", "0.305 1.5"), text.replace("0.3 1.5", "0.295 1.5"),
                text.replace("7.56", "7.565")):
        a.write_text(bad)
        assert compare.compare_lef(a, b), bad


# --------------------------------------------------------------------------- bisection resolution

def test_bisection_finds_the_threshold_within_its_resolution():
    lo, hi, n = char.BISECT
    res = (hi - lo) / 2 ** n
    for thr in (0.3, 0.8219, 0.93, lo + res / 3, hi - res / 3):
        v, hist = char.bisect(lambda x: x >= thr, lo, hi, n)
        assert thr <= v <= thr + res + 1e-9, (thr, v)
        assert char.bracket_ok(hist, res)
        assert len(hist) == 2 + n


def test_bisection_resolution_gate():
    res = 0.01
    step = char.BISECT_ROUND
    ok = [(1.2, True), (0.1, False), (0.5, True), (0.5 - res - step + 1e-7, False)]
    wide = [(1.2, True), (0.1, False), (0.5, True), (0.5 - res - step - 1e-7, False)]
    assert char.bracket_ok(ok, res)
    assert not char.bracket_ok(wide, res)
    # a fail above a pass (not monotone) is no bracket either
    assert not char.bracket_ok([(1.2, True), (0.1, False), (0.5, True), (0.6, False)], res)
    # nothing converts / everything converts
    assert not char.bracket_ok([(1.2, False)], res)
    assert char.bracket_ok([(1.2, True), (0.1, True)], res)
