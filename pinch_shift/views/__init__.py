"""Views of the built cells: LEF, Liberty per corner, Verilog with specify, datasheets.

`pinch-shift views build/` calls write_views(build_dir, out_dir).  Output tree (the same as
the committed lib/ tree, see docs/CONVENTIONS.md):
    <out>/lef/<cell>.lef, <out>/lef/pinch_shift_sites.lef (SITE pinchSite2H)
    <out>/liberty/pinch_shift_<process>_<VDD>V_<VDDH>V_<T>C.lib   (one per simulated
                                             operating point, named like the kit's libraries)
    <out>/verilog/pinch_shift.v              (specify delays from the typ library)
    <out>/datasheet/<cell>.md
"""
from __future__ import annotations

import sys
from pathlib import Path

from pinch_shift import PinchError
from pinch_shift.views.lef import (check_lef, parse_lef, pin_info_from_spec, write_lef,
                                   write_site_lef)
from pinch_shift.corners import order_key
from pinch_shift.views.liberty import library_name, load_char, write_liberty
from pinch_shift.views.verilog import check_verilog_delays, write_verilog

__all__ = ["write_views", "check_views", "find_cells", "cell_spec", "main"]

SITE_LEF = "pinch_shift_sites.lef"
VERILOG = "pinch_shift.v"


def find_cells(build_dir) -> list[Path]:
    """Cell folders build/<cell>/ holding <cell>.gds, sorted by name."""
    return sorted(d for d in Path(build_dir).iterdir()
                  if d.is_dir() and (d / f"{d.name}.gds").is_file())


def cell_spec(cdir: Path):
    """The cell spec of build/<cell>/ from its CDL (synth writes the pragmas into it)."""
    from pinch_shift.netlist import read_spec
    cdl = cdir / f"{cdir.name}.cdl"
    if not cdl.is_file():
        raise PinchError(f"{cdir.name}: no {cdl}: the views need the cell spec of its CDL")
    _, _, spec = read_spec(cdl, cdir.name)
    if spec is None:
        raise PinchError(f"{cdl}: no cell spec (the pragmas *.POWER, *.GROUND, *.RELATED, "
                         "*.FUNCTION, *.KIND are missing): the views need it")
    return spec


def write_views(build_dir, out_dir, log=print) -> dict:
    """Write every view for every built cell; returns {"lef": [...], "liberty": {...}, ...}."""
    build_dir, out_dir = Path(build_dir), Path(out_dir)
    cells = find_cells(build_dir)
    if not cells:
        raise PinchError(f"{build_dir}: no build/<cell>/<cell>.gds found")
    res: dict = {"lef": [], "liberty": {}, "verilog": None, "datasheet": []}
    # libraries are named by what was simulated: one left from an earlier run at other
    # supplies would pass for a current one
    for stale in (out_dir / "liberty").glob("pinch_shift_*.lib"):
        stale.unlink()
    site = write_site_lef(out_dir / "lef" / SITE_LEF)
    log(f"views: site LEF {site}")
    per_lib: dict = {}
    libcells: dict = {}
    specs: dict = {}
    for cdir in cells:
        cell = cdir.name
        specs[cell] = spec = cell_spec(cdir)
        lef = write_lef(cdir / f"{cell}.gds", cell, out_dir / "lef" / f"{cell}.lef",
                        pin_info=pin_info_from_spec(spec))
        probs = check_lef(lef, cdir / f"{cell}.gds", cell)
        if probs:
            raise PinchError(f"{cell}: the LEF just written fails its check: {probs}")
        res["lef"].append(lef)
        w, h = parse_lef(lef)[cell].size
        log(f"views: {cell}: LEF {lef} ({w:g} x {h:g} um)")
        chars = sorted(f for f in (cdir / "char").glob("*.json") if f.name != "summary.json")
        if not chars:
            log(f"views: {cell}: no char/*.json, no Liberty or Verilog for it")
        for f in chars:
            d = load_char(f)
            if d["cell"] != cell:
                raise PinchError(f"{f}: char JSON names cell {d['cell']!r}, folder is {cell}")
            per_lib.setdefault(library_name(d), []).append((cell, round(w * h, 6), d, spec))
    for name in sorted(per_lib, key=order_key):
        cells_here = per_lib[name]
        dup = {c[0] for c in cells_here if sum(1 for x in cells_here if x[0] == c[0]) > 1}
        if dup:
            raise PinchError(f"library {name}: {sorted(dup)} characterised twice at one "
                             f"operating point (two char JSON files)")
        p = write_liberty(out_dir / "liberty" / f"{name}.lib", name, cells_here)
        res["liberty"][name] = p
        libcells[name] = {c[0]: c[2] for c in cells_here}
        log(f"views: Liberty {name}: {p} ({len(cells_here)} cells)")
    if res["liberty"]:
        srcs = [res["liberty"][n] for n in sorted(res["liberty"], key=order_key)]
        v = write_verilog(srcs, out_dir / "verilog" / VERILOG, specs)
        res["verilog"] = v
        log(f"views: Verilog {v} (specify from {srcs[0].name}"
            + (" and others)" if len(srcs) > 1 else ")"))
    from pinch_shift.views.datasheet import render_png, write_datasheet
    for lef in res["lef"]:
        cell = lef.stem
        libs = {c: p for c, p in res["liberty"].items() if cell in libcells[c]}
        chars = {c: libcells[c][cell] for c in libs}
        ds = write_datasheet(cell, lef, libs, out_dir / "datasheet" / f"{cell}.md", chars)
        res["datasheet"].append(ds)
        log(f"views: {cell}: datasheet {ds}")
        gds = Path(build_dir) / cell / f"{cell}.gds"
        if gds.is_file():
            png = render_png(gds, out_dir / "datasheet" / f"{cell}.png")
            if png:
                log(f"views: {cell}: layout picture {png}")
    return res


def check_views(build_dir, out_dir) -> list[str]:
    """check_lef for every cell and check_verilog_delays against the typ library."""
    build_dir, out_dir = Path(build_dir), Path(out_dir)
    problems = []
    for cdir in find_cells(build_dir):
        lef = out_dir / "lef" / f"{cdir.name}.lef"
        if not lef.is_file():
            problems.append(f"{lef}: missing")
            continue
        problems += check_lef(lef, cdir / f"{cdir.name}.gds", cdir.name)
    v = out_dir / "verilog" / VERILOG
    libs = sorted((out_dir / "liberty").glob("pinch_shift_*.lib"), key=lambda p: order_key(p.stem))
    if v.is_file() and libs:
        problems += check_verilog_delays(v, libs)
    return problems


def main(argv=None) -> int:
    """`python -m pinch_shift.views BUILD_DIR [OUT_DIR]` (OUT_DIR default BUILD_DIR/views)."""
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: views BUILD_DIR [OUT_DIR]", file=sys.stderr)
        return 2
    b = Path(argv[0])
    out = Path(argv[1]) if len(argv) > 1 else b / "views"
    try:
        write_views(b, out)
        probs = check_views(b, out)
    except PinchError as e:
        print(f"views: error: {e}", file=sys.stderr)
        return 1
    for p in probs:
        print(f"views: problem: {p}")
    return 1 if probs else 0
