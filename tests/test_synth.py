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
    # the cell spec travels with it (char, views and check read it from this file)
    assert got.spec == want.spec and got.drive_devices == want.drive_devices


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


def _edge_setup():
    need_kit()
    from pinch_shift.frame import measure
    from pinch_shift.rules import load_rules
    return load_rules(), measure()


def test_edge_keepouts_bite():
    """edges.edge_problems on drawn canvases: on every edge and layer a shape at its keep-out
    passes, 5 nm nearer or across the edge fails; a merging shape passes when it reaches the
    edge or stays out of the keep-out and fails when it stops short inside it."""
    from pinch_shift.draw import Box, Canvas
    from pinch_shift.edges import EDGES, edge_problems, keeps
    from pinch_shift.place import nm
    r, fr = _edge_setup()
    W, H = 7200, 7560
    table = keeps(r, fr, 2)
    for layer, v in (("Via1", r.v1_s), ("Metal2", r.m2_s), ("ThickGateOx", r.tgo_s), ("pSD", r.psd_s),
                     ("Metal1", r.m1_s), ("Via2", r.vn_s)):
        assert table[layer][1] == {e: nm(v / 2) for e in EDGES}, layer
    # another net's well: NW.b1 from the kit's VDD well (0.24 um past the sides, 1.75 um back from
    # a VSS rail), NW.b/2 from its own copy across a VSS rail
    assert table["NWell"][1] == {"left": 2040, "right": 2040, "bottom": 310, "top": 310}
    assert keeps(r, fr, 1)["NWell"][1]["top"] == nm(r.nw_b1 + fr.nwell[1] - fr.row_h)

    def at(edge, d, s=300):
        """An s x s box d inside ``edge`` (negative: across it), halfway along it."""
        return {"left": Box(d, H // 2, d + s, H // 2 + s), "right": Box(W - d - s, H // 2, W - d, H // 2 + s),
                "bottom": Box(W // 2, d, W // 2 + s, d + s), "top": Box(W // 2, H - d - s, W // 2 + s, H - d)}[edge]

    def problems(*shapes):
        cv = Canvas("t", W, H)
        for layer, box, merge in shapes:
            cv.add(layer, box, None, merge)
        return edge_problems(cv, r, fr)

    for layer, (_, keep) in table.items():
        for e in EDGES:
            k = keep[e]
            assert problems((layer, at(e, k), False)) == [], (layer, e)
            assert problems((layer, at(e, k - 5), False)), (layer, e)
            assert problems((layer, at(e, -k), False)), (layer, e)
    for e in EDGES:
        k = table["pSD"][1][e]
        for d in (-70, 0, k):
            assert problems(("pSD", at(e, d), True)) == [], (e, d)
        for d in (5, k - 5):
            assert problems(("pSD", at(e, d), True)), (e, d)
    # what is judged is what sticks out of the merging shapes: a VSS strap onto the rail passes,
    # the same strap run past the rail and the cell edge does not
    rail = ("Metal1", Box(0, -220, W, 220), True)
    assert problems(rail, ("Metal1", Box(1000, 40, 1160, 600), False)) == []
    assert problems(rail, ("Metal1", Box(1000, -300, 1160, 600), False))
    assert "no edge keep-out rule" in problems(("Metal4", at("left", 5000), False))[0]


def test_cell_edge_distances(capsys):
    """lsup_xc_1 as drawn: nothing breaks a keep-out; TGO, Via1 and Metal2 distances reported."""
    from pinch_shift.edges import edge_problems, keeps
    from pinch_shift.netlist import parse_cdl, scale
    from pinch_shift.synth import build
    r, fr = _edge_setup()
    _, cv = build(scale(parse_cdl(CDL), 1), r, fr, progress=lambda *_: None)
    assert edge_problems(cv, r, fr) == []
    table = keeps(r, fr, 2)
    with capsys.disabled():
        for layer in ("ThickGateOx", "Via1", "Metal2"):
            d = {e: min(f(b) for b, _ in cv.of(layer)) for e, f in (
                ("bottom", lambda b: b.y0), ("top", lambda b: cv.H - b.y1),
                ("left", lambda b: b.x0), ("right", lambda b: cv.W - b.x1))}
            print(f"\n{layer}: nearest to the edges (nm) {d}, keep-out {table[layer][1]['top']}", end="")
            assert min(d.values()) >= table[layer][1]["top"]


def test_synth_reads_the_spec_and_refuses_what_its_template_cannot_build(tmp_path):
    """Pins come from the cell spec; a cell without one, or with supplies the floorplan template
    does not build (issue 7), stops before anything is drawn."""
    from pinch_shift import PinchError
    from pinch_shift.netlist import parse_cdl
    from pinch_shift.synth import pin_uses, synth
    cases = ROOT / "tests" / "cases" / "netlist"
    uses = {p: (u["direction"], u["use"]) for p, u in pin_uses(parse_cdl(CDL).spec).items()}
    assert uses == {"A": ("INPUT", "SIGNAL"), "X": ("OUTPUT", "SIGNAL"), "VDD": ("INOUT", "POWER"),
                    "VDDH": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
    with pytest.raises(PinchError, match=r"synth needs the cell spec"):
        synth(cases / "continuation.cdl", [1], tmp_path, progress=lambda *_: None)
    with pytest.raises(PinchError, match=r"floorplan template builds only power VDD VDDH"):
        synth(cases / "spec_good_and.cdl", [1], tmp_path, progress=lambda *_: None)
    assert not any(tmp_path.iterdir())
