"""synth: the layout is generated, deterministic and as narrow as the floorplan allows."""
import json
from pathlib import Path

import pytest

from kit import need_kit

ROOT = Path(__file__).resolve().parents[1]
CDL = ROOT / "cells/lsup_xc.cdl"


@pytest.fixture(scope="module")
def two_runs(tmp_path_factory):
    need_kit()
    from pinch_shift.synth import synth
    a = tmp_path_factory.mktemp("a")
    b = tmp_path_factory.mktemp("b")
    synth(CDL, [1], a, progress=lambda *_: None)
    synth(CDL, [1], b, progress=lambda *_: None)
    return a / "lsup_xc_1", b / "lsup_xc_1"


def test_writes_gds_cdl_lef(two_runs):
    d, _ = two_runs
    for f in ("lsup_xc_1.gds", "lsup_xc_1.cdl", "lsup_xc_1.lef", "cell.json"):
        assert (d / f).is_file(), f
    info = json.loads((d / "cell.json").read_text())
    assert info["height_um"] == 7.56
    assert abs(info["width_um"] / 0.48 - info["sites"]) < 1e-9
    assert not [p for p in d.parent.iterdir() if p.name.startswith(".")]   # no temp left


def test_deterministic(two_runs):
    a, b = two_runs
    for f in ("lsup_xc_1.gds", "lsup_xc_1.cdl", "lsup_xc_1.lef", "cell.json"):
        assert (a / f).read_bytes() == (b / f).read_bytes(), f


def test_schematic_is_the_source_not_the_layout(two_runs):
    from pinch_shift.netlist import parse_cdl, scale
    d, _ = two_runs
    got = parse_cdl(d / "lsup_xc_1.cdl")
    want = scale(parse_cdl(CDL), 1)
    assert got.devices == want.devices and got.ports == want.ports


def test_width_is_the_exhaustive_optimum(two_runs, capsys):
    """Every fold/column placement, enumerated by CP-SAT and checked exactly: none is narrower."""
    from pinch_shift.frame import measure
    from pinch_shift.netlist import parse_cdl, scale
    from pinch_shift.place import min_width_exhaustive
    from pinch_shift.rules import load_rules
    d, _ = two_runs
    info = json.loads((d / "cell.json").read_text())
    nl = scale(parse_cdl(CDL), 1)
    best, tried, legal = min_width_exhaustive(nl, load_rules(), measure())
    site = 480
    with capsys.disabled():
        print(f"\nlsup_xc_1 width: synth {info['sites']} sites, exhaustive optimum "
              f"{best // site} sites ({tried} placements enumerated, {legal} legal)")
    assert tried > 1 and legal >= 1
    assert info["sites"] == best // site


def test_frame_matches_the_kit_rows(two_runs):
    """Rails and the edge wells/implants of the generated cell repeat sg13g2_stdcell's."""
    import klayout.db as kdb
    from pinch_shift.frame import measure
    fr = measure()
    d, _ = two_runs
    ly = kdb.Layout()
    ly.read(str(d / "lsup_xc_1.gds"))
    top = ly.top_cell()
    W = top.bbox_per_layer(ly.layer(189, 4)).width()

    def reg(l, dt):
        return kdb.Region(top.begin_shapes_rec(ly.layer(l, dt))).merged()
    m1 = reg(8, 0)
    for y in (0, 3780, 7560):           # rails full width, kit width
        rail = m1 & kdb.Region(kdb.Box(0, y - 220, W, y + 220))
        assert rail.area() == W * 440
    nw = reg(31, 0) & kdb.Region(kdb.Box(-240, -1000, 0, 9000))   # left edge strip
    assert nw.bbox() == kdb.Box(-240, 1750, 0, 5810)
