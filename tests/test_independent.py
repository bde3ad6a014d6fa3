"""Independent figures: the committed Liberty against a bench of our own (tests/indep_bench.py,
nothing of pinch_shift.char), one point of every entry type at every corner.

Per library (one per corner of pinch_shift.corners, VDD / VDDH / temperature read from the
file itself): cell_rise, cell_fall, rise_transition, fall_transition, internal power of VDD and
VDDH (rise and fall) at the middle table point, pin A capacitance, leakage of both input
states, and the sense (X follows A or not) the bench sees, within 5 % (or 2 ps for times).
The netlist is the Magic extraction of the session's rebuilt lsup_xc_1.

The comparison is shown to catch a figure halved or doubled, cell_rise/cell_fall swapped, the
unateness inverted, and another corner's tables served in a library: damaged copies of the
Liberty go through the same comparison the real check uses, no new simulation.
"""
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import indep_bench as ib
import indep_study as ist
from pinch_shift.corners import CORNERS, lib_name

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib" / "liberty"        # the committed libraries
CELL = "lsup_xc_1"
WORKERS = 2                               # ngspice runs at a time (one thread each)
LIBS = {c.name: LIBERTY / f"{lib_name(c.process, c.vdd, c.vddh, c.temp)}.lib"
        for c in CORNERS.values()}
EPS = 1e-6


@pytest.fixture(scope="module")
def sims(rebuilt, tmp_path_factory):
    """{corner: bench figures}, every corner's benches in one pool of WORKERS."""
    _, cell, _ = rebuilt
    net = cell / "extract" / f"{CELL}.pex.spice"
    assert net.is_file(), f"no extracted netlist {net}"
    missing = [str(p) for p in LIBS.values() if not p.is_file()]
    assert not missing, f"committed Liberty missing: {missing}"
    base = tmp_path_factory.mktemp("indep")
    t0 = time.monotonic()
    with ThreadPoolExecutor(WORKERS) as pool:
        waits = {c: ib.submit(pool, net, CELL, p, base / c) for c, p in LIBS.items()}
        out = {c: w() for c, w in waits.items()}
    print(f"\nindependent benches: {3 * len(out)} ngspice runs on {WORKERS} workers, "
          f"{time.monotonic() - t0:.1f} s")
    return out


def figures(text: str, sim: dict) -> dict:
    return ib.liberty_figures(text, CELL, sim["i"], sim["j"])


def table(lib: dict, sim: dict) -> str:
    rows = [f"{'figure':<18} {'Liberty':>12} {'bench':>12} {'diff %':>8}"]
    for f in ib.FIGURES:
        rows.append(f"{f:<18} {lib[f]:>12.6g} {sim[f]:>12.6g} {ib.pct(lib[f], sim[f]):>+8.2f}")
    return "\n".join(rows)


# --------------------------------------------------------------------------- the check

@pytest.mark.parametrize("corner", list(CORNERS))
def test_liberty_agrees_with_independent_bench(corner, sims):
    sim = sims[corner]
    lib = figures(LIBS[corner].read_text(), sim)
    print(f"\n{LIBS[corner].name} at slew {sim['slew']} ns, load {sim['load']} pF\n"
          + table(lib, sim))
    bad = ib.compare(lib, sim)
    assert not bad, f"{LIBS[corner].name}:\n" + "\n".join(bad) + "\n" + table(lib, sim)
    # a leakage figure that agrees only within the bench's resolution is a shortfall
    rows = [r for r in (ROOT / "SHORTFALLS.md").read_text().splitlines()
            if "lsup_xc_1 leakage below the bench's resolution" in r]
    for f in ib.LEAK_FIGURES:
        if ib.below_resolution(f, lib[f], sim[f]):
            state = f.split()[1]
            assert rows and f"{corner} {state}" in rows[0], \
                f"SHORTFALLS.md has no row for {f} at {corner} ({lib[f]:.3g} vs {sim[f]:.3g} nW)"


# --------------------------------------------------------------------------- its limits

@pytest.mark.parametrize("figure,ref", [("cell_rise", 1.0),       # 5 % wins
                                        ("cell_fall", 0.02),      # 2 ps wins
                                        ("cap_A", 0.012),         # no 2 ps floor off time
                                        ("VDD rise_power", -0.001),
                                        ("leak !A", 0.0213),      # 5 % wins
                                        ("leak A", 8.8e-05)])     # the resolution wins
@pytest.mark.parametrize("sign", [+1, -1])
def test_tolerance_just_inside_passes_just_past_fails(figure, ref, sign):
    floor = ib.ABS_NS if figure in ib.TIME_FIGURES else \
        ib.LEAK_RES_NW if figure in ib.LEAK_FIGURES else 0.0
    tol = max(ib.REL * abs(ref), floor)
    assert ib.tolerance(figure, ref) == pytest.approx(tol)
    step = EPS * abs(ref)
    assert ib.agree(figure, ref, ref + sign * (tol - step))
    assert not ib.agree(figure, ref, ref + sign * (tol + step))


def _waves(x_after_rise: float, vddh: float = 3.3) -> dict:
    """ngspice values of a timing bench whose X ends at x_after_rise after A's rise."""
    plan = ib.timing_plan(0.15)
    x_rise = x_after_rise
    vals = {"xb_2": vddh - x_rise, "xe_2": x_rise, "xb_3": x_rise, "xe_3": vddh - x_rise,
            "d_2": 0.5e-9, "d_3": 0.7e-9, "tx_2": 0.2e-9, "tx_3": -0.3e-9,
            "ta_2": 0.15e-9, "ta_3": -0.15e-9, "qvin_2": -1e-14, "qvin_3": 1e-14}
    for k in (2, 3):
        vals[f"x50_{k}"] = (plan["t"][k] + 1.0) * 1e-9
        vals[f"qvlo_{k}"] = vals[f"qvhi_{k}"] = 0.0
    return vals, plan


def test_bench_takes_the_sense_from_the_waveform():
    op = {"vdd": 1.2, "vddh": 3.3}
    still = {0: {"p_vdd": 0.0, "p_vddh": 0.0}, 1: {"p_vdd": 0.0, "p_vddh": 0.0}}
    vals, plan = _waves(3.3)
    pos = ib.timing_figures(vals, plan, op, 0.0, still)
    assert pos["sense"] == "positive_unate"
    assert (pos["cell_rise"], pos["cell_fall"]) == pytest.approx((0.5, 0.7))
    vals, plan = _waves(0.0)                 # X falls when A rises: an inverter
    neg = ib.timing_figures(vals, plan, op, 0.0, still)
    assert neg["sense"] == "negative_unate"
    assert (neg["cell_rise"], neg["cell_fall"]) == pytest.approx((0.7, 0.5))
    assert (neg["rise_transition"], neg["fall_transition"]) == pytest.approx((0.3, 0.2))
    vals, plan = _waves(3.3)
    vals["xe_2"] = 0.6 * 3.3                 # X stuck half way: no figure at all
    with pytest.raises(ib.BenchError):
        ib.timing_figures(vals, plan, op, 0.0, still)


# --------------------------------------------------------------------------- what it catches

def new_problems(text: str, sim: dict, corner: str) -> list:
    """What a damaged copy of the corner's Liberty adds to the committed one's problems, so
    each catch below stands whether or not the committed file itself passes."""
    before = set(ib.compare(figures(LIBS[corner].read_text(), sim), sim))
    return [p for p in ib.compare(figures(text, sim), sim) if p not in before]


@pytest.mark.parametrize("corner", list(CORNERS))
def test_a_figure_halved_or_doubled_is_caught(corner, sims):
    """Every entry type, from a Liberty that agrees exactly with the bench: off by a factor
    of two, that entry and only it is reported."""
    sim = sims[corner]
    exact = dict(figures(LIBS[corner].read_text(), sim), **{f: sim[f] for f in ib.FIGURES})
    assert ib.compare(exact, sim) == []
    rows = [r for r in (ROOT / "SHORTFALLS.md").read_text().splitlines()
            if "lsup_xc_1 leakage below the bench's resolution" in r]
    for f in ib.FIGURES:
        if f in ib.LEAK_FIGURES and abs(sim[f]) <= 2 * ib.LEAK_RES_NW:
            # half of it is within what the bench resolves: no bench can catch that, and the
            # figure stands in SHORTFALLS.md as not verified
            assert rows and f"{corner} {f.split()[1]}" in rows[0], (corner, f, sim[f])
            factors = (2.0,) if abs(sim[f]) > ib.LEAK_RES_NW else ()
        else:
            factors = (0.5, 2.0)
        for factor in factors:
            problems = ib.compare(dict(exact, **{f: sim[f] * factor}), sim)
            assert len(problems) == 1 and problems[0].startswith(f"{f}:"), (f, factor, problems)


def _halve_middle_cell_rise(text: str, sim: dict) -> str:
    """The Liberty text with the compared cell_rise value halved."""
    m = re.search(r"cell_rise \(\w+\) \{.*?values \(\s*\\\s*((?:\"[^\"]*\"[,\s\\]*)+)\);",
                  text, re.S)
    rows = re.findall(r'"([^"]*)"', m.group(1))
    vals = [v.strip() for v in rows[sim["i"]].split(",")]
    vals[sim["j"]] = f"{float(vals[sim['j']]) / 2:.6g}"
    new_rows = m.group(1).replace(f'"{rows[sim["i"]]}"', f'"{", ".join(vals)}"', 1)
    return text[:m.start(1)] + new_rows + text[m.end(1):]


@pytest.mark.parametrize("corner", list(CORNERS))
def test_halved_value_in_the_text_is_caught(corner, sims):
    sim = sims[corner]
    text = LIBS[corner].read_text()
    bad = _halve_middle_cell_rise(text, sim)
    assert bad != text
    problems = new_problems(bad, sim, corner)
    assert len(problems) == 1 and problems[0].startswith("cell_rise:"), problems


@pytest.mark.parametrize("corner", list(CORNERS))
def test_rise_and_fall_swapped_is_caught(corner, sims):
    sim = sims[corner]
    text = LIBS[corner].read_text()
    swapped = re.sub(r"\bcell_(rise|fall) \(",
                     lambda m: f"cell_{'fall' if m.group(1) == 'rise' else 'rise'} (", text)
    assert swapped != text
    problems = new_problems(swapped, sim, corner)
    assert any(p.startswith("cell_rise:") for p in problems), problems
    assert any(p.startswith("cell_fall:") for p in problems), problems


@pytest.mark.parametrize("corner", list(CORNERS))
def test_unateness_inverted_is_caught(corner, sims):
    sim = sims[corner]
    text = LIBS[corner].read_text()
    flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
    inv = re.sub(r"timing_sense : (\w+);", lambda m: f"timing_sense : {flip[m.group(1)]};", text)
    inv = re.sub(r'function : "(!?)A";',
                 lambda m: f'function : "{"" if m.group(1) else "!"}A";', inv)
    assert inv != text
    # the sense alone: every table is where it was
    problems = new_problems(inv, sim, corner)
    assert len(problems) == 1 and problems[0].startswith("sense:"), problems
    # and half a flip (function and timing_sense disagreeing) is no sense at all
    half = text.replace("positive_unate", "negative_unate")
    assert any(p.startswith("sense:") for p in new_problems(half, sim, corner))


def _cell_group(text: str) -> tuple[int, int]:
    """Span of `cell (CELL) { ... }` in a library's text."""
    start = text.index(f"cell ({CELL})")
    depth, k = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        k += 1
        if depth == 0:
            return start, k


@pytest.mark.parametrize("corner", ["slow_125", "slow_m40"])
def test_fast_tables_served_as_slow_are_caught(corner, sims):
    """A min (fast) table in a max (slow) library: the slow library's own header, the fast
    library's cell; and the fast library whole in place of the slow one."""
    sim = sims[corner]
    slow, fast = LIBS[corner].read_text(), LIBS["fast_m40"].read_text()
    a, b = _cell_group(slow)
    c, d = _cell_group(fast)
    problems = new_problems(slow[:a] + fast[c:d] + slow[b:], sim, corner)
    assert not any(p.startswith("operating point") for p in problems), problems
    for f in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert any(p.startswith(f"{f}:") for p in problems), (f, problems)
    whole = new_problems(fast, sim, corner)
    assert any(p.startswith("operating point vdd") for p in whole), whole


@pytest.mark.parametrize("corner", list(CORNERS))
def test_tables_read_at_another_point_are_caught(corner, sims):
    """The bench simulates the point the Liberty's indices name: a moved index is reported."""
    sim = sims[corner]
    text = LIBS[corner].read_text()
    moved = re.sub(r'(index_2 \("[^"]*)\b' + re.escape(f"{sim['load']:g}") + r"\b",
                   lambda m: m.group(1) + f"{sim['load'] * 1.5:g}", text)
    assert moved != text
    problems = new_problems(moved, sim, corner)
    assert any(p.startswith("tables read at") for p in problems), problems


# --------------------------------------------------------------------------- thick overshoot

@pytest.fixture(scope="module")
def overshoots(rebuilt, tmp_path_factory):
    """(the char summary's overshoot per corner, the bench's figures): lsup_xc_1's extracted
    netlist and the kit's sg13g2_LevelUp in the bench of tests/indep_study.py, at the VDDL,
    frequency and load the summary says char used."""
    _, cell, summary = rebuilt
    net = cell / "extract" / f"{CELL}.pex.spice"
    base = tmp_path_factory.mktemp("over")
    ov = {c: s["overshoot"] for c, s in summary["corners"].items()}

    def one(job):
        corner, who = job
        o, vh = ov[corner], summary["corners"][corner]["vddh"]
        assert o["vddl"] == ist.OVER_VDDL, o["vddl"]
        if who == "cell":
            make, pairs = ist.extracted_deck(net, CELL, corner, vh, o["cload_f"], o["freq_hz"])
        else:
            make, pairs = ist.overshoot_deck("kit", None, corner, vh, o["cload_f"], o["freq_hz"])
        folder = base / f"{corner}_{who}"
        r = ist.run(make, folder)
        return ("over", CELL, corner, who), ist.overshoot_figures(r.vals, pairs, folder, vh)
    with ThreadPoolExecutor(WORKERS) as pool:
        sims = dict(pool.map(one, [(c, w) for c in ov for w in ("cell", "kit")]))
    return {"overshoot": ov}, sims


def test_datasheet_overshoot_agrees(overshoots):
    """The datasheet's overshoot line (this cell and the kit's LevelUp, per corner) against
    the bench of its own."""
    rep, sims = overshoots
    assert set(rep["overshoot"]) == set(CORNERS)
    bad = ist.compare_overshoot(rep, sims, CELL)
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("what", ["peak doubled past VDDH", "time halved", "kit as cell"])
def test_a_damaged_datasheet_overshoot_is_caught(overshoots, what):
    import copy
    rep, sims = overshoots
    bad = copy.deepcopy(rep)
    o = bad["overshoot"]["typ"]
    if what == "peak doubled past VDDH":
        o["cell"]["peak"] = o["cell"]["limit"] + 2 * (o["cell"]["peak"] - o["cell"]["limit"])
    elif what == "time halved":
        o["kit"]["over_ns"] /= 2
    else:
        o["cell"], o["kit"] = o["kit"], o["cell"]
    before = set(ist.compare_overshoot(rep, sims, CELL))
    assert [p for p in ist.compare_overshoot(bad, sims, CELL) if p not in before]
