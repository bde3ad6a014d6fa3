"""Magic extraction (pinch_shift.extract): the parasitic netlist keeps every capacitance.

The per-net C gate (compare_caps) and the C swap (merge_caps) are pure and tested on numbers
and on the hand-written pair in tests/cases/extract/. The kit tests synthesise lsup_xc_1, extract
it, check its C against the C-only extraction, catch Magic's own extresist netlist (the old
flow, Magic issue #550), and simulate the netlist with ngspice. No kit -> fail 'nokit'.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kit import need_kit
from pinch_shift import extract as ex

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "extract"
CELL = "lsup_xc_1"

# a C-only extraction as numbers: A, AN, QB, X and the ground VSS
REF = [("A", "VSS", 1.0), ("AN", "VSS", 2.0), ("QB", "VSS", 1.0), ("X", "VSS", 1.5),
       ("A", "QB", 1.0), ("A", "AN", 0.2), ("AN", "X", 0.5), ("QB", "X", 0.4)]


def _total(caps, net):
    return ex.net_caps(caps)[0][net]


def _scaled_ground(caps, net, pct):
    """``caps`` with ``net``'s ground C changed so its total C moves by ``pct`` %."""
    delta = _total(caps, net) * pct / 100.0
    return [(a, b, c + delta if (a, b) == (net, "VSS") else c) for a, b, c in caps]


def _grounded(caps, a, b, amount):
    """``amount`` fF of coupling a-b moved to ground on both nets (each net's total kept)."""
    out = []
    for x, y, c in caps:
        if {x, y} == {a, b}:
            c -= amount
        elif (x, y) in ((a, "VSS"), (b, "VSS")):
            c += amount
        out.append((x, y, c))
    return out


# --------------------------------------------------------------------------- folding, parsing

def test_fold_takes_split_nodes_back_to_their_net():
    assert ex.fold("a_54_166.t3") == "a_54_166"
    assert ex.fold("a_54_166.n12") == "a_54_166"
    assert ex.fold("a_54_166.r0") == "a_54_166"
    assert ex.fold("a_54_166#") == "a_54_166"          # C-only keeps Magic's '#'
    assert ex.fold("VSS") == "VSS" and ex.fold("X.t0") == "X"
    assert ex.fold("net.b2") == "net.b2"                # only extresist's own suffixes


def test_parse_caps_reads_magic_values_and_floating_notes():
    caps = ex.parse_caps((CASES / "chain_conly.spice").read_text())
    assert ("a_10_20#", "VSS", 2.0) in caps                # '**FLOATING' cut off
    assert len(caps) == 9
    assert ex.parse_caps("C1 a b 0.17p\nC2 a b 95f\nC3 a 0 1e-15\n") == [
        ("a", "b", pytest.approx(170.0)), ("a", "b", 95.0), ("a", "0", pytest.approx(1.0))]
    with pytest.raises(ex.ExtractError, match="not understood"):
        ex.parse_caps("C1 a b 1.0q\n")


# --------------------------------------------------------------------------- the 2 % gate

def test_equal_netlists_pass_with_split_nodes_folded():
    rc = [("A", "VSS", 1.0), ("AN.t0", "VSS", 1.2), ("AN.n0", "VSS", 0.8),
          ("QB.t1", "VSS", 1.0), ("X", "VSS", 1.0), ("X.t0", "VSS", 0.5),
          ("A", "QB.t0", 0.6), ("A", "QB.n2", 0.4), ("A", "AN.t0", 0.2),
          ("AN.n0", "X.t0", 0.5), ("QB.t1", "X", 0.4)]
    chk = ex.compare_caps(rc, REF)
    assert chk.ok, chk.problems
    assert abs(chk.worst[1]) < 1e-9
    assert {r[0] for r in chk.rows} == {"A", "AN", "QB", "X", "VSS"}


@pytest.mark.parametrize("pct, ok", [(-2.1, False), (2.1, False), (-1.9, True), (1.9, True)])
def test_net_total_gate(pct, ok):
    chk = ex.compare_caps(_scaled_ground(REF, "AN", pct), REF)
    assert chk.ok is ok, chk.problems
    row = [r for r in chk.rows if r[0] == "AN"][0]
    assert row[3] == pytest.approx(pct)
    if not ok:
        assert any(p.startswith("net AN:") and f"{pct:+.2f} %" in p for p in chk.problems)


def test_dropped_coupling_is_caught():
    rc = [c for c in REF if {c[0], c[1]} != {"A", "QB"}]
    chk = ex.compare_caps(rc, REF)
    assert not chk.ok
    assert any(p.startswith("net A:") for p in chk.problems)
    assert any(p.startswith("C A-QB:") for p in chk.problems)


@pytest.mark.parametrize("pct, ok", [(2.1, False), (1.9, True)])
def test_coupling_moved_to_ground_gate(pct, ok):
    """Net totals unchanged; the A-QB coupling loses pct % of the smaller net (A, 2.2 fF)."""
    amount = _total(REF, "A") * pct / 100.0
    rc = _grounded(REF, "A", "QB", amount)
    assert _total(rc, "A") == pytest.approx(_total(REF, "A"))
    assert _total(rc, "QB") == pytest.approx(_total(REF, "QB"))
    chk = ex.compare_caps(rc, REF)
    assert chk.ok is ok, chk.problems
    if not ok:
        assert [p for p in chk.problems if p.startswith("C A-QB:")]


def test_extra_coupling_gate():
    for pct, ok in ((2.1, False), (1.9, True)):
        amount = min(_total(REF, "AN"), _total(REF, "QB")) * pct / 100.0
        rc = _grounded(REF, "AN", "QB", -amount) + [("AN", "QB", amount)]
        assert ex.compare_caps(rc, REF).ok is ok


def test_net_missing_from_c_only_fails():
    chk = ex.compare_caps(REF + [("junk", "VSS", 0.01)], REF)
    assert any("junk" in p and "not in the C-only" in p for p in chk.problems)


# --------------------------------------------------------------------------- hand-written case

def test_issue_550_case_is_caught_and_the_swap_fixes_it():
    conly = (CASES / "chain_conly.spice").read_text()
    rc = (CASES / "chain_extresist.spice").read_text()
    ref = ex.parse_caps(conly)
    old = ex.compare_caps(ex.parse_caps(rc), ref)
    bad = {p.split(":")[0] for p in old.problems}
    assert {"net a_10_20", "C A-a_10_20", "C VSS-a_10_20", "C VSS-X"} <= bad, bad
    assert dict((r[0], r[3]) for r in old.rows)["a_10_20"] == pytest.approx(-100 * 2.0 / 2.75)

    merged = ex.merge_caps(rc, ref, "VSS")
    new = ex.compare_caps(ex.parse_caps(merged), ref)
    assert new.ok, new.problems
    assert abs(new.worst[1]) < 1e-3
    cards = [ln.split() for ln in merged.splitlines() if ln.strip()]
    # devices and resistors as they were
    keep = [ln for ln in rc.splitlines() if ln[:1] in "XR"]
    assert [ln for ln in merged.splitlines() if ln[:1] in "XR"] == keep
    caps = [c for c in cards if c[0][0] == "C"]
    assert len({c[0] for c in caps}) == len(caps)          # unique card names
    # a coupling stays a coupling between the two nets' nodes
    an_a = [c for c in caps if {ex.fold(c[1]), ex.fold(c[2])} == {"A", "a_10_20"}]
    assert an_a and all("VSS" not in c[1:3] for c in an_a)
    assert sum(float(c[3][:-1]) for c in an_a) == pytest.approx(0.2, rel=1e-5)
    # AN's C goes to its nodes in proportion to what extresist gave them: n0 had 0.3 of 0.75
    on = lambda node: sum(float(c[3][:-1]) for c in caps if node in c[1:3])  # noqa: E731
    assert on("a_10_20.n0") == pytest.approx(0.4 * 2.75, rel=1e-5)      # 6 digits written
    assert on("a_10_20.t3") == pytest.approx(0.05 / 0.75 * 2.75, rel=1e-5)
    # ground C goes to the substrate's main node only
    assert not [c for c in caps if re.match(r"VSS\.", c[1]) or re.match(r"VSS\.", c[2])]


def test_merge_refuses_a_net_the_rc_netlist_lacks():
    with pytest.raises(ex.ExtractError, match="no node"):
        ex.merge_caps("X0 a b VSS VSS sg13_lv_nmos w=1u l=1u\n", [("c", "VSS", 1.0)], "VSS")


def test_report_round_trip(tmp_path):
    chk = ex.compare_caps(_scaled_ground(REF, "AN", -2.1), REF)
    p = ex.write_cap_report(tmp_path / "c.cap.txt", chk, "c", "c.pex.spice", "VSS")
    text = p.read_text()
    assert "FAIL net AN" in text
    assert ex.read_cap_report(p) == ("AN", -2.1)


# --------------------------------------------------------------------------- real cell (kit)

@pytest.fixture(scope="module")
def cell(tmp_path_factory, library):
    need_kit("magic", "ngspice")
    import shutil
    src = library[CELL]["dir"]
    assert src is not None, library[CELL]["log"]
    d = tmp_path_factory.mktemp("extract") / CELL
    shutil.copytree(src, d)
    out = d / "extract"
    try:
        net = ex.extract(d / f"{CELL}.gds", CELL, out)
    except ex.ExtractError as e:
        pytest.fail(str(e) if str(e).startswith("nokit") else f"extract failed: {e}")
    return d, out, net


def _table(chk):
    return "\n".join(f"  {n:<12} C-only {ref:7.4f} fF  RC {rc:7.4f} fF  {pct:+7.2f} %"
                     for n, ref, rc, pct in chk.rows)


def test_real_cell_passes_the_check(cell):
    _, out, net = cell
    ref = ex.parse_caps((out / "magic_c" / f"{CELL}.raw.spice").read_text(), CELL)
    chk = ex.compare_caps(ex.parse_caps(net.read_text(), CELL), ref)
    print(f"\n{CELL} new flow, worst {chk.worst[0]} {chk.worst[1]:+.4f} %\n{_table(chk)}")
    assert chk.ok, chk.problems
    # every net of the cell is in the table: 5 ports and the 3 inner nets AN, QB, Q
    assert len(chk.rows) == 8
    net_name, pct = ex.read_cap_report(out / f"{CELL}.cap.txt")
    assert abs(pct) <= ex.CAP_LIMIT_PCT and net_name in {r[0] for r in chk.rows}


def test_same_gds_same_netlist(cell, tmp_path):
    """Magic orders its C-only capacitors differently from run to run, and writes either net
    of a coupling first; the merged netlist must not follow it (a marginal bisection step, or
    a pA leakage, would)."""
    import random
    d, out, net = cell
    rc = (out / "magic_rc" / f"{CELL}.raw.spice").read_text()
    ref = ex.parse_caps((out / "magic_c" / f"{CELL}.raw.spice").read_text(), CELL)
    shuffled = list(ref)
    random.Random(7).shuffle(shuffled)
    assert shuffled != ref
    assert ex.merge_caps(rc, shuffled, "VSS", CELL) == ex.merge_caps(rc, ref, "VSS", CELL)
    flipped = [(b, a, c) if k % 2 else (a, b, c) for k, (a, b, c) in enumerate(shuffled)]
    assert ex.merge_caps(rc, flipped, "VSS", CELL) == ex.merge_caps(rc, ref, "VSS", CELL)
    again = ex.extract(d / f"{CELL}.gds", CELL, tmp_path / "again")
    assert again.read_text().splitlines()[1:] == net.read_text().splitlines()[1:]


def test_old_flow_netlist_is_caught(cell):
    """Magic's own extresist netlist (what the old flow wrote) fails the same check."""
    _, out, _ = cell
    ref = ex.parse_caps((out / "magic_c" / f"{CELL}.raw.spice").read_text(), CELL)
    old = (out / "magic_rc" / f"{CELL}.raw.spice").read_text()
    assert "extresist" in (out / "magic_rc" / "extract.tcl").read_text()
    chk = ex.compare_caps(ex.parse_caps(old, CELL), ref)
    print(f"\n{CELL} old flow, worst {chk.worst[0]} {chk.worst[1]:+.2f} %\n{_table(chk)}")
    assert not chk.ok
    low = {n for n, ref_c, rc_c, pct in chk.rows if pct < -ex.CAP_LIMIT_PCT}
    assert "A" in low and len(low) >= 4, low              # A and the three split inner nets
    assert any(p.startswith("C A-") and "RC 0.0000 fF" in p for p in chk.problems)


def test_extract_raises_when_the_check_fails(cell, monkeypatch, tmp_path):
    """The gate is wired into extract(): with the C swap undone it stops, no netlist left."""
    d, _, _ = cell
    monkeypatch.setattr(ex, "merge_caps", lambda rc_text, *a, **k: rc_text)
    with pytest.raises(ex.ExtractError, match=r"more than 2 %"):
        ex.extract(d / f"{CELL}.gds", CELL, tmp_path)
    assert not (tmp_path / f"{CELL}.pex.spice").exists()
    assert "* FAIL net" in (tmp_path / f"{CELL}.cap.txt").read_text()


def test_netlist_format_is_what_char_reads(cell):
    from pinch_shift.char import load_dut
    _, _, net = cell
    text = net.read_text()
    heads = re.findall(r"^\.subckt .*$", text, re.M | re.I)
    assert heads == [f".subckt {CELL} A X VDD VDDH VSS"]
    # one device card per drawn finger (cell.json says how each device was folded)
    import json
    info = json.loads((cell[0] / "cell.json").read_text())
    fingers = sum(d["fingers"] for d in info["devices"].values())
    assert len(re.findall(r"^X\S* .*\bsg13_(lv|hv)_[np]mos\b", text, re.M)) == fingers
    assert re.search(r"^R\d", text, re.M) and re.search(r"^C\d", text, re.M)
    assert "**" not in text
    dut = load_dut(net)
    assert dut.name == CELL and dut.ports == ["A", "X", "VDD", "VDDH", "VSS"]


def test_netlist_converts_in_ngspice(cell, tmp_path):
    """A tiny deck of our own: A 0/1.2 V twice, X must reach 3.3 V / 0 V each time (typ)."""
    _, _, net = cell
    kit = ex.kit_root()
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "deck.sp").write_text(f"""* {CELL} extracted, typ
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include {net}
XDUT a x vddl vddh 0 {CELL}
VL vddl 0 1.2
VH vddh 0 3.3
VA a 0 PWL(0 0 1u 0 1.001u 1.2 3u 1.2 3.001u 0 5u 0 5.001u 1.2 7u 1.2 7.001u 0 9u 0)
CL x 0 5f
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 2n 9u 0 2n
meas tran h1 find v(x) at=2.9u
meas tran l1 find v(x) at=4.9u
meas tran h2 find v(x) at=6.9u
meas tran l2 find v(x) at=8.9u
quit
.endc
.end
""")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=env, text=True,
                       capture_output=True, stdin=subprocess.DEVNULL)
    log = r.stdout + r.stderr
    v = {m[0]: float(m[1]) for m in re.findall(r"^(h1|l1|h2|l2)\s*=\s*(\S+)", log, re.M)}
    assert r.returncode == 0 and len(v) == 4, log[-2000:]
    assert v["h1"] > 0.9 * 3.3 and v["h2"] > 0.9 * 3.3, v
    assert v["l1"] < 0.1 * 3.3 and v["l2"] < 0.1 * 3.3, v


def test_lvs_mode_still_works(cell):
    """ngspice(lvs) extraction: M devices, no parasitics; netgen matches it to the CDL."""
    need_kit("netgen")
    d, out, _ = cell
    lvs = ex.extract(d / f"{CELL}.gds", CELL, out, mode="lvs")
    text = lvs.read_text()
    assert f".subckt {CELL} A X VDD VDDH VSS" in text
    assert not re.search(r"^[RC]\d", text, re.M)
    setup = ex.kit_root() / "libs.tech" / "netgen" / "ihp-sg13g2_setup.tcl"
    cdl = d / f"{CELL}.cdl"
    r = subprocess.run(["netgen", "-batch", "lvs", f"{lvs} {CELL}", f"{cdl} {CELL}", str(setup),
                        str(out / "netgen.out")], cwd=out, text=True, capture_output=True,
                       stdin=subprocess.DEVNULL)
    assert "Circuits match uniquely" in r.stdout + r.stderr, (r.stdout + r.stderr)[-2000:]
