"""synth: floorplan as data, one placement model, stages over one design, files.

The cells come from conftest's session library (every cell synthesised once); the tests that
need a stage alone build it from the netlist."""
import json
from pathlib import Path

import pytest

from kit import listed_miss, need_kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def _setup():
    need_kit()
    from pinch_shift.frame import measure
    from pinch_shift.rules import load_rules
    return load_rules(), measure()


def _nl(cell, drive=1):
    from pinch_shift.netlist import parse_cdl, scale
    return scale(parse_cdl(ROOT / "cells" / f"{cell}.cdl"), drive)


# ----------------------------------------------------------------------------- files

@pytest.mark.parametrize("cell", ["iso_and_1", "lsup_xc_1", "lsup_xc_2", "lsup_xc_4"])
def test_writes_gds_cdl_lef_and_cell_json(library, cell):
    d = library[cell]["dir"]
    assert d is not None, library[cell]["log"]
    for f in (f"{cell}.gds", f"{cell}.cdl", f"{cell}.lef", "cell.json"):
        assert (d / f).is_file(), f
    info = json.loads((d / "cell.json").read_text())
    assert info["height_um"] == round(info["rows"] * 3.78, 2)
    assert abs(info["width_um"] / 0.48 - info["sites"]) < 1e-9
    assert info["site"] == ("CoreSite" if info["rows"] == 1 else "pinchSite2H")
    # the floorplan and the abstract placement travel with the cell, as plain data
    regions = {g["name"] for g in info["floorplan"]["regions"]}
    assert {v["region"] for v in info["devices"].values()} <= regions
    assert not [p for p in d.parent.iterdir() if p.name.startswith(".")]   # no temp left


def test_deterministic(library, tmp_path):
    """Two builds from the same CDL give the same bytes (fixed seeds, counted limits)."""
    from pinch_shift.synth import synth
    for cdl, cell in (("iso_and", "iso_and_1"), ("lsup_xc", "lsup_xc_1")):
        (d,) = synth(ROOT / "cells" / f"{cdl}.cdl", [1], tmp_path, progress=lambda *_: None)
        a = library[cell]["dir"]
        for f in (f"{cell}.gds", f"{cell}.cdl", f"{cell}.lef", "cell.json"):
            assert (a / f).read_bytes() == (d / f).read_bytes(), (cell, f)


def test_schematic_is_the_source_not_the_layout(library):
    from pinch_shift.netlist import parse_cdl, scale
    for cell, cdl, drive in (("lsup_xc_4", "lsup_xc", 4), ("iso_and_1", "iso_and", 1)):
        got = parse_cdl(library[cell]["dir"] / f"{cell}.cdl")
        want = scale(parse_cdl(ROOT / "cells" / f"{cdl}.cdl"), drive)
        assert got.devices == want.devices and got.ports == want.ports
        assert got.spec == want.spec and got.drive_devices == want.drive_devices


def _regions(gds, layers):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    W = top.bbox_per_layer(ly.layer(189, 4)).width()
    return W, {k: kdb.Region(top.begin_shapes_rec(ly.layer(*ld))).merged()
               for k, ld in layers.items()}


def test_frame_matches_the_kit_rows(library):
    """Rails, the row's NWell, pSD band and NWell tie repeat sg13g2_stdcell's, measured."""
    import klayout.db as kdb
    from pinch_shift.frame import measure
    from pinch_shift.layers import LAYERS
    fr = measure()
    L = {k: LAYERS[k] for k in ("Metal1", "NWell", "pSD", "Activ")}
    # single height: iso_and holds the kit's frame from edge to edge, as a kit cell does
    W, reg = _regions(library["iso_and_1"]["dir"] / "iso_and_1.gds", L)
    for y in (0, 3780):
        assert (reg["Metal1"] & kdb.Region(kdb.Box(0, y - 220, W, y + 220))).area() == W * 440
    over = round(fr.nwell_over * 1000)
    nw = kdb.Box(-over, round(fr.nwell[0] * 1000), W + over, round(fr.nwell[1] * 1000))
    assert (reg["NWell"] ^ kdb.Region(nw)).is_empty()
    po = round(fr.psd_over * 1000)
    band = kdb.Region(kdb.Box(-po, round(fr.psd_band[0] * 1000), W + po,
                              round(fr.psd_band[1] * 1000)))
    assert (band - reg["pSD"]).is_empty()
    tie = kdb.Region(kdb.Box(0, round(fr.ntap_act[0] * 1000), W, round(fr.ntap_act[1] * 1000)))
    assert (tie - reg["Activ"]).is_empty()
    # double height: VSS at both outer rails, VDD in the middle; the row's well on the left
    W, reg = _regions(library["lsup_xc_1"]["dir"] / "lsup_xc_1.gds", L)
    for y in (0, 3780, 7560):
        assert (reg["Metal1"] & kdb.Region(kdb.Box(0, y - 220, W, y + 220))).area() == W * 440
    left = reg["NWell"] & kdb.Region(kdb.Box(-over, -1000, 0, 9000))
    assert left.bbox() == kdb.Box(-over, 1750, 0, 7560 - 1750)


# ----------------------------------------------------------------------------- floorplan

def test_floorplan_is_data_derived_from_the_spec():
    """Wells come from each device's oxide and bulk net: iso_and is one cmos strip; lsup_xc
    has the row's VDD well and a thick VDDH well between thick gaps; lsup_lecc_lv two thin
    wells of two nets in one row; a thick pMOS in its own well refuses single height, with
    the reason computed from the rules."""
    from pinch_shift.floorplan import allowed_rows, candidates
    r, fr = _setup()
    fps = {c: candidates(_nl(c), r, fr) for c in ("iso_and", "lsup_xc", "lsup_lecc_lv")}
    assert allowed_rows(_nl("iso_and")) == (1,) and allowed_rows(_nl("lsup_xc")) == (1, 2)
    (rows, iso, why), = fps["iso_and"]
    assert rows == 1 and why is None
    assert [(s.kind, s.oxide, s.well) for s in iso.strips] == [("cmos", "thin", "VDD")]
    (r1, none, why1), (r2, xc, _) = fps["lsup_xc"]
    assert none is None and "NW.c1" in why1 and "VDDH" in why1
    assert [(s.kind, s.oxide, s.well) for s in xc.strips] == [
        ("cmos", "thin", "VDD"), ("gap", "thick", None), ("well", "thick", "VDDH"),
        ("gap", "thick", None)]
    (_, lv, _), = fps["lsup_lecc_lv"]
    assert {s.well for s in lv.strips if s.kind != "gap"} == {"VDD", "VDDH"}
    assert lv.rows == 1 and all(s.oxide == "thin" for s in lv.strips)
    # plain data: what cell.json carries is the floorplan's own description
    assert iso.describe()["strips"] == [{"name": "s0", "kind": "cmos", "oxide": "thin",
                                         "well": "VDD"}]


def test_floorplan_numbers_are_rule_values():
    """The rail band, channel and column pitches are sums of rule values (FLOORPLAN.md)."""
    from pinch_shift.floorplan import build, channel, pad_geometry
    from pinch_shift.geom import nm
    r, fr = _setup()
    fp = build(_nl("lsup_xc"), r, fr, 2)
    d = nm(fr.rail_w / 2) + nm(r.m1_wide_s)
    assert fp.cnt_band == (3780 - d - nm(r.cnt_w) // 2, 3780 + d + nm(r.cnt_w) // 2)
    assert fp.cnt_band == (3260, 4300)
    pg = pad_geometry(r)
    assert (pg["cnt0"], pg["poly1"]) == (160, 390)
    assert channel(r) == 2 * 390 + nm(r.poly_s) == 960
    assert (fp.col_pitch_m1, fp.col_pitch_poly) == (480, 750)
    assert fp.edge_act == 105 and fp.edge_p == 110


def test_a_device_without_a_region_is_refused(tmp_path):
    """A thick-oxide pMOS on the row's rail has no region (no floorplan puts thick oxide in the
    kit's VDD band): synthesis stops naming the device, before anything is drawn."""
    from pinch_shift import PinchError
    from pinch_shift.synth import synth
    need_kit()
    with pytest.raises(PinchError, match=r"MP1 \(sg13_hv_pmos\) has no region"):
        synth(CASES / "synth" / "thick_p_on_rail.cdl", [1], tmp_path, progress=lambda *_: None)
    with pytest.raises(PinchError, match=r"synth needs the cell spec"):
        synth(CASES / "netlist" / "continuation.cdl", [1], tmp_path, progress=lambda *_: None)
    assert not any(tmp_path.iterdir())


def test_lsup_lecc_is_refused_for_its_bias_stack_columns(library):
    """lsup_lecc's MPB1-MPB4 (L 4 um) each fill a column of the VDDH well: four of them, and a
    strip holds three columns; the engine says so before it searches (a SHORTFALLS.md row,
    tests/test_cells.py)."""
    cell = library["lsup_lecc_1"]
    assert cell["dir"] is None
    assert "MPB1, MPB2, MPB3, MPB4 each need a column of strip" in cell["log"], cell["log"]
    assert "a strip holds 3" in cell["log"]


def _stack_lengths(ls):
    """lsup_lecc's double-height floorplan and folds with MPB1..MPB4 at the lengths ``ls``."""
    import dataclasses
    from pinch_shift.floorplan import build
    from pinch_shift.fold import options
    r, fr = _setup()
    nl = _nl("lsup_lecc")
    by = dict(zip(("MPB1", "MPB2", "MPB3", "MPB4"), ls))
    nl = dataclasses.replace(nl, devices=tuple(
        dataclasses.replace(d, l=by[d.name]) if d.name in by else d for d in nl.devices))
    fp = build(nl, r, fr, 2)
    from pinch_shift.floorplan import regions_for
    folds = {d.name: options(d, regions_for(fp, d, nl.spec.rail), r) for d in nl.devices}
    return nl, fp, folds, r


@pytest.mark.parametrize("ls, refused", [
    ((4.0, 4.0, 4.0, 4.0), True),
    ((4.0, 4.0, 4.0, 2.77), False),      # three past half the span: three columns hold them
    ((4.0, 4.0, 4.0, 2.775), True),      # the fourth one grid step past half of 5.54 um
    ((2.775, 4.0, 4.0, 4.0), True),      # ... whichever device it is
    ((2.77, 4.0, 4.0, 4.0), False),
])
def test_column_shortage_at_its_limit(ls, refused):
    from pinch_shift.fold import column_shortage
    nl, fp, folds, r = _stack_lengths(ls)
    why = column_shortage(nl, fp, folds, r)
    assert (why is not None) == refused, why
    if refused:
        assert "4 columns, and a strip holds 3" in why


# ----------------------------------------------------------------------------- placement

def test_placement_is_the_cp_sat_optimum_and_deterministic():
    """Phase 1 proves the width optimal; the same model twice gives the same placement."""
    from pinch_shift.floorplan import build
    from pinch_shift.fold import fold
    from pinch_shift.place import Placer
    r, fr = _setup()
    nl = _nl("iso_and")
    fp = build(nl, r, fr, 1)
    folds = fold(nl, fp, r)
    a, b = Placer(nl, fp, folds, r, 480), Placer(nl, fp, folds, r, 480)
    assert a.status == "OPTIMAL" and a.sites == 5
    pa, _, _ = a.placement(a.sites)
    pb, _, _ = b.placement(b.sites)
    assert [(x.device, x.region, x.nf, x.variant, x.u) for x in pa.blocks] == \
           [(x.device, x.region, x.nf, x.variant, x.u) for x in pb.blocks]
    # iso_and's n and p rows line up gate by gate (A, EN, NX), as the kit's and2 does
    assert len(pa.aligned) == 3


def test_only_a_proven_width_is_a_width():
    """Phase 1's verdict on each CP-SAT status: OPTIMAL is a width; FEASIBLE (a width that
    exists, not proven narrowest), UNKNOWN, INFEASIBLE and MODEL_INVALID are not."""
    from pinch_shift.place import width_problem
    assert width_problem(15, "OPTIMAL", 120.0) is None
    assert "did not prove it the narrowest" in width_problem(16, "FEASIBLE", 120.0)
    assert "undecided" in width_problem(None, "UNKNOWN", 120.0)
    assert "infeasible" in width_problem(None, "INFEASIBLE", 120.0)
    assert "undecided" in width_problem(None, "MODEL_INVALID", 120.0)
    assert width_problem(None, "OPTIMAL", 120.0) is not None


@pytest.mark.parametrize("work,says", [(0.05, "a placement of 28 sites exists, but CP-SAT did not prove"),
                                       (0.01, "ended UNKNOWN")])
def test_an_unproven_width_stops_synthesis(monkeypatch, work, says):
    """lsup_xc_1 with phase 1 given too little work to finish: at 0.05 units CP-SAT holds a
    28-site placement it has not proven narrowest (the optimum is 15), at 0.01 none at all.
    Synthesis must stop and say why, never build the unproven width."""
    from pinch_shift import PinchError, place
    from pinch_shift import synth as S
    r, fr = _setup()
    monkeypatch.setattr(place, "PHASE1_WORK", work)
    log = []
    with pytest.raises(PinchError) as e:
        S.build(_nl("lsup_xc", 1), r, fr, progress=log.append)
    assert says in str(e.value), str(e.value)
    assert not any("route:" in line for line in log), log


def test_routing_failure_goes_back_to_placement(monkeypatch):
    """A placement the router refuses is excluded and the next one tried; after the counted
    tries at one width, one more site; and then synthesis stops, saying so."""
    from pinch_shift import PinchError
    from pinch_shift import synth as S
    from pinch_shift.route import RouteError
    r, fr = _setup()
    seen = []
    real = S.stage_route

    def flaky(d, progress=None):
        seen.append((d.placement.sites, tuple((b.device, b.region, b.nf, b.variant, b.u)
                                              for b in d.placement.blocks)))
        if len(seen) == 1:
            raise RouteError("refused for the test", "X")
        return real(d, progress)
    monkeypatch.setattr(S, "stage_route", flaky)
    try:
        d = S.build(_nl("iso_and"), r, fr, progress=lambda *_: None)
    except PinchError as e:
        # in Metal1 alone no other placement of iso_and routes: a listed miss (SHORTFALLS.md),
        # the counted tries at each width still made, a different placement each time
        assert "no routable placement up to 7 sites" in str(e), e
        assert listed_miss("iso-and-m1-alternatives",
                           "test_routing_failure_goes_back_to_placement"), e
        assert len(set(seen)) == len(seen)
        assert [s for s, _ in seen] == [5] * S.ROUTE_TRIES[0] + [6] * S.ROUTE_TRIES[1] \
            + [7] * S.ROUTE_TRIES[2]
    else:
        assert len(seen) >= 2 and len(set(seen)) == len(seen)  # a different placement each time
        widths = [s for s, _ in seen]
        assert widths == sorted(widths) and widths.count(5) <= S.ROUTE_TRIES[0]
        assert d.placement.sites == widths[-1]

    def never(d, progress=None):
        seen.append(d.placement.sites)
        raise RouteError("refused for the test", "X")
    seen.clear()
    monkeypatch.setattr(S, "stage_route", never)
    with pytest.raises(PinchError, match="no routable placement up to 7 sites"):
        S.build(_nl("iso_and"), r, fr, progress=lambda *_: None)
    assert seen == [5] * S.ROUTE_TRIES[0] + [6] * S.ROUTE_TRIES[1] + [7] * S.ROUTE_TRIES[2]


# ----------------------------------------------------------------------------- gates

def test_m1e_applies_to_long_runs_only():
    """M1.e (0.22 um beside wide Metal1) binds a terminal's way out only where its parallel run
    with the rail passes M1_e_run (1.0 um); a routed wire always keeps it."""
    from pinch_shift.geom import Box, Canvas, nm
    from pinch_shift.route import M1, Router
    r, fr = _setup()
    rt = Router(Canvas("t", 9600, 3780), r, pitch=205)
    rail = Box(0, -220, 9600, 220)
    M1_E_RUN = nm(r.m1_wide_run)
    for run, want in ((M1_E_RUN, 180), (M1_E_RUN + 5, 220)):
        term = Box(1000, 400, 1000 + run, 560)
        assert rt._need(M1, Box(1000, 400, 1160, 600), rail, short=term) == want
    assert rt._need(M1, Box(1000, 400, 1160, 600), rail) == 220


def test_edge_keepouts_bite():
    """edges.edge_problems on drawn canvases: on every edge and layer a shape at its keep-out
    passes, 5 nm nearer or across the edge fails; a merging shape passes when it reaches the
    edge or stays out of the keep-out and fails when it stops short inside it."""
    from pinch_shift.edges import EDGES, edge_problems, keeps
    from pinch_shift.geom import Box, Canvas, nm
    r, fr = _setup()
    W, H = 7200, 7560
    table = keeps(r, fr, 2)
    for layer, v in (("Via1", r.v1_s), ("Metal2", r.m2_s), ("ThickGateOx", r.tgo_s),
                     ("pSD", r.psd_s), ("Metal1", r.m1_s), ("Via2", r.vn_s)):
        assert table[layer][1] == {e: nm(v / 2) for e in EDGES}, layer
    assert table["NWell"][1] == {"left": 2040, "right": 2040, "bottom": 310, "top": 310}
    assert keeps(r, fr, 1)["NWell"][1]["top"] == nm(r.nw_b1 + fr.nwell[1] - fr.row_h)

    def at(edge, d, s=300):
        return {"left": Box(d, H // 2, d + s, H // 2 + s),
                "right": Box(W - d - s, H // 2, W - d, H // 2 + s),
                "bottom": Box(W // 2, d, W // 2 + s, d + s),
                "top": Box(W // 2, H - d - s, W // 2 + s, H - d)}[edge]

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
    rail = ("Metal1", Box(0, -220, W, 220), True)
    assert problems(rail, ("Metal1", Box(1000, 40, 1160, 600), False)) == []
    assert problems(rail, ("Metal1", Box(1000, -300, 1160, 600), False))
    assert "no edge keep-out rule" in problems(("Metal4", at("left", 5000), False))[0]


def test_stripe_keeps_one_um_from_the_rails():
    """A supply stripe 1.0 um from a rail passes; 5 nm nearer is refused."""
    from pinch_shift import PinchError
    from pinch_shift.finish import stripes
    from pinch_shift.geom import Canvas
    from pinch_shift.route import Routes
    r, fr = _setup()
    for y, ok in ((1000, True), (995, False), (3780 - 1000, True), (3780 - 995, False)):
        cv = Canvas("t", 4800, 3780)
        routes = Routes(wires={}, drops={"VDDH": ((2400, y),)}, stripes={"VDDH": y})
        if ok:
            stripes(cv, routes, r, 1)
        else:
            with pytest.raises(PinchError, match="within 1.0 um of a rail"):
                stripes(cv, routes, r, 1)


# ----------------------------------------------------------------------------- pins and layers

def test_routing_layers_follow_the_kit():
    """Metal1 alone for a single-height thin-oxide cell on the rails' supplies (iso_and);
    Metal1 and Metal2 for thick oxide (lsup_xc) or a supply off the rails (lsup_lecc_lv)."""
    from pinch_shift.synth import route_layers
    assert route_layers(_nl("iso_and"), 1) == ("Metal1",)
    assert route_layers(_nl("lsup_lecc_lv"), 1) == ("Metal1", "Metal2")
    assert route_layers(_nl("lsup_xc"), 2) == ("Metal1", "Metal2")
    assert route_layers(_nl("iso_and"), 2) == ("Metal1", "Metal2")


def _pad_between(r, below: int, above: int, flip: bool = False):
    """A 260 x 160 nm pad of net A at y 1000..1160 with other-net Metal1 ``below`` nm under it
    and ``above`` nm over it (mirrored top to bottom with ``flip``)."""
    from pinch_shift.geom import Box, Canvas
    H = 3780
    cv = Canvas("t", 2400, H)
    f = (lambda b: Box(b.x0, H - b.y1, b.x1, H - b.y0)) if flip else (lambda b: b)
    cv.terminal("A", f(Box(1000, 1000, 1260, 1160)))
    cv.terminal("B", f(Box(700, 1000 - below - 160, 1560, 1000 - below)))
    cv.terminal("C", f(Box(700, 1160 + above, 1560, 1160 + above + 160)))
    return cv


@pytest.mark.parametrize("flip", [False, True])
def test_a_landing_grows_where_there_is_more_room(flip):
    """A pad too small for a Via1 landing (210 x 290 nm) gets one on the side with more room,
    whichever side that is (and mirrored)."""
    from pinch_shift.route import landings
    r, _ = _setup()
    for below, above, up in ((600, 300, False), (300, 600, True)):
        cv = _pad_between(r, below, above, flip)
        (spot, added), = landings(cv, r, ["A"]).values()
        assert added == spot and sorted((spot.w, spot.h)) == [210, 290]
        pad = cv.terminals["A"][0]
        assert (spot.cy > pad.cy) is (up != flip), (below, above, flip, spot)


def test_a_landing_needs_room():
    """With other-net Metal1 M1.b off a box just short of the landing on every side, the pad
    gets no landing and routing stops naming the pin."""
    from pinch_shift.geom import Box, Canvas
    from pinch_shift.route import RouteError, landings
    r, _ = _setup()
    cv = Canvas("t", 2400, 3780)
    cv.terminal("A", Box(1000, 1000, 1260, 1160))
    # a 285 x 285 nm hole around the pad: 5 nm short of the landing's long side either way
    hole = Box(1000 - 12, 1000 - 62, 1000 - 12 + 285, 1000 - 62 + 285)
    for b in (Box(0, 0, 2400, hole.y0 - 180), Box(0, hole.y1 + 180, 2400, 3780),
              Box(0, 0, hole.x0 - 180, 3780), Box(hole.x1 + 180, 0, 2400, 3780)):
        cv.add("Metal1", b, "B")
    with pytest.raises(RouteError, match="pin A has no room for a Via1 landing"):
        landings(cv, r, ["A"])
    cv2 = Canvas("t", 2400, 3780)
    cv2.terminal("A", Box(1000, 1000, 1300, 1400))         # holds 210 x 290: nothing added
    (spot, added), = landings(cv2, r, ["A"]).values()
    assert added is None and Box(1000, 1000, 1300, 1400).bbox(spot) == Box(1000, 1000, 1300, 1400)


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_a_pin_keeps_a_landing_and_space_from_other_metal2(side):
    """finish.pin_region: a Metal1 pin exactly one landing (210 x 290 nm) with another net's
    Metal2 500 nm away on one side is all pin; 5 nm nearer, the landing no longer fits and the
    pin is empty."""
    from pinch_shift.finish import pin_region
    from pinch_shift.geom import Box, Canvas
    r, _ = _setup()
    pin = Box(2000, 2000, 2210, 2290)
    for gap, whole in ((500, True), (495, False)):
        cv = Canvas("t", 6000, 6000)
        cv.add("Metal1", pin, "A")
        o = {"left": Box(pin.x0 - gap - 200, 1000, pin.x0 - gap, 4000),
             "right": Box(pin.x1 + gap, 1000, pin.x1 + gap + 200, 4000),
             "bottom": Box(1000, pin.y0 - gap - 200, 4000, pin.y0 - gap),
             "top": Box(1000, pin.y1 + gap, 4000, pin.y1 + gap + 200)}[side]
        cv.add("Metal2", o, "B")
        reg = pin_region(cv, r, "A", "Metal1")
        if whole:
            assert reg.area() == pin.w * pin.h, (side, gap)
        else:
            assert reg.is_empty(), (side, gap, list(reg.each()))


def test_double_height_stripes_sit_on_the_family_track():
    """One VDDH y for every double-height cell (docs/CONVENTIONS.md), whatever its terminals;
    a second off-rail supply takes the mirror place, a third has none."""
    from pinch_shift.finish import family_stripes
    from pinch_shift.geom import Box, Canvas
    from pinch_shift.route import RouteError, choose_stripes
    assert family_stripes(7560, 2) == (4780, 2780)
    assert family_stripes(3780, 1) == ()
    cv = Canvas("t", 4800, 7560)
    for net, y in (("VDDH", 1500), ("VDDX", 6000), ("VDDY", 2000)):
        cv.terminal(net, Box(1000, y, 1160, y + 300))
    got = choose_stripes(cv, ["VDDH"], [0, 3780, 7560], 1000, family_stripes(7560, 2))
    assert got == {"VDDH": 4780}
    got = choose_stripes(cv, ["VDDH", "VDDX"], [0, 3780, 7560], 1000, family_stripes(7560, 2))
    assert got == {"VDDH": 4780, "VDDX": 2780}
    with pytest.raises(RouteError, match="stripe places for 2"):
        choose_stripes(cv, ["VDDH", "VDDX", "VDDY"], [0, 3780, 7560], 1000, (4780, 2780))


def test_cells_the_old_template_could_not_place_now_place():
    """The old fixed template found no legal placement for lsup_xc with an extra thick
    inverter (0 of 3,456), lsup_xc_4 (0 of 20,736), or an LECC-like netlist: the floorplan
    engine places each, proving the width optimal within its counted work."""
    from pinch_shift.floorplan import build
    from pinch_shift.fold import fold
    from pinch_shift.netlist import parse_cdl
    from pinch_shift.place import Placer
    r, fr = _setup()
    for nl, rows in ((parse_cdl(CASES / "synth" / "xc_extra_inv.cdl"), 2),
                     (_nl("lsup_xc", 4), 2), (_nl("lsup_lecc_lv"), 1)):
        fp = build(nl, r, fr, rows)
        p = Placer(nl, fp, fold(nl, fp, r), r, 480)
        assert p.status == "OPTIMAL" and p.sites is not None, (nl.name, p.status)
