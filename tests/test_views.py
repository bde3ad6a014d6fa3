"""Views: LEF round trip and moved-pin fault, Liberty halved-delay fault, OpenSTA timing the
shifter arc, Verilog specify delays from Liberty.  Inputs: tests/cases/views/ (fake char JSON,
a drawn fake GDS, an OpenSTA netlist and SDC)."""
import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pinch_shift.views import cell_spec, check_views, write_views
from pinch_shift.views.compare import compare_lef, compare_liberty, compare_verilog, compare_views
from pinch_shift.views.lef import check_lef, parse_lef, write_lef, write_site_lef
from pinch_shift.views.liberty import arc_tables, find_chars, parse_liberty, write_liberty
from pinch_shift.views.verilog import check_verilog_delays, read_specify, write_verilog

CASES = Path(__file__).parent / "cases" / "views"
CELL = "lsup_xc_1"
TYP = "pinch_shift_typ_1p2V_3p3V_25C"
TYP_LIB = TYP + ".lib"


def _fake_cell():
    spec = importlib.util.spec_from_file_location("fake_cell", CASES / "fake_cell.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture()
def build(tmp_path):
    """A build/ tree: the fake char JSON of tests/cases/views plus a freshly drawn fake GDS."""
    b = tmp_path / "build"
    shutil.copytree(CASES / "fake_build", b)   # not "build": .gitignore drops build/
    _fake_cell().draw(b / CELL / f"{CELL}.gds", CELL)
    return b


@pytest.fixture()
def views(build, tmp_path):
    out = tmp_path / "views"
    write_views(build, out, log=lambda *a: None)
    return out


# ----------------------------------------------------------------------------- LEF

def test_lef_round_trip(build, tmp_path):
    gds = build / CELL / f"{CELL}.gds"
    a = write_lef(gds, CELL, tmp_path / "a.lef", None, None)
    b = write_lef(gds, CELL, tmp_path / "b.lef", None, None)
    assert a.read_bytes() == b.read_bytes()
    assert compare_lef(a, b) == []
    assert check_lef(a, gds) == []
    mac = parse_lef(a)[CELL]
    assert mac.size == (2.88, 7.56) and mac.site == "pinchSite2H"
    assert mac.pins["A"]["direction"] == "INPUT" and mac.pins["X"]["direction"] == "OUTPUT"
    assert mac.pins["VSS"]["use"] == "GROUND" and mac.pins["VDDH"]["use"] == "POWER"
    assert mac.pins["VSS"]["shape"] == "ABUTMENT" and mac.pins["VDD"]["shape"] == "ABUTMENT"
    assert mac.pins["VDDH"]["shape"] is None
    assert {r[0] for r in mac.pins["VDDH"]["rects"]} == {"Metal3"}
    assert len(mac.pins["VSS"]["rects"]) == 2                      # both outer rails
    assert len(mac.pins["X"]["rects"]) == 2                        # L shape cut in two
    # the cell's cuts are obstructions too: a block router's via keeps V1.b from them
    assert {r[0] for r in mac.obs} == {"Metal1", "Metal2", "Metal3", "Via1"}
    text = a.read_text()
    assert "CLASS CORE ;" in text and "ORIGIN 0 0 ;" in text and "FOREIGN lsup_xc_1 0 0 ;" in text


def test_lef_pin_moved_off_its_shape_is_caught(build, tmp_path):
    gds = build / CELL / f"{CELL}.gds"
    good = write_lef(gds, CELL, tmp_path / "good.lef")
    text = good.read_text()
    assert "RECT 0.3 1.5 0.6 2.2 ;" in text
    bad = tmp_path / "bad.lef"
    bad.write_text(text.replace("RECT 0.3 1.5 0.6 2.2 ;", "RECT 0.8 1.5 1.1 2.2 ;"))
    probs = check_lef(bad, gds)
    assert probs and any("pin A" in p and "off the GDS pin shape" in p for p in probs), probs
    assert compare_lef(good, bad)
    # a pin put on the wrong layer is caught too
    bad.write_text(text.replace("      LAYER Metal3 ;\n        RECT 0.2 5",
                                "      LAYER Metal2 ;\n        RECT 0.2 5"))
    assert any("VDDH" in p for p in check_lef(bad, gds))


def test_parse_lef_skips_property_definitions():
    """The kit's LEF opens with PROPERTYDEFINITIONS, whose "MACRO name TYPE ;" lines are no
    macros: the reader gives the real macros only (it gave none of them before)."""
    text = ('VERSION 5.8 ;\nPROPERTYDEFINITIONS\n  MACRO CatenaDesignType STRING ;\n'
            'END PROPERTYDEFINITIONS\nSITE CoreSite\n  SIZE 0.48 BY 3.78 ;\nEND CoreSite\n'
            'MACRO k_1\n  SIZE 2.4 BY 3.78 ;\n  PIN A\n    USE SIGNAL ;\n    PORT\n'
            '      LAYER Metal1 ;\n        RECT 0 0 1 1 ;\n    END\n  END A\nEND k_1\n'
            'END LIBRARY\n')
    macros = parse_lef(text)
    assert list(macros) == ["k_1"] and macros["k_1"].size == (2.4, 3.78)
    assert macros["k_1"].pins["A"]["rects"] == [("Metal1", 0.0, 0.0, 1.0, 1.0)]


def test_site_lef(tmp_path):
    t = write_site_lef(tmp_path / "s.lef").read_text()
    assert re.search(r"SITE pinchSite2H\s+CLASS CORE ;\s+SYMMETRY Y ;\s+SIZE 0.48 BY 7.56 ;\s+"
                     r"END pinchSite2H", t)


# ----------------------------------------------------------------------------- Liberty

def test_liberty_content(views):
    lib = parse_liberty(views / "liberty" / TYP_LIB)
    vm = {x[1][0]: float(x[1][1]) for x in lib.items if isinstance(x, tuple) and x[0] == "voltage_map"}
    assert vm == {"VDD": 1.2, "VDDH": 3.3, "VSS": 0.0}
    c = lib.find("cell", CELL)
    assert c.attr("is_level_shifter") == ["true"] and c.attr("level_shifter_type") == ["LH"]
    assert abs(float(c.attr("area")[0]) - 2.88 * 7.56) < 1e-6
    pg = {g.args[0]: (g.attr("pg_type")[0], g.attr("voltage_name")[0])
          for g in c.groups if g.kind == "pg_pin"}
    assert pg == {"VDD": ("primary_power", "VDD"), "VDDH": ("primary_power", "VDDH"),
                  "VSS": ("primary_ground", "VSS")}
    a, x = c.find("pin", "A"), c.find("pin", "X")
    assert a.attr("related_power_pin") == ["VDD"] and a.attr("input_signal_level") == ["VDD"]
    assert a.attr("level_shifter_data_pin") == ["true"] and a.attr("input_voltage_range")
    assert x.attr("function") == ["A"] and x.attr("related_power_pin") == ["VDDH"]
    assert x.attr("output_signal_level") == ["VDDH"] and x.attr("output_voltage_range")
    t = arc_tables(lib, CELL)
    assert set(t) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert sorted(p.name for p in (views / "liberty").iterdir()) == [
        "pinch_shift_fast_1p32V_3p6V_m40C.lib", "pinch_shift_slow_1p08V_3p0V_125C.lib",
        "pinch_shift_slow_1p08V_3p0V_m40C.lib", TYP_LIB]


def test_liberty_states_power_and_operating_point(views):
    """Each library states what it was simulated at; leakage per state; energy per supply."""
    import json
    from pinch_shift.views.liberty import numbers
    for f in sorted((views / "liberty").iterdir()):
        lib = parse_liberty(f)
        corner = {"typ": "typ", "fast": "fast_m40"}.get(f.stem.split("_")[2]) or \
            ("slow_125" if f.stem.endswith("_125C") else "slow_m40")
        ch = json.loads((CASES / "fake_build" / CELL / "char" / f"{corner}.json").read_text())
        cc = ch["corner"]
        vm = {x[1][0]: float(x[1][1]) for x in lib.items
              if isinstance(x, tuple) and x[0] == "voltage_map"}
        assert vm == {"VDD": cc["vddl"], "VDDH": cc["vddh"], "VSS": 0.0}, f
        assert float(lib.attr("nom_voltage")[0]) == cc["vddl"]
        assert float(lib.attr("nom_temperature")[0]) == cc["temp"]
        c = lib.find("cell", CELL)
        # a range covers no voltage no corner simulated: the one simulated
        assert numbers(c.find("pin", "A").attr("input_voltage_range")) == [cc["vddl"]] * 2
        assert numbers(c.find("pin", "X").attr("output_voltage_range")) == [cc["vddh"]] * 2
        leak = {g.attr("when")[0]: float(g.attr("value")[0])
                for g in c.groups if g.kind == "leakage_power"}
        assert leak == {s["when"]: s["value"] for s in ch["leakage"]}
        assert float(c.attr("cell_leakage_power")[0]) == ch["leakage_power"]
        x = c.find("pin", "X")
        ips = {g.attr("related_pg_pin")[0]: g for g in x.groups if g.kind == "internal_power"}
        assert set(ips) == {"VDD", "VDDH"}
        for ip in ch["internal_power"]:
            g = ips[ip["related_pg_pin"]]
            assert g.attr("related_pin") == ["A"]
            for t in ("rise_power", "fall_power"):
                rows = [numbers([r]) for r in g.find(t).attr("values")]
                assert rows == ip[t], (f, ip["related_pg_pin"], t)


def test_liberty_regenerated_equal_and_halved_delay_caught(build, views, tmp_path):
    lib = views / "liberty" / TYP_LIB
    chars = find_chars(build)["typ"]
    spec = cell_spec(build / CELL)
    regen = write_liberty(tmp_path / "regen.lib", TYP, [(CELL, 2.88 * 7.56, chars[CELL], spec)])
    assert regen.read_bytes() == lib.read_bytes()
    assert compare_liberty(lib, regen) == []
    text = lib.read_text()
    # a 0.3 % change (and a 0.4 ps one on a small figure) is within tolerance
    m = re.search(r"cell_rise \(pinch_delay_7x7\) \{.*?values \( \\\n\s+\"([^\"]+)\"", text, re.S)
    first = m.group(1).split(", ")
    v0 = float(first[0])
    ok = tmp_path / "ok.lib"
    ok.write_text(text.replace(m.group(1), ", ".join([f"{v0 * 1.003:g}"] + first[1:]), 1))
    assert compare_liberty(ok, lib) == []
    # a halved delay is caught
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace(m.group(1), ", ".join([f"{v0 / 2:g}"] + first[1:]), 1))
    probs = compare_liberty(bad, lib)
    assert len(probs) == 1 and "cell_rise" in probs[0] and "values" in probs[0], probs
    # a structural change is caught
    bad.write_text(text.replace("    is_level_shifter : true;\n", ""))
    assert compare_liberty(bad, lib)


# ----------------------------------------------------------------------------- OpenSTA

def _kit_lib():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    p = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    return p if p.is_file() else None


def test_opensta_reads_liberty_and_times_the_arc(views, tmp_path):
    sta = shutil.which("sta")
    kit = _kit_lib()
    if sta is None or kit is None:
        pytest.fail(f"nokit: OpenSTA ({sta}) or the SG13G2 kit Liberty ({kit}) is missing")
    lib = views / "liberty" / TYP_LIB
    tcl = tmp_path / "sta.tcl"
    tcl.write_text(
        f"read_liberty {kit}\nread_liberty {lib}\nread_verilog {CASES / 'sta_top.v'}\n"
        f"link_design sta_top\nread_sdc {CASES / 'sta_top.sdc'}\n"
        "report_checks -through u_ls/X -path_delay max -fields {slew cap} -digits 4\n"
        "report_checks -through u_ls/X -path_delay min -fields {slew cap} -digits 4\n"
        "report_checks -through u_ls2/X -path_delay max -digits 4\nexit\n")
    r = subprocess.run([sta, "-no_init", "-exit", str(tcl)], capture_output=True, text=True,
                       cwd=tmp_path)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert not re.search(r"\b(Error|Warning)\b", out), out
    t = arc_tables(parse_liberty(lib), CELL)
    # sta_top.sdc puts slew 0.2 ns (index_1[3]) and load 0.02 pF (index_2[3]) on u_ls
    i1, i2, rise = t["cell_rise"]
    assert (i1[3], i2[3]) == (0.2, 0.02)
    fall = t["cell_fall"][2]
    lines = re.findall(r"^\s*([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([v^])\s+u_ls/X "
                       r"\(lsup_xc_1\)", out, re.M)
    assert len(lines) == 2, out
    (c1, s1, d1, _, e1), (c2, s2, d2, _, e2) = lines
    assert e1 == "^" and abs(float(d1) - rise[3][3]) < 1e-4, out
    assert e2 == "v" and abs(float(d2) - fall[3][3]) < 1e-4, out
    assert abs(float(s1) - t["rise_transition"][2][3][3]) < 1e-4
    assert re.search(r"u_ls2/X \(lsup_xc_1\)", out) and "u_ff/Q (sg13g2_dfrbp_1)" in out, out


# ----------------------------------------------------------------------------- Verilog

def test_verilog_delays_equal_liberty(build, views, tmp_path):
    v = views / "verilog" / "pinch_shift.v"
    lib = views / "liberty" / TYP_LIB
    assert check_verilog_delays(v, lib) == []
    t = arc_tables(parse_liberty(lib), CELL)
    r, f = t["cell_rise"][2][3][3], t["cell_fall"][2][3][3]
    assert read_specify(v)[CELL][("A", "X")] == (round(r, 3), round(f, 3))
    text = v.read_text()
    assert "`ifdef USE_POWER_PINS" in text and "inout  VDDH" in text and "module lsup_xc_1 (" in text
    bad = tmp_path / "bad.v"
    bad.write_text(text.replace(f"({r:.3f}, {f:.3f})", f"({r / 2:.3f}, {f:.3f})"))
    probs = check_verilog_delays(bad, lib)
    assert len(probs) == 1 and "rise" in probs[0], probs
    again = write_verilog(lib, tmp_path / "again.v", {CELL: cell_spec(build / CELL)})
    assert again.read_bytes() == v.read_bytes()
    iv = shutil.which("iverilog")
    if not iv:
        pytest.fail("nokit: iverilog not on PATH", pytrace=False)
    for defs in ([], ["-DUSE_POWER_PINS"]):  # syntax, with and without power pins
        run = subprocess.run([iv, *defs, "-o", os.devnull, str(v)], capture_output=True,
                             text=True)
        assert run.returncode == 0, run.stderr
    # committed against regenerated: 1 ps of rounding passes, a halved delay or a renamed
    # module does not
    one_ps = tmp_path / "one_ps.v"
    one_ps.write_text(text.replace(f"({r:.3f}, {f:.3f})", f"({r + 0.001:.3f}, {f:.3f})"))
    assert compare_verilog(one_ps, v) == []
    assert compare_verilog(bad, v)
    renamed = tmp_path / "renamed.v"
    renamed.write_text(text.replace("module lsup_xc_1 (", "module lsup_xc_2 ("))
    assert compare_verilog(renamed, v)


# ----------------------------------------------------------------------------- whole tree

def test_write_views_tree_is_reproducible(build, views, tmp_path):
    assert check_views(build, views) == []
    again = tmp_path / "again"
    write_views(build, again, log=lambda *a: None)
    assert compare_views(views, again) == []
    assert (views / "lef" / "pinch_shift_sites.lef").is_file()
    ds = (views / "datasheet" / f"{CELL}.md").read_text()
    assert "VDDH" in ds and "cell_rise" in ds


def test_cells_at_different_supplies_get_one_library_each(build, tmp_path):
    import json
    other = "lsup_lecc_1"
    (build / other / "char").mkdir(parents=True)
    _fake_cell().draw(build / other / f"{other}.gds", other)
    d = json.loads((build / CELL / "char" / "typ.json").read_text())
    d["cell"], d["corner"]["vddl"] = other, 0.4
    (build / other / "char" / "typ.json").write_text(json.dumps(d))
    out = tmp_path / "v2"
    write_views(build, out, log=lambda *a: None)
    names = sorted(p.name for p in (out / "liberty").iterdir())
    assert "pinch_shift_typ_0p4V_3p3V_25C.lib" in names
    assert TYP_LIB in names
    assert set(read_specify(out / "verilog" / "pinch_shift.v")) == {CELL, other}
    assert check_views(build, out) == []


def test_unlabelled_rail_named_by_connectivity(tmp_path):
    gds = _fake_cell().draw(tmp_path / "c.gds", CELL, label_top_vss=False)
    lef = write_lef(gds, CELL, tmp_path / "c.lef")
    vss = parse_lef(lef)[CELL].pins["VSS"]["rects"]
    assert sorted(r[2] for r in vss) == [-0.22, 7.34]
    assert check_lef(lef, gds) == []


# ----------------------------------------------------------------------------- the cell spec

def _iso_char(build):
    """The fake typ char data re-keyed for a two-input isolation AND (X = A & EN)."""
    import copy
    import json
    d = json.loads((build / CELL / "char" / "typ.json").read_text())
    arc = d["arcs"][0]
    ip = d["internal_power"]
    d["cell"], d["corner"]["vddh"] = "and_iso", d["corner"]["vddl"]
    d["pins"] = {"A": d["pins"]["A"], "EN": copy.deepcopy(d["pins"]["A"])}
    d["arcs"] = [arc, {**copy.deepcopy(arc), "related_pin": "EN"}]
    d["internal_power"] = [{**p, "related_pin": q, "related_pg_pin": "VDD"}
                           for q in ("A", "EN") for p in ip[:1]]
    d["leakage"] = [{"when": w, "value": 0.01, "VDD": 0.01}
                    for w in ("!A&!EN", "A&!EN", "A&EN", "!A&EN")]
    return d


def test_isolation_cell_liberty_and_verilog_from_the_spec(build, tmp_path):
    from pinch_shift import PinchError
    from pinch_shift.netlist import parse_cdl
    from pinch_shift.views.verilog import verilog_text
    spec = parse_cdl(Path(__file__).parent / "cases" / "netlist" / "spec_good_and.cdl").spec
    lib_name = "pinch_shift_typ_1p2V_1p2V_25C"
    p = write_liberty(tmp_path / f"{lib_name}.lib", lib_name,
                      [("and_iso", 10.0, _iso_char(build), spec)])
    lib = parse_liberty(p)
    c = lib.find("cell", "and_iso")
    assert c.attr("is_isolation_cell") == ["true"] and c.attr("is_level_shifter") is None
    assert {g.args[0] for g in c.groups if g.kind == "pg_pin"} == {"VDD", "VSS"}
    vm = {x[1][0]: float(x[1][1]) for x in lib.items
          if isinstance(x, tuple) and x[0] == "voltage_map"}
    assert vm == {"VDD": 1.2, "VSS": 0.0}
    a, en, x = (c.find("pin", q) for q in ("A", "EN", "X"))
    assert en.attr("isolation_cell_enable_pin") == ["true"]
    assert a.attr("isolation_cell_data_pin") == ["true"]
    assert a.attr("level_shifter_data_pin") is None and a.attr("input_voltage_range") is None
    assert x.attr("function") == ["A&EN"] and x.attr("related_power_pin") == ["VDD"]
    assert [t.attr("related_pin") for t in x.groups if t.kind == "timing"] == [["A"], ["EN"]]
    text = verilog_text(p, {"and_iso": spec})
    assert "    input  A,\n    input  EN,\n    output X\n" in text
    assert "    assign X = A & EN;" in text and "inout  VDDH" not in text
    assert set(read_specify(text)["and_iso"]) == {("A", "X"), ("EN", "X")}
    # the writers need the spec, and say so
    with pytest.raises(PinchError, match=r"needs the cell spec"):
        write_liberty(tmp_path / "x.lib", lib_name, [("and_iso", 10.0, _iso_char(build))])
    with pytest.raises(PinchError, match=r"needs the cell spec"):
        verilog_text(p, {})
    # char data whose arcs are not the function's is refused
    bad = _iso_char(build)
    bad["arcs"][1]["timing_sense"] = "negative_unate"
    with pytest.raises(PinchError, match=r"negative_unate in the char data, positive_unate"):
        write_liberty(tmp_path / "y.lib", lib_name, [("and_iso", 10.0, bad, spec)])


def test_views_need_the_cell_spec(build, tmp_path):
    from pinch_shift import PinchError
    cdl = build / CELL / f"{CELL}.cdl"
    cdl.write_text("\n".join(ln for ln in cdl.read_text().splitlines()
                             if not ln.startswith(("*.POWER", "*.GROUND", "*.RELATED",
                                                   "*.FUNCTION", "*.KIND"))) + "\n")
    with pytest.raises(PinchError, match=r"no cell spec.*\*\.POWER"):
        write_views(build, tmp_path / "v", log=lambda *a: None)


# ----------------------------------------------------------------------------- datasheet

def test_datasheet_reports_the_thick_overshoot_beside_the_kits():
    """The conversion bench's thick-oxide peak of this cell, with its time past VDDH, stands
    beside the kit's sg13g2_LevelUp's; a missing time says so."""
    from pinch_shift.views.datasheet import _overshoot_lines, _soa_lines
    soa = {"thick_peak": {"device": "XMP1", "model": "sg13_hv_pmos", "quantity": "vdb",
                          "peak": 3.75, "limit": 3.3, "margin": -0.45, "over_ns": 1.25}}
    assert "| -0.45 |" in "\n".join(_soa_lines(soa))
    ov = {"vddl": 1.2,
          "cell": {"converts": True, "device": "XMP1", "quantity": "vdb", "peak": 3.75,
                   "limit": 3.3, "over_ns": 1.25},
          "kit": {"converts": True, "device": "XMP2", "quantity": "vdb", "peak": 3.66,
                  "limit": 3.3, "over_ns": 2.68}}
    text = "\n".join(_overshoot_lines(ov))
    assert "this cell 3.75 V, MP1 |vdb|, 1.25 ns past VDDH" in text
    assert "sg13g2_LevelUp in the same bench 3.66 V, MP2 |vdb|, 2.68 ns past VDDH" in text
    ov["kit"].pop("over_ns")
    ov["cell"]["converts"] = False
    text = "\n".join(_overshoot_lines(ov))
    assert "time past VDDH not recorded" in text and "NOT converting" in text
    assert _overshoot_lines(None) == []
    ov["cell"]["device"] = "X4"          # an extracted device keeps its name
    assert "3.75 V, X4 |vdb|" in "\n".join(_overshoot_lines(ov))
