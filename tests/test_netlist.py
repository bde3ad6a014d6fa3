"""CDL reading: the kit's style, and clear errors on bad input."""
from pathlib import Path

import pytest

from pinch_shift import PinchError
from pinch_shift.netlist import (parse_cdl, parse_cdl_text, read_spec, require_spec, scale,
                                 write_cdl)

CASES = Path(__file__).parent / "cases" / "netlist"
ROOT = Path(__file__).resolve().parents[1]


def test_lsup_xc_reads():
    nl = parse_cdl(ROOT / "cells/lsup_xc.cdl")
    assert nl.ports == ("A", "X", "VDD", "VDDH", "VSS")
    assert nl.drive_devices == ("MN3", "MP3")
    hv = {d.name for d in nl.devices if d.hv}
    # every device the 3.3 V swing reaches is thick oxide
    assert hv == {"MN1", "MN2", "MP1", "MP2", "MN3", "MP3"}
    assert nl.device("MN1").w == 2.0 and nl.device("MN1").l == 0.45


def test_scale_and_round_trip():
    nl = parse_cdl(ROOT / "cells/lsup_xc.cdl")
    n2 = scale(nl, 2)
    assert n2.name == "lsup_xc_2"
    assert n2.device("MP3").w == 2 * nl.device("MP3").w
    assert n2.device("MN1").w == nl.device("MN1").w
    back = parse_cdl_text(write_cdl(n2))
    assert back.devices == n2.devices and back.ports == n2.ports
    assert back.spec == n2.spec == nl.spec and back.drive_devices == nl.drive_devices


def test_continuation_lines():
    nl = parse_cdl(CASES / "continuation.cdl")
    assert nl.device("MN0").w == 0.42 and nl.device("MP0").w == 0.64


@pytest.mark.parametrize("case, words", [
    ("missing_ends.cdl", "no .ENDS"),
    ("unknown_device.cdl", "unknown device 'nfet_01v8'"),
    ("bad_number.cdl", "cannot read the number"),
    ("no_width.cdl", "has no w="),
    ("dangling_port.cdl", "port Y"),
])
def test_bad_input_is_named(case, words):
    with pytest.raises(PinchError) as e:
        parse_cdl(CASES / case)
    assert words in str(e.value)
    assert case in str(e.value)          # the message points at the file


def test_missing_file():
    with pytest.raises(PinchError, match="no such netlist"):
        parse_cdl(CASES / "absent.cdl")


def test_cli_reports_bad_input_without_traceback(tmp_path, capsys):
    from pinch_shift.cli import main
    rc = main(["synth", str(CASES / "unknown_device.cdl"), "--out", str(tmp_path)])
    err = capsys.readouterr().err
    assert rc == 2 and "unknown device" in err and "Traceback" not in err
    assert not any(tmp_path.iterdir())   # nothing half-written


# ----------------------------------------------------------------------------- cell spec

def test_lsup_xc_spec():
    s = parse_cdl(ROOT / "cells/lsup_xc.cdl").spec
    assert s.inputs == ("A",) and s.outputs == ("X",)
    assert s.power == {"VDD": 1.2, "VDDH": 3.3} and s.ground == ("VSS",) and s.rail == "VDD"
    assert s.related == {"A": "VDD", "X": "VDDH"}
    assert (s.input_supply, s.output_supply) == ("VDD", "VDDH")
    assert s.supply_of("X") == "VDDH" and s.supply_of("VDDH") == "VDDH"
    assert (s.kind, s.kind_args) == ("level_shifter", ("LH",))
    assert s.arcs() == [("A", "X")] and s.sense("A", "X") == "positive_unate"
    assert s.pin_use("VSS") == ("INOUT", "GROUND") and s.pin_use("A") == ("INPUT", "SIGNAL")
    assert [s.when(st) for st in ({"A": 0}, {"A": 1})] == ["!A", "A"]


def test_good_spec_case_reads_and_round_trips():
    nl = parse_cdl(CASES / "spec_good_and.cdl")
    s = nl.spec
    assert s.inputs == ("A", "EN") and s.enable == "EN" and s.kind == "isolation"
    assert s.evaluate({"A": 1, "EN": 0}) == {"X": 0} and s.evaluate({"A": 1, "EN": 1}) == {"X": 1}
    assert s.sensitizing("A", "X") == {"EN": 1} and s.sensitizing("EN", "X") == {"A": 1}
    assert s.arcs() == [("A", "X"), ("EN", "X")]
    assert s.when({"A": 1, "EN": 0}) == "A&!EN"
    back = parse_cdl_text(write_cdl(scale(nl, 2)))
    assert back.spec == s
    # the spec alone, from any SPICE text (an extracted netlist's header is read the same way)
    assert read_spec(CASES / "spec_good_and.cdl") == ("and_iso", nl.ports, s)


def test_old_netlist_without_spec_parses_and_what_needs_it_says_so():
    nl = parse_cdl(CASES / "continuation.cdl")
    assert nl.spec is None and nl.pininfo["A"] == "I"
    with pytest.raises(PinchError) as e:
        require_spec(nl, "char")
    msg = str(e.value)
    assert "continuation.cdl" in msg and "char" in msg
    assert all(f"*.{p}" in msg for p in ("POWER", "GROUND", "RELATED", "FUNCTION", "KIND"))


@pytest.mark.parametrize("case, line, words", [
    ("spec_bad_not_port.cdl", 4, ["*.POWER", "'VCC' is not a port"]),
    ("spec_bad_pininfo_missing.cdl", 3, ["*.PININFO", "port VSS", "missing"]),
    ("spec_bad_no_related.cdl", 6, ["*.RELATED", "signal pin EN has no power pin"]),
    ("spec_bad_related_ground.cdl", 6, ["*.RELATED", "EN:VSS", "not a *.POWER pin"]),
    ("spec_bad_function_input.cdl", 8, ["*.FUNCTION", "EN is not an output"]),
    ("spec_bad_no_function.cdl", 2, ["output X", "no *.FUNCTION"]),
    ("spec_bad_function_var.cdl", 7, ["*.FUNCTION", "'B' is not an input"]),
    ("spec_bad_function_syntax.cdl", 7, ["*.FUNCTION", "X: syntax error", "column"]),
    ("spec_bad_ls_one_supply.cdl", 8, ["*.KIND", "share one power pin (VDD)"]),
    ("spec_bad_iso_not_input.cdl", 8, ["*.KIND", "enable X is not an input"]),
    ("spec_bad_iso_no_clamp.cdl", 8, ["*.KIND", "EN=0 does not clamp X"]),
    ("spec_bad_unknown_kind.cdl", 8, ["*.KIND", "unknown kind 'clamp EN'"]),
    ("spec_bad_duplicate.cdl", 6, ["*.GROUND given twice", "first at line 5"]),
    ("spec_bad_missing_kind.cdl", 2, ["no *.KIND"]),
])
def test_bad_spec_is_named(case, line, words):
    """A spec that disagrees with the ports or itself: file, line, pragma and pin named."""
    with pytest.raises(PinchError) as e:
        parse_cdl(CASES / case)
    msg = str(e.value)
    assert f"{case}:{line}:" in msg, msg
    for w in words:
        assert w in msg, msg


# ------------------------------------------------------------------ device minimum sizes

MINIMUMS = {"sg13_lv_nmos": (0.15, 0.13, "Gat.a1", "nmos_minW"),
            "sg13_lv_pmos": (0.15, 0.13, "Gat.a1", "pmos_minW"),
            "sg13_hv_nmos": (0.30, 0.45, "Gat.a3", "nmosHV_minW"),
            "sg13_hv_pmos": (0.30, 0.40, "Gat.a4", "pmosHV_minW")}


def _one_device(model, w, l, ng=1):
    b = "VDD" if model.endswith("pmos") else "VSS"
    return (f".SUBCKT one A X {b}\n"
            f"M0 X A {b} {b} {model} m=1 w={w:.3f}u l={l:.3f}u ng={ng}\n.ENDS\n")


def test_the_minimums_are_the_kits():
    from pinch_shift.rules import kit_device_minimums
    got = kit_device_minimums()
    for model, (w, l, _, _) in MINIMUMS.items():
        assert (got[model].w, got[model].l) == (w, l), model


@pytest.mark.parametrize("model", sorted(MINIMUMS))
def test_one_grid_step_below_a_minimum_fails_and_the_minimum_passes(model):
    w, l, l_rule, w_cell = MINIMUMS[model]
    ok = parse_cdl_text(_one_device(model, w, l))
    assert ok.device("M0").w == w and ok.device("M0").l == l
    with pytest.raises(PinchError) as e:
        parse_cdl_text(_one_device(model, w - 0.005, l))
    assert "M0" in str(e.value) and "minimum W" in str(e.value) and w_cell in str(e.value)
    with pytest.raises(PinchError) as e:
        parse_cdl_text(_one_device(model, w, l - 0.005))
    assert "M0" in str(e.value) and "minimum L" in str(e.value) and l_rule in str(e.value)


def test_the_minimum_width_is_per_finger():
    parse_cdl_text(_one_device("sg13_hv_nmos", 0.60, 0.45, ng=2))
    with pytest.raises(PinchError, match="a finger"):
        parse_cdl_text(_one_device("sg13_hv_nmos", 0.595, 0.45, ng=2))


def test_a_resized_study_netlist_is_held_to_the_minimums():
    from pinch_shift.study import resize
    nl = parse_cdl(ROOT / "cells/lsup_lecc.cdl")
    assert resize(nl, {"MP1": 0.30}).device("MP1").w == 0.30
    with pytest.raises(PinchError, match="MP1"):
        resize(nl, {"MP1": 0.295})


def _sources():
    from pinch_shift import rules
    return rules._c4m_minimums(), rules._pcell_minimums(), rules.load_deck()


@pytest.mark.parametrize("damage, words", [
    (lambda c, p, d: c.update(sg13_hv_pmos=(0.295, 0.45)), "c4m-pdk-ihpsg13g2 sg13g2_hv_pmos min W"),
    (lambda c, p, d: p.update(pmosHV_minL=0.405), "pmosHV_minL"),
    (lambda c, p, d: d.update(Gat_a3=0.455), "Gat_a3"),
    (lambda c, p, d: c.update(sg13_lv_nmos=(0.15, 0.135)), "sg13g2_lv_nmos min L"),
    (lambda c, p, d: p.pop("nmos_minW"), "nmos_minW"),
])
def test_minimum_sources_that_disagree_stop(damage, words):
    from pinch_shift.rules import device_minimums
    c, p, d = _sources()
    device_minimums(dict(c), dict(p), dict(d))          # undamaged: agrees
    c, p, d = dict(c), dict(p), dict(d)
    damage(c, p, d)
    with pytest.raises(PinchError, match=words):
        device_minimums(c, p, d)


def test_pcell_parameters_missing_or_garbled_fail(tmp_path):
    from pinch_shift.rules import _pcell_minimums
    with pytest.raises(PinchError, match="nokit"):
        _pcell_minimums(tmp_path / "no.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"techParams": {"nmos_minW": "wide"}}')
    with pytest.raises(PinchError, match="nmos_minW"):
        _pcell_minimums(bad)
