"""Characterisation benches (pinch_shift.char) on the lsup_xc schematic, kit models.

Needs $PDK_ROOT/ihp-sg13g2 and ngspice; without them every test fails with 'nokit'.
About 30-40 s in all on 8 cores.
"""
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from pinch_shift import char

CDL = Path(__file__).resolve().parents[1] / "cells" / "lsup_xc.cdl"


@pytest.fixture(scope="module")
def kit():
    try:
        char.kit_dir()
        char.ngspice_exe()
    except char.CharError as e:
        msg = str(e)
        pytest.fail(msg if msg.startswith("nokit") else f"nokit: {msg}")
    if not CDL.is_file():
        pytest.fail(f"lsup_xc source netlist {CDL} missing")
    return char.default_runner()


def broken_no_output_inverter() -> str:
    """lsup_xc with the output inverter removed and X wired to the latch node QB: X = !A."""
    text = CDL.read_text()
    text = re.sub(r"^M[NP]3 .*\n", "", text, flags=re.M)
    return re.sub(r"\bQB\b", "X", text)


def test_loads_cdl_ports_and_devices(kit):
    dut = char.load_dut(CDL)
    assert dut.name == "lsup_xc"
    assert [p.upper() for p in dut.ports] == ["A", "X", "VDD", "VDDH", "VSS"]
    assert len(re.findall(r"^XM", dut.text, re.M)) == 8


def test_converts_schematic_typ_1v2(kit):
    ok, det = char.converts(CDL, "typ", 1.2, 3.3, runner=kit)
    assert ok, det["reason"]
    assert [c["A"] for c in det["checks"]] == [0, 1, 0, 1, 0]
    assert all(d is not None and 0 < d < 100 for d in det["delay_ns"]["rise"])
    assert all(d is not None and 0 < d < 100 for d in det["delay_ns"]["fall"])


def test_fails_at_0v3(kit):
    ok, det = char.converts(CDL, "typ", 0.3, 3.3, runner=kit)
    assert not ok and det["reason"]


def test_broken_netlist_does_not_convert(kit):
    ok, det = char.converts(broken_no_output_inverter(), "typ", 1.2, 3.3, runner=kit)
    assert not ok
    assert "A=1" in det["reason"] or "A=0" in det["reason"]


def test_bisection_monotone_and_deterministic(kit):
    def run(_):
        return char.min_vddl(CDL, "typ", 3.3, iterations=5, runner=kit)

    with ThreadPoolExecutor(2) as ex:
        (v1, h1), (v2, h2) = ex.map(run, range(2))
    assert v1 == v2 and h1 == h2
    assert v1 is not None and 0.1 < v1 < 1.2
    passing = [v for v, ok in h1 if ok]
    failing = [v for v, ok in h1 if not ok]
    assert min(passing) == v1
    assert max(failing) < min(passing)
    assert len(h1) == 2 + 5
    # the converting neighbour interval is as narrow as the count says
    assert v1 - max(failing) <= (1.2 - 0.1) / 2 ** 5 + 1e-9


def test_timing_point_and_resim(kit):
    r = char.timing_point(CDL, "typ", 1.2, 3.3, 0.06, 0.004, runner=kit)
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert 0.001 < r[k] < 20, (k, r[k])
    assert 0.0005 < r["cap_pf"] < 0.05
    table = {k: [[round(r[k], 6)]] for k in
             ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    js = {"cell": "lsup_xc",
          "corner": {"name": "typ", "process": "typ", "lib": "mos_tt", "temp": 25.0,
                     "vddl": 1.2, "vddh": 3.3},
          "index_1": [0.06], "index_2": [0.004], "pins": {"A": {"capacitance": 0.005}},
          "arcs": [{"related_pin": "A", "pin": "X", "timing_sense": "positive_unate",
                    **table}],
          "leakage_power": 0.0, "energy_per_transition": 0.0, "netlist": "schematic"}
    res = char.resim_arc(CDL, js, 0, 0, runner=kit)
    assert res["ok"], res
    js["arcs"][0]["cell_rise"][0][0] *= 1.2      # a 20 % off table is caught
    assert not char.resim_arc(CDL, js, 0, 0, runner=kit)["ok"]


def test_extract_kit_cell(kit, tmp_path):
    """Magic R+C extraction of a kit cell (copied to tmp), wrapped with the given ports."""
    from pinch_shift import extract
    if not shutil.which("magic"):
        pytest.fail("nokit: magic not on PATH")
    src = char.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
    if not src.is_file():
        pytest.fail(f"nokit: {src} missing")
    gds = tmp_path / "stdcell.gds"
    shutil.copy(src, gds)
    out = extract.extract(gds, "sg13g2_inv_1", tmp_path, ports=("A", "Y", "VDD", "VSS"))
    text = out.read_text()
    assert ".subckt sg13g2_inv_1 A Y VDD VSS" in text
    assert re.search(r"^X\S* .*sg13_lv_nmos", text, re.M)
    assert re.search(r"^R\d", text, re.M) and re.search(r"^C\d", text, re.M)
    assert "**" not in text.split("\n", 1)[1]          # ngspice rejects "**FLOATING"
    with pytest.raises(extract.ExtractError, match="not nets"):      # no X / VDDH in an inverter
        extract.extract(gds, "sg13g2_inv_1", tmp_path, ports=("A", "X", "VDD", "VDDH", "VSS"))
    with pytest.raises(extract.ExtractError, match="sg13g2_inv_1.cdl is missing"):
        extract.extract(gds, "sg13g2_inv_1", tmp_path)      # ports come from the cell's CDL


def _spy_decks(kit, monkeypatch) -> list:
    """Every deck the runner is given from now on, in order."""
    decks = []
    real = kit.run

    def spy(deck, columns):
        decks.append(deck)
        return real(deck, columns)
    monkeypatch.setattr(kit, "run", spy)
    return decks


def test_benches_start_from_power_up(kit, monkeypatch):
    """No bench sets a start state (.nodeset / .ic): each starts from the DC operating point,
    as at power-up, and the conversion bench's first half period (A low) judges that state."""
    decks = _spy_decks(kit, monkeypatch)
    ok, det = char.converts(CDL, "typ", 1.2, 3.3, runner=kit)
    assert ok and det["checks"][0]["A"] == 0 and det["checks"][0]["ok"]
    char.timing_point(CDL, "typ", 1.2, 3.3, 0.06, 0.004, half=20e-9, runner=kit)
    char.leakage(CDL, "typ", 1.2, 3.3, runner=kit)
    assert len(decks) == 3
    for d in decks:
        assert not re.search(r"^\s*\.(nodeset|ic)\b", d, re.M | re.I), d[:400]
    # the power-up check has teeth: the same cell with its output inverter dropped (X = QB)
    # powers up with X high while A is low, and the first half period says so
    ok, det = char.converts(broken_no_output_inverter(), "typ", 1.2, 3.3, runner=kit)
    assert not ok and det["checks"][0]["A"] == 0 and not det["checks"][0]["ok"]


# ----------------------------------------------------------------------------- the cell spec

AND = Path(__file__).resolve().parent / "cases" / "netlist" / "spec_good_and.cdl"


def test_vectors_and_supplies_come_from_the_spec():
    from pinch_shift.netlist import parse_cdl
    xc, iso = parse_cdl(CDL).spec, parse_cdl(AND).spec
    assert char.input_vectors(xc) == [{"A": v} for v in (0, 1, 0, 1, 0)]
    walk = char.input_vectors(iso)
    assert walk[0] == walk[-1] == {"A": 0, "EN": 0} and len(walk) == 7
    assert {tuple(v.values()) for v in walk} == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert all(sum(a[q] != b[q] for q in a) == 1 for a, b in zip(walk, walk[1:]))
    with pytest.raises(char.CharError, match="exactly the inputs"):
        char.input_vectors(iso, [{"A": 1}])
    assert char.bench_supplies(xc, "slow_m40", 0.3, 3.0) == {"VDD": 0.3, "VDDH": 3.0}
    assert char.bench_supplies(xc, "fast_m40", 0.4, None) == {"VDD": 0.4, "VDDH": 3.6}
    assert char.bench_supplies(iso, "typ", 1.2, 1.2) == {"VDD": 1.2}
    with pytest.raises(char.CharError, match="share the power pin VDD"):
        char.bench_supplies(iso, "typ", 0.4, 1.2)
    assert char.bench_supplies(iso, "typ", 0.4, 1.2, supplies={"VDD": 1.0}) == {"VDD": 1.0}


def test_netlist_without_pragmas_takes_the_spec_given_or_its_source_cdl(tmp_path):
    from pinch_shift.netlist import parse_cdl
    bare = "\n".join(ln for ln in CDL.read_text().splitlines()
                     if not ln.startswith("*.")) + "\n"
    with pytest.raises(char.CharError, match="no cell spec"):
        char.load_dut(bare)
    spec = parse_cdl(CDL).spec
    assert char.load_dut(bare, spec=spec).spec == spec
    with pytest.raises(char.CharError, match="the cell spec has A EN X VDD VSS"):
        char.load_dut(bare, spec=parse_cdl(AND).spec)
    # an extraction in build/<cell>/extract/ finds build/<cell>/<cell>.cdl
    (tmp_path / "extract").mkdir()
    (tmp_path / "lsup_xc.cdl").write_text(CDL.read_text())
    (tmp_path / "extract" / "lsup_xc.pex.spice").write_text(bare)
    assert char.load_dut(tmp_path / "extract" / "lsup_xc.pex.spice").spec == spec


def test_two_input_function_check(kit):
    """The isolation AND test case: a Gray walk over A, EN and back, each output state checked
    against X=A&EN, delays per input edge; a wrong *.FUNCTION on the same devices fails."""
    ok, det = char.converts(AND, "typ", 1.2, 1.2, runner=kit)
    assert ok, det["reason"]
    assert [(c["A"], c["EN"]) for c in det["checks"]] == [
        (0, 0), (1, 0), (1, 1), (0, 1), (1, 1), (1, 0), (0, 0)]
    causes = {(d["input"], d["input_edge"], d["output_edge"]) for d in det["delays"]}
    assert causes == {("EN", "rise", "rise"), ("A", "fall", "fall"), ("A", "rise", "rise"),
                      ("EN", "fall", "fall")}
    assert all(d["ns"] is not None and 0 < d["ns"] < 5 for d in det["delays"])
    with pytest.raises(char.CharError, match="share the power pin"):
        char.converts(AND, "typ", 0.4, 1.2, runner=kit)
    wrong = AND.read_text().replace("*.FUNCTION X=A&EN", "*.FUNCTION X=A|EN") \
        .replace("*.KIND isolation EN", "*.KIND plain")
    ok, det = char.converts(wrong, "typ", 1.2, 1.2, runner=kit)
    assert not ok and "X=0.0" in det["reason"] and "A=1, EN=0" in det["reason"]


def test_inverter_load_follows_the_output_supply(kit, monkeypatch):
    decks = _spy_decks(kit, monkeypatch)
    for net, v in ((CDL, 3.3), (AND, 1.2)):
        ok, det = char.converts(net, "typ", 1.2, v, runner=kit, load="inverter")
        assert ok, det["reason"]
    hv, lv = decks
    assert re.search(r"^XLN_x xl_x x 0 0 sg13_hv_nmos w=0\.300u l=0\.450u", hv, re.M), hv[-900:]
    # the load has a source of its own at the output's supply: the cell's currents are its own
    assert re.search(r"^XLP_x xl_x x vld_x vld_x sg13_hv_pmos", hv, re.M)
    assert re.search(r"^VLD_x vld_x 0 3\.3$", hv, re.M)
    assert re.search(r"^XLN_x xl_x x 0 0 sg13_lv_nmos w=0\.150u l=0\.130u", lv, re.M)
    assert re.search(r"^XLP_x xl_x x vld_x vld_x sg13_lv_pmos", lv, re.M)
    assert re.search(r"^VLD_x vld_x 0 1\.2$", lv, re.M)
    assert not re.search(r"^CL_", hv + lv, re.M)


def test_nldm_arcs_from_the_function(kit):
    js = char.nldm(AND, "typ", 1.2, 1.2, index_1=[0.06], index_2=[0.004], runner=kit)
    assert [(a["related_pin"], a["pin"], a["timing_sense"]) for a in js["arcs"]] == [
        ("A", "X", "positive_unate"), ("EN", "X", "positive_unate")]
    assert set(js["pins"]) == {"A", "EN"}
    assert all(0.0002 < p["capacitance"] < 0.01 for p in js["pins"].values())
    assert [s["when"] for s in js["leakage"]] == ["!A&!EN", "A&!EN", "A&EN", "!A&EN"]
    assert all(set(s) == {"when", "value", "VDD"} for s in js["leakage"])
    assert {(p["related_pin"], p["related_pg_pin"]) for p in js["internal_power"]} == {
        ("A", "VDD"), ("EN", "VDD")}
    for a in js["arcs"]:
        assert 0.001 < a["cell_rise"][0][0] < 2 and 0.001 < a["cell_fall"][0][0] < 2
