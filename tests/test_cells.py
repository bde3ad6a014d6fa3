"""The library, cell by cell: every cell synthesised this session is signed off (kit DRC, the
abutment array in every orientation, kit LVS against the hand-written CDL, the QA rule, the XOR
against every kit cell, and its Magic-extracted netlist's function at typ and both slow
corners, and pin access); every cell without a Liberty file, and every cell the engine cannot
build, is a SHORTFALLS.md row; `pinch-shift area` reports each cell against the kit; pins hold
a Via1 landing clear of the cell's Metal2, single-height thin-oxide cells have no Metal2, and
every double-height cell puts VDDH on the one track the block's power plan serves."""
import os
import re
from pathlib import Path

from conftest import LIBRARY, REFUSED
from kit import need_kit

ROOT = Path(__file__).resolve().parents[1]


def _rows() -> list[str]:
    return [l for l in (ROOT / "SHORTFALLS.md").read_text().splitlines() if l.startswith("| ")]


def test_every_cell_is_signed_off(library, signed, capsys):
    with capsys.disabled():
        print()
        for name in sorted(signed):
            res, info = signed[name], library[name]["info"]
            steps = ", ".join(f"{k} {'ok' if v['pass'] else 'FAIL'}"
                              for k, v in res["steps"].items())
            print(f"  {name}: {info['sites']} sites x {info['rows']} row(s), "
                  f"{info['area_um2']:.2f} um2, synth {library[name]['cpu_s']:.1f} s CPU; {steps}")
    built = {f"{c}_{d}" for c, d in LIBRARY if library[f"{c}_{d}"]["dir"] is not None}
    assert set(signed) == built
    bad = {n: {k: v["summary"] for k, v in r["steps"].items() if not v["pass"]}
           for n, r in signed.items() if not r["pass"]}
    assert not bad, bad


def test_single_height_cells_abut_like_kit_cells(signed, library):
    """iso_and_1 is one row with the kit's frame: its abutment array puts kit cells on every
    side of it and copies of it against themselves, DRC clean."""
    info = library["iso_and_1"]["info"]
    assert info["rows"] == 1 and info["sites"] <= 5           # no wider than sg13g2_and2_1
    ab = signed["iso_and_1"]["steps"]["drc_abut"]
    assert ab["pass"] and "beside kit cells: r0, my" in ab["summary"], ab


def test_every_cell_without_liberty_is_a_shortfall(library):
    libs = " ".join(p.read_text() for p in (ROOT / "lib" / "liberty").glob("*.lib"))
    rows = _rows()
    for name, c in sorted(library.items()):
        if c["dir"] is None or re.search(rf"\bcell\s*\(\s*\"?{name}\"?\s*\)", libs):
            continue
        assert any(name in r and "Liberty" in r for r in rows), \
            f"{name} has no Liberty and no SHORTFALLS.md row saying so"


def test_every_cell_the_engine_cannot_build_is_a_shortfall(library):
    rows = _rows()
    for c, d in LIBRARY + REFUSED:
        name = f"{c}_{d}"
        if library[name]["dir"] is not None:
            continue
        row = [r for r in rows if name in r and ("layout" in r or "routed" in r)]
        assert row, f"{name} could not be built and SHORTFALLS.md has no row for it:\n" \
                    f"{library[name]['log']}"


def test_area_report_against_the_kit(library, capsys):
    from pinch_shift.area import report
    out = next(c["dir"] for c in library.values() if c["dir"] is not None).parent
    text = report(out, "sg13g2_stdcell")
    with capsys.disabled():
        print("\n" + text)
    for name, c in library.items():
        if c["dir"] is not None:
            assert re.search(rf"^\| {name} \| {c['info']['sites']} \|", text, re.M), name
    for kit in ("sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_and2_1"):
        assert kit in text
    # density columns against figures taken here: MOS lines of the CDL, klayout's Metal2 area
    # and Via1 count of the GDS
    import klayout.db as db
    from pinch_shift.layers import LAYERS
    for name in _built(library):
        d, info = library[name]["dir"], library[name]["info"]
        devices = sum(1 for l in (d / f"{name}.cdl").read_text().splitlines()
                      if l[:1] in "MX" and " sg13_" in l)
        ly = db.Layout()
        ly.read(str(d / f"{name}.gds"))
        fig = []
        for layer in ("Metal2", "Via1"):
            li = ly.find_layer(*LAYERS[layer])
            fig.append(db.Region() if li is None else
                       db.Region(ly.top_cell().begin_shapes_rec(li)).merged())
        row = re.search(rf"^\| {name} \|.*$", text, re.M).group(0).split("|")
        per_site, m2, v1 = (c.strip() for c in row[6:9])
        assert per_site == f"{devices / (info['sites'] * info['rows']):.2f}", (name, row)
        assert m2 == f"{fig[0].area() / 1e6:.2f}" and v1 == str(fig[1].count()), (name, row)
    # the kit's median devices per site, from its CDL and LEF read here
    import statistics
    from pinch_shift.signoff import _kit
    lef = (_kit.kit_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef").read_text()
    width = {m.group(1): float(m.group(2)) for m in
             re.finditer(r"^MACRO (\S+)\n(?:.*\n)*?\s+SIZE ([\d.]+) BY", lef, re.M)}
    per, cur = {}, None
    for line in _kit.stdcell_cdl().read_text().splitlines():
        w = line.split()
        if w[:1] == [".SUBCKT"]:
            cur = w[1]
            per[cur] = 0
        elif cur and w and w[0][0] == "M" and any(t.startswith("sg13_") for t in w):
            per[cur] += 1
    ratios = [n / round(width[c] / 0.48) for c, n in per.items() if n and c in width]
    assert len(ratios) == 79
    assert f"79 cells with devices): median {statistics.median(ratios):.2f}" in text, text
    assert "median 1.11 devices per CoreSite; Metal2 in 1 (sg13g2_sdfbbp_1)" in text


# ----------------------------------------------------------------------------- pins and tracks
# Figures measured here from the built GDS and LEF with klayout.db and the deck's values, not
# with the code that drew them.

def _deck(key: str) -> float:
    from pinch_shift.signoff._kit import deck_rule
    return deck_rule(key)


def _macro(library, name):
    from pinch_shift.views.lef import parse_lef
    return parse_lef(library[name]["dir"] / f"{name}.lef")[name]


def _region(rects, layers=("Metal1", "Metal2")):
    import klayout.db as db
    return db.Region([db.Box(*(round(v * 1000) for v in r[1:])) for r in rects
                      if r[0] in layers]).merged()


def _built(library):
    return sorted(n for n, c in library.items() if c["dir"] is not None)


def test_single_height_thin_cells_route_in_metal1_only(library):
    """A single-height cell of thin oxide whose supplies are on the rails (iso_and_1) has no
    Metal2 and no Via1, as the kit's cells have none; the others may."""
    import klayout.db as db
    from pinch_shift.layers import LAYERS
    checked = []
    for name in _built(library):
        info, cdl = library[name]["info"], (library[name]["dir"] / f"{name}.cdl").read_text()
        powers = re.search(r"^\*\.POWER\s+(.*)$", cdl, re.M).group(1).split()
        if info["rows"] != 1 or "sg13_hv_" in cdl or len(powers) != 1:
            continue
        ly = db.Layout()
        ly.read(str(library[name]["dir"] / f"{name}.gds"))
        for layer in ("Metal2", "Via1"):
            li = ly.find_layer(*LAYERS[layer])
            n = 0 if li is None else db.Region(ly.top_cell().begin_shapes_rec(li)).count()
            assert n == 0, f"{name}: {n} {layer} shapes"
        checked.append(name)
    assert "iso_and_1" in checked, checked


def test_every_pin_holds_a_via1_landing(library):
    """Every signal pin of every cell's LEF holds a Via1 landing on Metal1: V1.a + 2 V1.c by
    V1.a + 2 V1.c1, one way or the other (deck values)."""
    a = round((_deck("V1_a") + 2 * _deck("V1_c")) * 1000)
    c = round((_deck("V1_a") + 2 * _deck("V1_c1")) * 1000)
    assert (a, c) == (210, 290)
    for name in _built(library):
        m = _macro(library, name)
        for pin, d in m.pins.items():
            if d["use"] != "SIGNAL":
                continue
            reg = _region(d["rects"], ("Metal1",))
            fits = [not reg.sized(-(w // 2 - 1), -(h // 2 - 1), 2).is_empty()
                    for w, h in ((a, c), (c, a))]
            assert any(fits), f"{name}/{pin}: no {a} x {c} nm landing in {d['rects']}"


def _metal2_by_net(gds: Path, cell: str) -> dict:
    """{net: Metal2 region} of a cell's GDS, nets traced here through Metal1, Via1, Metal2,
    Via2 and Metal3 (drawing and pin shapes) from the Metal1..Metal3 labels."""
    import klayout.db as db
    from pinch_shift.layers import LAYERS
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    metals = {}
    for m in ("Metal1", "Metal2", "Metal3"):
        idx = [ly.find_layer(*LAYERS[k]) for k in (m, f"{m}.pin")]
        reg = l2n.make_layer(f"{m}_d")
        for li in idx:
            if li is not None:
                reg += l2n.make_layer(li, f"{m}_{li}")
        metals[m] = reg
        l2n.connect(reg)
        li = ly.find_layer(*LAYERS[f"{m}.text"])
        if li is not None:
            txt = l2n.make_text_layer(li, f"{m}_t")
            l2n.connect(reg, txt)
    for cut, (lo, hi) in (("Via1", ("Metal1", "Metal2")), ("Via2", ("Metal2", "Metal3"))):
        li = ly.find_layer(*LAYERS[cut])
        if li is None:
            continue
        v = l2n.make_layer(li, cut)
        l2n.connect(v)
        l2n.connect(metals[lo], v)
        l2n.connect(v, metals[hi])
    l2n.extract_netlist()
    out = {}
    for poly in metals["Metal2"].merged().each():
        p = poly.bbox().center()
        pt = p if poly.inside(p) else next(e.p1 for e in poly.each_edge())
        net = l2n.probe_net(metals["Metal2"], pt)
        name = net.name if net is not None and net.name else f"?{len(out)}"
        out.setdefault(name, db.Region()).insert(poly)
    return out


def test_metal2_keeps_a_landing_and_space_from_every_pin(library):
    """In every cell, Metal2 of another net (traced here in the GDS) keeps a Via1's Metal2
    landing plus Mn.b (V1.a + 2 Vn.c1 + Mn.b) from each signal pin of its LEF, and every
    Metal2 shape of the GDS that is no pin is in the LEF's OBS."""
    import klayout.db as db
    keep = round((_deck("V1_a") + 2 * _deck("Vn_c1") + _deck("Mn_b")) * 1000)
    assert keep == 500
    for name in _built(library):
        m = _macro(library, name)
        by_net = _metal2_by_net(library[name]["dir"] / f"{name}.gds", name)
        for pin, d in m.pins.items():
            if d["use"] != "SIGNAL":
                continue
            other = db.Region()
            for net, reg in by_net.items():
                if net != pin:
                    other += reg
            shapes = _region(d["rects"])
            near = shapes.separation_check(other, keep)
            assert near.is_empty() and (shapes & other).is_empty(), \
                f"{name}/{pin}: Metal2 of another net within {keep} nm"
        gds_m2 = db.Region()
        for reg in by_net.values():
            gds_m2 += reg
        pins_m2 = _region([r for d in m.pins.values() for r in d["rects"]], ("Metal2",))
        obs = _region(m.obs, ("Metal2",))
        assert ((gds_m2.merged() - pins_m2) ^ obs).is_empty(), \
            f"{name}: LEF OBS is not the GDS Metal2"


def _conventions_vddh_y() -> float:
    text = (ROOT / "docs" / "CONVENTIONS.md").read_text()
    m = re.search(r"centre\s+y = 3\.78 \+ 1\.00 = ([\d.]+) um", text)
    assert m, "docs/CONVENTIONS.md states no VDDH track y"
    return float(m.group(1))


def _vddh_centres(library) -> dict:
    out = {}
    for name in _built(library):
        if library[name]["info"]["rows"] != 2:
            continue
        rects = [r for r in _macro(library, name).pins["VDDH"]["rects"] if r[0] == "Metal3"]
        out[name] = sorted({round((r[2] + r[4]) / 2, 3) for r in rects})
    return out


def test_double_height_cells_share_one_vddh_track(library):
    """Every double-height cell puts its Metal3 VDDH pin at the one y of docs/CONVENTIONS.md."""
    y = _conventions_vddh_y()
    got = _vddh_centres(library)
    assert {"lsup_xc_1", "lsup_xc_2", "lsup_xc_4"} <= set(got), got
    assert all(v == [y] for v in got.values()), (y, got)


def test_the_vddh_keep_holds_the_deck_minimum():
    """The stripe keep (1.00 um) is no less than the deck's: half a Metal5 stripe holding a
    TopVia1 (TV1.a + 2 TV1.c), Mn.e from a rail-wide via stack pad, the rail's half width."""
    from pinch_shift.finish import STRIPE_KEEP_UM
    from pinch_shift.frame import measure
    least = measure().rail_w / 2 + _deck("Mn_e") + (_deck("TV1_a") + 2 * _deck("TV1_c")) / 2
    assert round(least, 3) == 0.77
    assert STRIPE_KEEP_UM >= least


def _stripe_plan(lefs: list, cells: list, run: Path) -> str:
    """The block's VDDH stripe plan (block/vddh_util.tcl vddh_stripe_geometry) over ``cells``."""
    import subprocess
    from pinch_shift.signoff.access import platform
    from pinch_shift.views.lef import write_site_lef
    pf = platform()
    run.mkdir(parents=True, exist_ok=True)
    site = write_site_lef(run / "sites.lef")
    (run / "t.v").write_text("module t ();\n" + "".join(
        f"  {c} u{k} ();\n" for k, c in enumerate(cells)) + "endmodule\n")
    (run / "t.tcl").write_text("\n".join(
        [f"read_lef {pf.tech_lef}", f"read_lef {pf.cell_lef}", f"read_lef {site}"]
        + [f"read_lef {p}" for p in lefs]
        + ["read_verilog t.v", "link_design t",
           "initialize_floorplan -site CoreSite -additional_sites pinchSite2H "
           "-die_area {0 0 60 60} -core_area {5.04 7.56 54.72 52.92}",
           f"source {ROOT / 'block' / 'vddh_util.tcl'}",
           "puts \"PLAN [vddh_stripe_geometry]\"", "exit"]) + "\n")
    env = dict(os.environ, LS_CELLS=" ".join(cells))
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "t.tcl"], cwd=run,
                       env=env, capture_output=True, text=True)
    return p.stdout + p.stderr


def test_the_block_stripe_plan_serves_the_family(library, tmp_path):
    """`make block`'s VDDH plan takes every double-height cell at once; a copy of one whose
    VDDH pin sits a track lower stops it (FLW-0904)."""
    need_kit("openroad")
    cells = sorted(_vddh_centres(library))
    lefs = [library[c]["dir"] / f"{c}.lef" for c in cells]
    out = _stripe_plan(lefs, cells, tmp_path / "good")
    plan = re.search(r"^PLAN ([\d.]+) ([\d.]+)$", out, re.M)
    assert plan, out[-2000:]
    moved = tmp_path / "moved" / lefs[-1].name
    moved.parent.mkdir()
    text = lefs[-1].read_text()
    vddh = text[text.index("PIN VDDH"):text.index("END VDDH")]
    moved.write_text(text.replace(vddh, vddh.replace(" 4.54 ", " 4.06 ").replace(" 5.02 ", " 4.54 ")))
    out = _stripe_plan(lefs[:-1] + [moved], cells, tmp_path / "bad")
    assert "FLW-0904" in out and not re.search(r"^PLAN ", out, re.M), out[-2000:]
