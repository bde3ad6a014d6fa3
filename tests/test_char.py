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
    assert 0.0005 < r["cap_a_pf"] < 0.05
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
    with pytest.raises(extract.ExtractError, match="not nets"):
        extract.extract(gds, "sg13g2_inv_1", tmp_path)      # no X / VDDH in an inverter


def test_benches_start_from_power_up(kit, monkeypatch):
    """No bench sets a start state (.nodeset / .ic): each starts from the DC operating point,
    as at power-up, and the conversion bench's first half period (A low) judges that state."""
    decks = []
    real = kit.run

    def spy(deck, columns):
        decks.append(deck)
        return real(deck, columns)
    monkeypatch.setattr(kit, "run", spy)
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
