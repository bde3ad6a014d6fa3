"""Sign-off checks: each one passes a good input and catches its damaged copy.

Cell under test: lsup_xc_1, synthesised in this session from cells/lsup_xc.cdl.
The heavy kit runs (DRC ~20 s, LVS ~5 s) are all started at once in a session pool (nproc/2
at a time) and the tests collect their results. No kit -> pytest.fail("nokit: ...").
"""

from __future__ import annotations

import importlib.util
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from pinch_shift import cores
from pinch_shift.signoff import NoKitError, _kit, check
from pinch_shift.signoff import abut, drc, faults, function, lvs, qa, xor

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "signoff"
REAL = "lsup_xc_1"


def _vddh_cell():
    spec = importlib.util.spec_from_file_location("vddh_cell", CASES / "vddh_cell.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@dataclass
class Cell:
    dir: Path
    name: str
    inner: str  # inner net for the Cont / cut faults
    origin: str

    @property
    def gds(self):
        return self.dir / f"{self.name}.gds"

    @property
    def cdl(self):
        return self.dir / f"{self.name}.cdl"


def _need_kit():
    try:
        _kit.kit_root()
        _kit.run_drc_script()
        _kit.run_lvs_script()
        _kit.python_exe()
        _kit.stdcell_gds()
        _kit.io_gds()
        _kit.klayout_db()
    except NoKitError as exc:
        pytest.fail(str(exc))


@pytest.fixture(scope="session")
def work(tmp_path_factory):
    _need_kit()
    return tmp_path_factory.mktemp("signoff")


@pytest.fixture(scope="session")
def cell(work, library) -> Cell:
    """lsup_xc_1 synthesised in this session from cells/lsup_xc.cdl (conftest's library): the
    checks judge the source as it is."""
    built = library[REAL]["dir"]
    assert built is not None, library[REAL]["log"]
    d = work / "cut" / REAL
    d.mkdir(parents=True, exist_ok=True)
    for ext in ("gds", "cdl"):
        shutil.copy(built / f"{REAL}.{ext}", d / f"{REAL}.{ext}")
    return Cell(d, REAL, faults.inner_net(d / f"{REAL}.cdl"), "pinch_shift.synth (this session)")


@pytest.fixture(scope="session")
def fill2(work):
    gds, _ = _kit.kit_cell_copy("sg13g2_fill_2", work / "fill2")
    return gds


@pytest.fixture(scope="session")
def damaged(cell, work):
    """Fault copies of the cell under test."""
    f = work / "faults"
    return {
        "m1": faults.m1_spacing(cell.gds, f / "m1" / cell.gds.name, cdl=cell.cdl),
        "cont": faults.remove_cont(cell.gds, f / "cont" / cell.gds.name, cell.inner, cdl=cell.cdl),
        "cut": faults.cut_net(cell.gds, f / "cut" / cell.gds.name, cell.inner, cdl=cell.cdl),
        "tgo": faults.grow_tgo(cell.gds, f / "tgo" / cell.gds.name),
        "ungate": faults.ungate_net(cell.gds, f / "ungate" / cell.gds.name, cell.inner,
                                    cdl=cell.cdl),
        "via": faults.edge_via(cell.gds, f / "via" / cell.gds.name),
    }


@pytest.fixture(scope="session")
def runs(cell, damaged, fill2, work, signed):
    """Every kit run of the session, started at once; values are futures (the good cell's
    `check` is the session's, conftest's `signed`)."""
    pool = ThreadPoolExecutor(max_workers=max(1, cores() // 2))
    shrunk = faults.shrink_psd(fill2, work / "faults" / "psd" / fill2.name)
    jobs = {
        "check": lambda: signed[REAL],
        "drc_m1": lambda: drc.run_drc(damaged["m1"].out, cell.name, work / "r" / "drc_m1"),
        "lvs_cont": lambda: lvs.run_lvs(damaged["cont"].out, cell.cdl, cell.name, work / "r" / "lvs_cont"),
        "lvs_cut": lambda: lvs.run_lvs(damaged["cut"].out, cell.cdl, cell.name, work / "r" / "lvs_cut"),
        "drc_psd_alone": lambda: drc.run_drc(shrunk.out, "sg13g2_fill_2", work / "r" / "drc_psd"),
        "function_ungate": lambda: function.check_function(
            damaged["ungate"].out, cell.cdl, cell.name, work / "r" / "function_ungate"),
        "abut_psd": lambda: abut.run_abut_drc(shrunk.out, "sg13g2_fill_2", work / "r" / "abut_psd"),
    }
    for key in ("tgo", "via"):
        jobs[f"drc_{key}_alone"] = lambda k=key: drc.run_drc(damaged[k].out, cell.name, work / "r" / f"drc_{k}")
        jobs[f"abut_{key}"] = lambda k=key: abut.run_abut_drc(damaged[k].out, cell.name, work / "r" / f"abut_{k}")
    futs = {k: pool.submit(v) for k, v in jobs.items()}
    yield futs
    pool.shutdown(wait=True)


# ----------------------------------------------------------------------------- kit missing
def test_nokit_messages(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_pdk_here"))
    g = tmp_path / "x.gds"
    g.write_bytes(b"")
    for call in (lambda: drc.run_drc(g, "x", tmp_path / "d"),
                 lambda: lvs.run_lvs(g, g, "x", tmp_path / "l"),
                 lambda: xor.xor_against_kit(g),
                 lambda: abut.build_abut_gds(g, "x", tmp_path / "a.gds")):
        with pytest.raises(NoKitError, match="nokit"):
            call()
    monkeypatch.undo()
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "no_python"))
    with pytest.raises(NoKitError, match="nokit"):
        drc.run_drc(g, "x", tmp_path / "d2")


# ----------------------------------------------------------------------------- DRC
def test_drc_good_and_m1_spacing(cell, runs, damaged):
    res = runs["check"].result()
    good = res["steps"]["drc"]
    assert good["pass"], good
    assert good["total"] == 0
    bad = runs["drc_m1"].result()
    assert not bad.crashed, bad.message
    assert len(bad.per_rule) > 500  # every rule of the full lyrdb, not only the log's
    assert bad.per_rule.get("M1.b", 0) >= 1, (damaged["m1"].description, bad.violations)
    assert not bad.ok


def test_drc_crash_is_failure(work, cell):
    r = drc.run_drc(cell.gds, "no_such_cell", work / "r" / "drc_crash")
    assert r.crashed and not r.ok


def test_lyrdb_counts(tmp_path):
    """read_lyrdb counts every category, zeros included, and per-rule items."""
    import klayout.rdb as rdb

    rep = rdb.ReportDatabase("t")
    a = rep.create_category("M1.b")
    rep.create_category("Cnt.a")
    c = rep.create_cell("top")
    for _ in range(3):
        rep.create_item(c.rdb_id(), a.rdb_id())
    p = tmp_path / "t_full.lyrdb"
    rep.save(str(p))
    assert drc.read_lyrdb(p) == {"M1.b": 3, "Cnt.a": 0}


# ----------------------------------------------------------------------------- LVS
def test_lvs_good_cont_and_cut(cell, runs, damaged):
    good = runs["check"].result()["steps"]["lvs"]
    assert good["pass"], good
    for key in ("lvs_cont", "lvs_cut"):
        r = runs[key].result()
        assert not r.ok, (key, damaged[key[4:]].description, r.outcome)
        assert not r.crashed, r.message  # caught as a mismatch, not a crash
        assert r.mismatch or (r.errors or 0) > 0


def test_lvs_parse_and_crash(work, cell):
    ok = "| Status | PASS |\n| Outcome | Comparison mode: PASS (netlists match). |\n| Errors | 0 |\n"
    p = lvs.parse_lvs_output(ok)
    assert p["match"] and p["errors"] == 0
    # Status PASS but no outcome: a crash must never read as a pass
    p = lvs.parse_lvs_output("| Status | PASS |\n| Errors | 0 |\n")
    assert p["outcome"] is None and not p["match"]
    bad = "| Outcome | Comparison mode: FAIL (netlists do not match). |\n| Errors | 1 |\n"
    p = lvs.parse_lvs_output(bad)
    assert p["mismatch"] and not p["match"]
    empty = work / "empty.cdl"
    empty.write_text("* no subckt\n")
    r = lvs.run_lvs(cell.gds, empty, cell.name, work / "r" / "lvs_empty")
    assert not r.ok and r.crashed


# ----------------------------------------------------------------------------- QA rule
def test_qa_rule_on_drawn_cell(work):
    vc = _vddh_cell()
    d = work / "qa"
    good = vc.make(d / "good.gds")
    assert qa.run_qa(good).violations == []
    assert qa.run_qa(good, use_binary=shutil.which("klayout") is not None).violations == []
    for variant, rule in (("side", "QA.VDDH.side"), ("rail", "QA.VDDH.rail"), ("m1label", "QA.VDDH.label_m1")):
        v = qa.run_qa(vc.make(d / f"{variant}.gds", variant)).violations
        assert rule in {x["rule"] for x in v}, (variant, v)
    strap = faults.vddh_to_rail(good, d / "strap.gds", mode="strap")
    v = {x["rule"] for x in qa.run_qa(strap.out).violations}
    assert {"QA.VDDH.rail", "QA.VDDH.short"} <= v, (strap.description, v)
    lab = faults.vddh_to_rail(good, d / "label.gds", mode="label")
    v = {x["rule"] for x in qa.run_qa(lab.out).violations}
    assert "QA.VDDH.label_m1" in v, (lab.description, v)


def test_qa_on_cell(cell, runs, work):
    step = runs["check"].result()["steps"]["qa"]
    assert step["pass"], step
    for mode in ("strap", "label"):
        f = faults.vddh_to_rail(cell.gds, work / "qa_cell" / f"{mode}.gds", mode=mode)
        assert not qa.run_qa(f.out).ok, f.description
    # a kit cell has no VDDH at all: the rule must say so, not pass
    gds, _ = _kit.kit_cell_copy("sg13g2_buf_1", work / "qa_kit")
    assert {v["rule"] for v in qa.run_qa(gds).violations} == {"QA.VDDH.missing"}


# ----------------------------------------------------------------------------- XOR
def test_xor(cell, runs, work, damaged):
    step = runs["check"].result()["steps"]["xor"]
    assert step["pass"], step
    # a kit cell mirrored is still caught; a damaged copy is no longer equal
    import klayout.db as db

    gds, _ = _kit.kit_cell_copy("sg13g2_inv_1", work / "xor")
    ly = db.Layout()
    ly.read(str(gds))
    ly.top_cell().transform(db.Trans(db.Trans.M90))
    ly.write(str(work / "xor" / "inv_my.gds"))
    r = xor.xor_against_kit(work / "xor" / "inv_my.gds")
    assert ("sg13g2_inv_1", "my") in r.equal and not r.ok
    r = xor.xor_against_kit(damaged["m1"].out)
    assert r.ok, r.equal
    assert xor.xor_against_kit(_vddh_cell().make(work / "xor" / "vddh.gds")).ok
    # a kit cell pasted into a double-height frame of no kit size is still found, in place
    kit = db.Layout()
    kit.read(str(_kit.stdcell_gds()))
    top = ly.create_cell("paste2h")
    nand = ly.create_cell("sg13g2_nand2_1")
    nand.copy_tree(kit.cell("sg13g2_nand2_1"))
    top.insert(db.CellInstArray(nand.cell_index(), db.Trans(db.Trans.M0, 960, 7560)))
    top.flatten(True)
    top.shapes(ly.layer(189, 4)).insert(db.Box(0, 0, 4800, 7560))
    opt = db.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    ly.write(str(work / "xor" / "paste2h.gds"), opt)
    r = xor.xor_against_kit(work / "xor" / "paste2h.gds", "paste2h")
    assert not r.equal and ("sg13g2_nand2_1", "mx", 0.96, 3.78) in r.inside, r.summary()
    assert not r.ok and r.windows > 0
    assert step["windows"] > 0 and step["inside"] == []


# ----------------------------------------------------------------------------- abutment
def test_abut(cell, runs, work):
    step = runs["check"].result()["steps"]["drc_abut"]
    assert step["pass"], step
    alone = runs["drc_psd_alone"].result()
    assert alone.ok, alone.violations  # the damaged fill cell is clean by itself ...
    arr, r = runs["abut_psd"].result()
    assert not r.ok and r.per_rule.get("pSD.b", 0) > 0, r.violations  # ... but not beside kit cells


def test_abut_self(cell, runs, damaged):
    """Damaged copies that only a copy of the cell itself can catch: kit cells carry no
    ThickGateOx, Via1 or Metal2 at their rails, so alone and beside kit cells they are clean."""
    step = runs["check"].result()["steps"]["drc_abut"]
    assert step["pass"] and "beside itself" in step["summary"], step
    for key, rules in (("tgo", {"TGO.e"}), ("via", {"V1.a", "V1.b"})):
        alone = runs[f"drc_{key}_alone"].result()
        assert alone.ok, (damaged[key].description, alone.violations)
        arr, r = runs[f"abut_{key}"].result()
        assert not r.ok and rules & set(r.violations), (damaged[key].description, r.violations)


def test_self_pattern_rails():
    """Part B's rows must keep rails on rails: any order for an even row count, alternating
    R0/MX for an odd one; a pattern that puts VDD on a VSS row is refused."""
    for n in (1, 2, 3):
        v, c = abut.self_pattern(n)
        abut.check_stack(v, n)
        assert c == ["r0", "r0", "my", "r0"]
    assert abut.self_pattern(2)[0] == ["r0", "r0", "mx", "r0"]
    assert abut.self_pattern(1)[0] == ["r0", "mx", "r0", "mx"]
    for bad in (["r0", "r0", "mx", "r0"], ["mx", "r0", "mx", "r0"], ["r0", "mx", "r0"]):
        with pytest.raises(abut.SignoffError):
            abut.check_stack(bad, 1)
    with pytest.raises(abut.SignoffError):
        abut.check_stack(["r0", "r0", "mx", "mx", "r0"], 3)


def _stand_ins(work):
    """A double-height stand-in (buf_1 + flipped decap_4) and a single-height one (buf_2)."""
    import klayout.db as db

    kit = db.Layout()
    kit.read(str(_kit.stdcell_gds()))
    out = {}
    for name, parts, frame in (("fake2h", [("sg13g2_buf_1", db.Trans()),
                                           ("sg13g2_decap_4", db.Trans(db.Trans.M0, 0, 7560))], (1920, 7560)),
                               ("fake1h", [("sg13g2_buf_2", db.Trans())], (2400, 3780))):
        ly = db.Layout()
        top = ly.create_cell(name)
        for part, t in parts:
            c = ly.create_cell(part)
            c.copy_tree(kit.cell(part))
            top.insert(db.CellInstArray(c.cell_index(), t))
        top.flatten(True)
        pb = ly.layer(189, 4)
        top.shapes(pb).clear()
        top.shapes(pb).insert(db.Box(0, 0, *frame))
        g = work / "abut_geo" / f"{name}.gds"
        g.parent.mkdir(parents=True, exist_ok=True)
        ly.write(str(g))
        out[name] = (g, frame)
    return out


@pytest.mark.parametrize("name", ["fake2h", "fake1h"])
def test_abut_array_geometry(work, name):
    """Part A: every edge of every copy touches a kit cell. Part B: 4 x 4 copies in the composed
    orientations, edge to edge, with kit rows under and over the block. Everywhere: every VSS/VDD
    rail label, ours and the kit's, lies on a row boundary holding that rail."""
    import klayout.db as db

    g, (w, hh) = _stand_ins(work)[name]
    arr = abut.build_abut_gds(g, name, work / "abut_geo" / f"abut_{name}.gds")
    n = hh // 3780
    # every orientation meets kit cells; a single-height cell's flipped copies sit in the MX
    # row above (VDD at their bottom, as a kit MX row)
    assert arr.rows == n and arr.notes == []
    assert arr.orientations == ["r0", "my", "mx", "r180"]
    assert arr.self_grid == [[abut.COMPOSE[v, c] for c in arr.self_cols] for v in arr.self_rows]
    out = db.Layout()
    out.read(str(arr.gds))
    t = out.cell(arr.topcell)
    pb = out.layer(189, 4)
    a_end = int(round(arr.width_um * 1000)) - 4 * w
    ours = [i for i in t.each_inst() if i.cell.name == name]
    part_a = [i for i in ours if i.bbox_per_layer(pb).left < a_end]
    part_b = [i for i in ours if i.bbox_per_layer(pb).left >= a_end]
    assert len(part_a) == len(arr.orientations) and len(part_b) == 16
    frames = db.Region()
    for i in t.each_inst():
        if i.cell.name != name:
            frames.insert(i.cell.bbox_per_layer(pb).transformed(i.trans))
    for i in part_a:
        fr = db.Box(0, 0, w, hh).transformed(i.trans)
        ring = db.Region(fr.enlarged(1, 1)) - db.Region(fr)
        assert (ring - frames).is_empty(), f"an edge of {i.trans} has no kit neighbour"
    codes = {o: db.Trans(c, 0, 0).rot for o, c in
             (("r0", db.Trans.R0), ("my", db.Trans.M90), ("mx", db.Trans.M0), ("r180", db.Trans.R180))}
    placed = {(i.bbox_per_layer(pb).left, i.bbox_per_layer(pb).bottom): i.trans.rot for i in part_b}
    for r, line in enumerate(arr.self_grid):
        for c, o in enumerate(line):
            assert placed.get((a_end + c * w, r * hh)) == codes[o], (r, c, o)
    block = db.Box(a_end, 0, a_end + 4 * w, 4 * hh)
    for strip in (db.Box(block.left, -1, block.right, 0), db.Box(block.left, block.top, block.right, block.top + 1)):
        assert (db.Region(strip) - frames).is_empty(), f"no kit row along {strip}"
    t.flatten(-1, True)
    for s in t.shapes(out.layer(8, 25)).each():
        if not s.is_text() or s.text.string not in ("VSS", "VDD"):
            continue
        y = s.text.trans.disp.y
        k = round(y / 3780)
        assert abs(y - k * 3780) < 220, (s.text, "off the rails")  # inside a 0.44 um rail
        assert s.text.string == ("VSS" if k % 2 == 0 else "VDD"), (s.text, f"on row boundary {k}")


# ----------------------------------------------------------------------------- check()
def test_check_summary(cell, runs, library):
    res = runs["check"].result()
    print(f"cell under test: {cell.name} from {cell.origin}")
    for k, v in res["steps"].items():
        print(f"  {k:9s} {'PASS' if v['pass'] else 'FAIL'} {v['seconds']:5.1f} s  {v['summary']}")
    assert set(res["steps"]) == {"drc", "drc_abut", "lvs", "qa", "xor", "function", "access"}
    assert (library[REAL]["dir"] / "signoff" / "summary.json").is_file()
    assert res["pass"], {k: v["summary"] for k, v in res["steps"].items()}


# ----------------------------------------------------------------------------- function
def test_function_good_and_ungated(cell, runs, damaged):
    """The extracted cell converts at typ and both slow corners; with its inner net no longer
    reaching any gate (the input stage drives nothing) it must not."""
    good = runs["check"].result()["steps"]["function"]
    assert good["pass"], good
    assert [p["corner"] for p in good["points"]] == list(function.CORNERS)
    bad = runs["function_ungate"].result()
    assert not bad.ok, (damaged["ungate"].description, bad.summary())


def test_drc_signal_crash_is_run_again_once(monkeypatch, tmp_path):
    """A KLayout killed by a signal (exit status 11) is run again, once: one crash then a clean
    run is clean; two crashes are a crash, never clean."""
    import subprocess as sp

    g = tmp_path / "c.gds"
    g.write_bytes(b"x")
    calls = []

    def fake(crashes):
        def run(cmd, stdout=None, **kw):
            calls.append(cmd)
            run_dir = Path(kw["cwd"])
            if len(calls) <= crashes:
                stdout.write("subprocess.CalledProcessError: Command 'klayout -b' returned "
                             "non-zero exit status 11.\n")
                return sp.CompletedProcess(cmd, 1)
            import klayout.rdb as rdb
            rep = rdb.ReportDatabase("t")
            rep.create_category("M1.b")
            rep.save(str(run_dir / "c_c_full.lyrdb"))
            return sp.CompletedProcess(cmd, 0)
        return run
    monkeypatch.setattr(drc, "run_drc_script", lambda: tmp_path / "run_drc.py")
    monkeypatch.setattr(drc, "python_exe", lambda: "python3")
    monkeypatch.setattr(drc, "kit_env", lambda: {})
    for crashes, clean in ((drc.SIGNAL_RETRIES, True), (drc.SIGNAL_RETRIES + 1, False)):
        calls.clear()
        monkeypatch.setattr(drc.subprocess, "run", fake(crashes))
        r = drc.run_drc(g, "c", tmp_path / f"r{crashes}")
        assert len(calls) == min(crashes + 1, 1 + drc.SIGNAL_RETRIES)
        assert r.ok is clean and r.crashed is (not clean), (crashes, r.message)
