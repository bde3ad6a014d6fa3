"""Pin access (pinch_shift/signoff/access.py): OpenROAD's FlexPA, set up as ORFS sets it up for
ihp-sg13g2, reaches every signal pin of a cell at every x-phase of the Metal2 tracks against the
site and in every orientation.

The kit's sg13g2_and2_1 (iso_and_1's function and outline) is the control.  A copy of iso_and_1
with one floating Metal2 plate over input A passes kit DRC and LVS and fails this step alone.
The verdict is tested on planted run logs (one pin failing at one phase while every other pin
and phase passes, each side of the one-access-point limit), and on garbled or missing input:
an unparsed line, a crash, another OpenROAD error, a missing openroad or platform.
"""
from __future__ import annotations

import os
import stat
from pathlib import Path

import pytest

from kit import need_kit
from pinch_shift.signoff import NoKitError, access, drc, lvs
from pinch_shift.signoff.access import ORIENTS, RunLog, Spot, parse_log, verdict

KIT_CELL = "sg13g2_and2_1"


def _pf():
    try:
        return access.platform()
    except NoKitError as e:
        pytest.fail(str(e), pytrace=False)


# ----------------------------------------------------------------------------- placements

def test_seven_phases_four_orientations():
    """0.48 um sites on the 0.42 um Metal2 grid meet it at 7 x-phases, 60 nm apart; each
    orientation has a row of its own, and no two placements overlap."""
    assert access.phase_count(480, 420) == 7
    sp = access.spots(2400, 3780, 480, 420)
    assert len(sp) == 28
    assert sorted({s.x % 420 for s in sp}) == [0, 60, 120, 180, 240, 300, 360]
    for o in ORIENTS:
        mine = [s for s in sp if s.orient == o]
        assert sorted(s.x % 420 for s in mine) == [k * 60 for k in range(7)]
        assert {s.y for s in mine} == {ORIENTS.index(o) * 3780}
        xs = sorted(s.x for s in mine)
        assert all(b - a >= 2400 + 480 for a, b in zip(xs, xs[1:]))
    assert (sp[3].x % 420) / 1000 == 0.18     # phase 3: the left edge 0.18 um past a track


def test_platform_values():
    pf = _pf()
    assert pf.layers == ("Metal2", "Metal5")
    assert (pf.m2_pitch, pf.m2_offset) == (420, 0)


# ----------------------------------------------------------------------------- verdict

PINS = ["A", "EN", "X"]
ALL = access.spots(2400, 3780, 480, 420)


def _clean(pin, todo, counts=None):
    log = RunLog(end=True)
    for s in todo:
        log.reached[s.name] = (counts or {}).get(s.name, 1)
        log.placed[s.name] = (s.x, s.y, s.orient)
    return log


def _logs(**over):
    out = {p: [(0, _clean(p, ALL), list(ALL))] for p in PINS}
    out.update(over)
    return out


def test_all_reached_passes():
    r = verdict("c", PINS, 7, _logs())
    assert r.ok and r.missing == [] and r.total == 84, r.summary()
    assert r.summary().startswith("pin access: 84/84 reached")


def test_one_pin_one_phase_named_by_drt0073_fails():
    """EN fails at R0 phase 3 only (OpenROAD names it and stops; the rerun without it ends
    clean): the step fails naming that one placement; every other pin and phase passes."""
    bad = next(s for s in ALL if s.orient == "R0" and s.k == 3)
    first = RunLog(stopped="DRT-0073", failed={bad.name})
    rest = [s for s in ALL if s is not bad]
    logs = _logs(EN=[(0, first, list(ALL)), (0, _clean("EN", rest), rest)])
    r = verdict("c", PINS, 7, logs)
    assert not r.ok and r.missing == [("EN", "R0", 3)] and not r.problems, r.summary()
    assert "EN unreached at 1 (R0/3)" in r.summary()
    assert sum(1 for n in r.results.values() if n > 0) == 83


@pytest.mark.parametrize("count,ok", [(0, False), (1, True)])
def test_one_access_point_is_the_limit(count, ok):
    """A placement reported with no preferred access point fails, one passes; one placement
    of X at MY phase 6, every other with one."""
    s = next(s for s in ALL if s.orient == "MY" and s.k == 6)
    logs = _logs(X=[(0, _clean("X", ALL, {s.name: count}), list(ALL))])
    r = verdict("c", PINS, 7, logs)
    assert r.ok is ok, r.summary()
    assert r.missing == ([] if ok else [("X", "MY", 6)])


def test_every_placement_named_is_decided():
    """All 28 placements of A named by DRT-0073: decided, all failed (no clean run needed)."""
    log = RunLog(stopped="DRT-0073", failed={s.name for s in ALL})
    r = verdict("c", PINS, 7, _logs(A=[(0, log, list(ALL))]))
    assert not r.ok and not r.problems and len(r.missing) == 28


@pytest.mark.parametrize("damage", ["unparsed", "crash", "exit", "error", "unknown", "moved",
                                    "unreported", "never"])
def test_a_run_that_cannot_be_read_fails(damage):
    log = _clean("A", ALL)
    rc = 0
    if damage == "unparsed":
        log.bad.append("PINCH-PA reached u_R0_0 A many")
    elif damage == "crash":
        log.end = False
    elif damage == "exit":
        rc = 139
    elif damage == "error":
        log.errors.append("[ERROR ODB-0001] something else")
    elif damage == "unknown":
        log.failed.add("u_R0_99")
    elif damage == "moved":
        log.placed["u_R0_1"] = (0, 0, "R0")
    elif damage == "unreported":
        del log.reached["u_MX_2"]
    logs = _logs(A=[(rc, log, list(ALL))])
    if damage == "never":
        del logs["A"]
    r = verdict("c", PINS, 7, logs)
    assert not r.ok and r.problems, (damage, r.summary())


def test_parse_log_reads_our_lines_and_drt0073():
    text = "\n".join([
        "[INFO DRT-0165] Start pin access.",
        "PINCH-PA placed u_R0_0 3360 0 R0",
        "[ERROR DRT-0073] No access point for u_R0_0/EN (iso_and_1).",
        "PINCH-PA stopped DRT-0073",
    ])
    log = parse_log(text, "EN")
    assert log.failed == {"u_R0_0"} and log.stopped == "DRT-0073" and not log.end
    assert log.placed == {"u_R0_0": (3360, 0, "R0")} and not log.bad and not log.errors
    other = parse_log("[ERROR DRT-0073] No access point for u_R0_0/A (iso_and_1).", "EN")
    assert other.bad, "a failure of a pin this run did not connect cannot be read"
    garbled = parse_log("PINCH-PA reached u_R0_0 EN\nPINCH-PA end", "EN")
    assert garbled.bad and not garbled.reached


# ----------------------------------------------------------------------------- missing tools

def test_missing_openroad_is_nokit(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NoKitError, match="nokit: openroad"):
        access.openroad_exe()


def test_missing_platform_is_nokit(tmp_path):
    with pytest.raises(NoKitError, match="nokit"):
        access.platform(str(tmp_path))


@pytest.mark.parametrize("script,why", [
    ("echo 'PINCH-PA reached u_R0_0 A lots'; echo 'PINCH-PA end'", "unparsed"),
    ("echo 'Signal 11 received'; exit 139", "exited 139"),
    ("exit 0", "did not end clean"),
])
def test_a_broken_openroad_fails_the_step(monkeypatch, tmp_path, script, why):
    """An openroad on PATH that prints garbage, crashes or says nothing: the step fails."""
    _pf()
    fake = tmp_path / "bin" / "openroad"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    r = access.check_access(KIT_CELL, [_pf().cell_lef], tmp_path / "runs")
    assert not r.ok and any(why in p for p in r.problems), r.summary()


# ----------------------------------------------------------------------------- real runs

@pytest.fixture(scope="session")
def kit_control(tmp_path_factory):
    need_kit("openroad")
    pf = _pf()
    return access.check_access(KIT_CELL, [pf.cell_lef], tmp_path_factory.mktemp("pa_kit"))


def test_kit_cell_is_reached_everywhere(kit_control):
    """The control: the kit's sg13g2_and2_1, with the platform's own LEF, is reached at every
    phase and orientation (3 pins x 7 x 4 = 84)."""
    r = kit_control
    assert r.ok and r.total == 84 and r.pins == ["A", "B", "X"], r.summary()


def _metal2_over_pin(gds: Path, cell: str, pin: str, out: Path) -> Path:
    """A copy of the cell with one floating Metal2 plate over the Metal1 pin shape of ``pin``
    (grown to hold Mn.d and clear of the side edges): no net, so LVS and DRC stay clean."""
    import klayout.db as db
    from pinch_shift.layers import LAYERS
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    pins = db.Region(c.begin_shapes_rec(ly.find_layer(*LAYERS["Metal1.pin"]))).merged()
    at = None
    it = c.begin_shapes_rec(ly.find_layer(*LAYERS["Metal1.text"]))
    while not it.at_end():
        if it.shape().is_text() and it.shape().text.string == pin:
            at = it.shape().text.transformed(it.trans())
        it.next()
    poly = next(p for p in pins.each() if p.inside(db.Point(at.x, at.y)))
    box = poly.bbox().enlarged(70, 50)
    c.shapes(ly.layer(*LAYERS["Metal2"])).insert(box)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


@pytest.fixture(scope="session")
def plated(library, tmp_path_factory):
    """iso_and_1 with a Metal2 plate over input A: kit DRC, kit LVS and pin access on it."""
    need_kit("openroad")
    import shutil
    src = library["iso_and_1"]["dir"]
    assert src is not None, library["iso_and_1"]["log"]
    d = tmp_path_factory.mktemp("plated") / "iso_and_1"
    d.mkdir()
    shutil.copy(src / "iso_and_1.cdl", d / "iso_and_1.cdl")
    gds = _metal2_over_pin(src / "iso_and_1.gds", "iso_and_1", "A", d / "iso_and_1.gds")
    return {"drc": drc.run_drc(gds, "iso_and_1", d / "drc"),
            "lvs": lvs.run_lvs(gds, d / "iso_and_1.cdl", "iso_and_1", d / "lvs"),
            "access": access.run_access(gds, "iso_and_1", d / "access")}


def test_metal2_over_an_input_fails_pin_access_alone(plated, signed):
    """The plate is DRC clean and LVS clean (it carries no net), and pin access fails on A;
    the cell without it passes all three."""
    good = signed["iso_and_1"]["steps"]
    assert good["drc"]["pass"] and good["lvs"]["pass"] and good["access"]["pass"], good
    assert plated["drc"].ok, plated["drc"].summary()
    assert plated["lvs"].ok, plated["lvs"].summary()
    r = plated["access"]
    assert not r.ok and not r.problems, r.summary()
    assert {m[0] for m in r.missing} == {"A"}, r.summary()
