"""LEF 5.8 abstract of a cell, derived from its GDS, and a check of a LEF against a GDS.

Geometry read from the GDS (layer/datatype from docs/CONVENTIONS.md):
  * SIZE from the prBoundary (189/4) bounding box; geometry is shifted so the boundary's
    lower-left corner is the macro origin (ORIGIN 0 0), FOREIGN carries the GDS origin.
  * PINs from pin shapes (Metal1 8/2, Metal2 10/2, Metal3 30/2), each merged pin polygon named
    by the text label (8/25, 10/25, 30/25) that lies on it.  Polygons are cut into rectangles.
  * OBS from the drawing layers (8/0, 10/0, 30/0) minus the pin shapes, merged.
  * Antenna data of every SIGNAL pin (views/antenna.py traces it through the layout):
    ANTENNAGATEAREA = gate area (GatPoly AND Activ) on the pin's net, ANTENNADIFFAREA =
    source/drain Activ on it; each written only when non-zero, whatever the pin's direction
    (an input with a pass device's diffusion gets both, an output feeding a gate back too).
    Statement forms and order are the kit's (sg13g2_stdcell.lef, sg13g2_sighold SH):
        ANTENNADIFFAREA 0.204 LAYER Metal1 ;
        ANTENNAMODEL OXIDE1 ;
          ANTENNAGATEAREA 0.0975 LAYER Metal1 ;
    LAYER: one statement per metal the pin's PORT has, lowest first.  The kit gives its only
    Metal1+Metal2 pin (sg13g2_sdfbbp_1 D) the same gate area on both; for Metal1-only pins that
    is the kit's LAYER Metal1.  OpenROAD's checker takes the largest figure over the layers, so
    the repeat changes nothing there and keeps the pin valid for a tool that reads per layer.
    ANTENNAMODEL: always OXIDE1, thick-oxide (ThickGateOx) gates included.  The kit's tech LEF
    defines antenna ratios for OXIDE1 only (Cont's ANTENNAMODEL OXIDE1, the metal and via
    layers' default model), sg13g2_io.lef (the thick-oxide cells) carries no antenna data at
    all, and the kit's antenna deck (antenna.drc) takes `gate = GatPoly AND Activ` with no
    oxide split.  A thick gate filed under OXIDE2 would meet no ratio in OpenROAD and go
    unchecked; under OXIDE1 it is held to the thin-oxide ratios, as the kit's DRC holds it.

Output is deterministic: pins sorted by name, rectangles sorted, numbers written from integer
database units as exact decimals (trailing zeros stripped), antenna areas in um^2 to 4
decimals like the kit's, no dates.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import klayout.db as kdb

from pinch_shift import PinchError
from pinch_shift.layers import CUT_ABOVE, ld
from pinch_shift.views.antenna import fmt_area, pin_antenna_areas, same_figure

# the metals a cell's pins and obstructions may use: name -> (drawing, pin, label)
METALS = {m: (ld(m), ld(f"{m}.pin"), ld(f"{m}.text")) for m in ("Metal1", "Metal2", "Metal3")}
# the cuts between those metals: obstructions too, so that a block router's via on a pin keeps
# V1.b / Vn.b from the cell's own vias there
CUTS = tuple(CUT_ABOVE[m] for m in ("Metal1", "Metal2"))
SITE_1H = ("CoreSite", 0.48, 3.78)          # the kit's row site
SITE_2H = ("pinchSite2H", 0.48, 7.56)       # our double-height thick-oxide site

def pin_info_from_spec(spec) -> dict:
    """{pin: (DIRECTION, USE)} of a cell spec: inputs INPUT, outputs OUTPUT, supplies INOUT;
    power pins POWER, ground pins GROUND, the rest SIGNAL."""
    return {p: spec.pin_use(p) for p in spec.ports}


def pin_info_from_cdl(cdl_path, cell: str | None = None) -> dict:
    """Pin roles from the cell spec of a CDL (its header pragmas)."""
    from pinch_shift.netlist import read_spec
    name, _, spec = read_spec(Path(cdl_path), cell)
    if spec is None:
        raise PinchError(f"{cdl_path}: subckt {name} has no cell spec (the pragmas *.POWER, "
                         "*.GROUND, *.RELATED, *.FUNCTION, *.KIND are missing): no pin roles")
    return pin_info_from_spec(spec)


# ----------------------------------------------------------------------------- GDS reading

@dataclass
class CellGeometry:
    name: str
    dbu: float                     # um per database unit
    boundary: kdb.Box              # prBoundary bbox (dbu)
    pins: dict                     # net -> {metal: Region}
    unlabelled: dict               # metal -> Region of pin shapes without a label
    obs: dict                      # metal -> Region (drawing minus pin)
    antenna: dict = field(default_factory=dict)   # net -> (gate, diff) area, dbu^2


def _layout(gds_path):
    ly = kdb.Layout()
    ly.read(str(gds_path))
    return ly


def _flat_region(ly, cell, ld) -> kdb.Region:
    li = ly.find_layer(*ld)
    if li is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(li))


def _texts(ly, cell, ld):
    li = ly.find_layer(*ld)
    out = []
    if li is None:
        return out
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        sh = it.shape()
        if sh.is_text():
            t = sh.text.transformed(it.trans())
            out.append((t.string, kdb.Point(t.x, t.y)))
        it.next()
    return out


def read_cell_geometry(gds_path, cell: str) -> CellGeometry:
    ly = _layout(gds_path)
    c = ly.cell(cell)
    if c is None:
        raise PinchError(f"{gds_path}: no cell {cell!r}")
    bnd = _flat_region(ly, c, ld("prBoundary"))
    if bnd.is_empty():
        raise PinchError(f"{gds_path}: cell {cell} has no prBoundary (189/4)")
    pins: dict = {}
    unlabelled: dict = {}
    obs: dict = {}
    for metal, (drw, pin, lab) in METALS.items():
        pin_reg = _flat_region(ly, c, pin).merged()
        drw_reg = _flat_region(ly, c, drw).merged()
        texts = _texts(ly, c, lab)
        rest = kdb.Region()
        for poly in pin_reg.each():
            names = sorted({s for s, p in texts if poly.inside(p) or _on_edge(poly, p)})
            if len(names) > 1:
                raise PinchError(f"{gds_path}: {metal} pin shape {poly} carries labels {names}")
            if not names:
                rest.insert(poly)
                continue
            pins.setdefault(names[0], {}).setdefault(metal, kdb.Region()).insert(poly)
        for s, p in texts:
            if not any(poly.inside(p) or _on_edge(poly, p) for poly in pin_reg.each()):
                raise PinchError(f"{gds_path}: {metal} label {s!r} at {p} lies on no pin shape")
        if not rest.is_empty():
            unlabelled[metal] = rest
            for poly in list(rest.each()):   # name it by connectivity, if its metal joins a label
                net = _net_by_connectivity(ly, c, metal, poly)
                if net:
                    pins.setdefault(net, {}).setdefault(metal, kdb.Region()).insert(poly)
                    unlabelled[metal] = unlabelled[metal] - kdb.Region(poly)
            if unlabelled[metal].is_empty():
                del unlabelled[metal]
        o = (drw_reg - pin_reg).merged()
        if not o.is_empty():
            obs[metal] = o
    for cut in CUTS:
        o = _flat_region(ly, c, ld(cut)).merged()
        if not o.is_empty():
            obs[cut] = o
    for net in pins:
        for metal in pins[net]:
            pins[net][metal] = pins[net][metal].merged()
    return CellGeometry(cell, ly.dbu, bnd.bbox(), pins, unlabelled, obs,
                        pin_antenna_areas(ly, c, pins))


# (lower, upper) metal -> the cut between them
VIAS = {(lo, hi): ld(CUT_ABOVE[lo]) for lo, hi in zip(METALS, list(METALS)[1:])}


def _net_by_connectivity(ly, cell, metal: str, poly: kdb.Polygon) -> str | None:
    """Name of the labelled net that an unlabelled pin polygon connects to through
    Metal1..Metal3 and Via1/Via2 (drawing and pin layers joined), else None."""
    # a flat scratch layout: per metal one layer holding drawing + pin, one with the labels
    fl = kdb.Layout()
    fl.dbu = ly.dbu
    top = fl.create_cell(cell.name)
    idx = {}
    for m, (drw, pin, lab) in METALS.items():
        idx[m] = fl.layer(1000 + len(idx), 0)
        top.shapes(idx[m]).insert(_flat_region(ly, cell, drw) + _flat_region(ly, cell, pin))
        idx[m + ".lab"] = fl.layer(2000 + len(idx), 0)
        for s_, p_ in _texts(ly, cell, lab):
            top.shapes(idx[m + ".lab"]).insert(kdb.Text(s_, kdb.Trans(p_.x, p_.y)))
    for k, (_, ld) in enumerate(VIAS.items()):
        idx[f"via{k}"] = fl.layer(3000 + k, 0)
        top.shapes(idx[f"via{k}"]).insert(_flat_region(ly, cell, ld))
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(fl, top, []))
    layers = {}
    for m in METALS:
        reg = l2n.make_layer(idx[m], m)
        txt = l2n.make_text_layer(idx[m + ".lab"], m + ".lab")
        l2n.connect(reg)
        l2n.connect(reg, txt)
        layers[m] = reg
    for k, (a, b) in enumerate(VIAS):
        v = l2n.make_layer(idx[f"via{k}"], f"via{k}")
        l2n.connect(v)
        l2n.connect(layers[a], v)
        l2n.connect(v, layers[b])
    l2n.extract_netlist()
    box = poly.bbox()
    for pt in (box.center(), *[e.p1 for e in poly.each_edge()]):
        if not poly.inside(pt) and not _on_edge(poly, pt):
            continue
        net = l2n.probe_net(layers[metal], kdb.Point(pt.x, pt.y))
        if net is not None and net.name:
            return net.name
    return None


def _on_edge(poly: kdb.Polygon, p: kdb.Point) -> bool:
    return any(e.contains(p) for e in poly.each_edge())


def _rects(region: kdb.Region) -> list[kdb.Box]:
    """Cut a merged Manhattan region into rectangles (horizontal slabs), sorted."""
    boxes = []
    for poly in region.merged().each():
        if poly.is_box():
            boxes.append(poly.bbox())
            continue
        for part in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            if not part.is_box():
                raise PinchError(f"non-Manhattan shape {poly} cannot be written as LEF RECTs")
            boxes.append(part.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


# ----------------------------------------------------------------------------- writing

def _fmt_dbu(v: int, dbu: float) -> str:
    """Exact decimal of v database units in um, trailing zeros stripped ('0.285', '3', '-0.22')."""
    d = (Decimal(int(v)) * Decimal(repr(dbu))).normalize()
    s = format(d, "f")
    return "0" if s in ("-0", "") else s


def _fmt_um(v: float) -> str:
    d = Decimal(repr(round(float(v), 6))).normalize()
    s = format(d, "f")
    return "0" if s == "-0" else s


def _site_for(height_um: float) -> str:
    if abs(height_um - SITE_2H[2]) < 1e-6:
        return SITE_2H[0]
    if abs(height_um - SITE_1H[2]) < 1e-6:
        return SITE_1H[0]
    raise PinchError(f"cell height {height_um} um fits no known site (3.78 or 7.56)")


def _norm_pin_info(pin_info) -> dict:
    out = {}
    for name, v in pin_info.items():
        if isinstance(v, dict):
            d, u = v.get("direction", "INOUT"), v.get("use", "SIGNAL")
        else:
            d, u = v
        d, u = d.upper(), u.upper()
        d = {"IN": "INPUT", "OUT": "OUTPUT", "I": "INPUT", "O": "OUTPUT", "B": "INOUT"}.get(d, d)
        out[name] = (d, u)
    return out


def _pin_layers(g: CellGeometry, net: str) -> list[str]:
    return [m for m in METALS if m in g.pins[net]]


def _antenna_lines(g: CellGeometry, net: str) -> list[str]:
    gate, diff = g.antenna[net]
    layers = _pin_layers(g, net)
    L = [f"    ANTENNADIFFAREA {fmt_area(diff, g.dbu)} LAYER {m} ;" for m in layers if diff]
    if gate:
        L.append("    ANTENNAMODEL OXIDE1 ;")
        L += [f"      ANTENNAGATEAREA {fmt_area(gate, g.dbu)} LAYER {m} ;" for m in layers]
    return L


def lef_header() -> str:
    return 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'


def macro_text(gds_path, cell: str, site: str | None = None, pin_info=None) -> str:
    g = read_cell_geometry(gds_path, cell)
    if pin_info is None:
        cdl = Path(gds_path).with_name(f"{cell}.cdl")
        if not cdl.is_file():
            raise PinchError(f"{cell}: no pin roles: give pin_info or put {cdl.name} (with its "
                             f"cell spec) beside {gds_path}")
        pin_info = pin_info_from_cdl(cdl, cell)
    info = _norm_pin_info(pin_info)
    if g.unlabelled:
        raise PinchError(f"{gds_path}: pin shapes without a label on {sorted(g.unlabelled)}")
    missing = sorted(set(g.pins) - set(info))
    if missing:
        raise PinchError(f"{cell}: pins {missing} have no direction/use in pin_info")
    b = g.boundary
    dx, dy = -b.left, -b.bottom
    f = lambda v: _fmt_dbu(v, g.dbu)  # noqa: E731
    w, h = b.width(), b.height()
    site = site or _site_for(h * g.dbu)
    L = [f"MACRO {cell}",
         "  CLASS CORE ;",
         "  ORIGIN 0 0 ;",
         f"  FOREIGN {cell} {f(dx)} {f(dy)} ;",
         f"  SIZE {f(w)} BY {f(h)} ;",
         "  SYMMETRY X Y ;",
         f"  SITE {site} ;"]
    for net in sorted(g.pins):
        d, u = info[net]
        rects = {m: [r.moved(dx, dy) for r in _rects(reg)] for m, reg in g.pins[net].items()}
        L += [f"  PIN {net}", f"    DIRECTION {d} ;", f"    USE {u} ;"]
        if u == "SIGNAL":
            L += _antenna_lines(g, net)
        if u in ("POWER", "GROUND") and any(
                r.left <= 0 and r.right >= w for rs in rects.values() for r in rs):
            L.append("    SHAPE ABUTMENT ;")
        L.append("    PORT")
        for metal in METALS:
            if metal not in rects:
                continue
            L.append(f"      LAYER {metal} ;")
            for r in rects[metal]:
                L.append(f"        RECT {f(r.left)} {f(r.bottom)} {f(r.right)} {f(r.top)} ;")
        L += ["    END", f"  END {net}"]
    if g.obs:
        L.append("  OBS")
        for metal in (*METALS, *CUTS):
            if metal not in g.obs:
                continue
            L.append(f"    LAYER {metal} ;")
            for r in _rects(g.obs[metal]):
                r = r.moved(dx, dy)
                L.append(f"      RECT {f(r.left)} {f(r.bottom)} {f(r.right)} {f(r.top)} ;")
        L.append("  END")
    L.append(f"END {cell}")
    return "\n".join(L) + "\n"


def write_lef(gds_path, cell: str, out_path, site: str | None = None, pin_info=None) -> Path:
    """Write a LEF 5.8 file holding one MACRO for `cell` derived from `gds_path`.

    site: SITE name; None picks CoreSite (3.78 um) or pinchSite2H (7.56 um) from the height.
    pin_info: {pin: (DIRECTION, USE)} or {pin: {"direction":..,"use":..}}; None = the cell spec
    of <cell>.cdl beside the GDS (build/<cell>/ holds both).
    """
    text = lef_header() + macro_text(gds_path, cell, site, pin_info) + "\nEND LIBRARY\n"
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def site_text() -> str:
    n, w, h = SITE_2H
    return (f"SITE {n}\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE {_fmt_um(w)} BY {_fmt_um(h)} ;\n"
            f"END {n}\n")


def write_site_lef(out_path) -> Path:
    """Tech-LEF snippet defining SITE pinchSite2H (0.48 BY 7.56, CLASS CORE, SYMMETRY Y)."""
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(lef_header() + site_text() + "\nEND LIBRARY\n")
    return out


# ----------------------------------------------------------------------------- reading / checking

@dataclass
class LefMacro:
    name: str
    size: tuple | None
    site: str | None
    pins: dict            # name -> {"direction", "use", "shape", "rects": [(layer, x1, y1, x2, y2)]}
                          # + "antenna_gate": [(model, layer, um2)], "antenna_diff": [(layer, um2)]
    obs: list             # [(layer, x1, y1, x2, y2)]


def parse_lef(path_or_text) -> dict:
    """Minimal LEF reader for macros: name -> LefMacro (pins, rects, obs, size, site, and the
    pins' ANTENNAGATEAREA (with the ANTENNAMODEL it falls under, OXIDE1 by default) and
    ANTENNADIFFAREA statements; a statement without LAYER has layer None)."""
    text = str(path_or_text)
    if "\n" not in text and Path(text).exists():
        text = Path(text).read_text()
    text = re.sub(r"#.*", "", text)
    toks = text.replace(";", " ; ").split()
    macros: dict = {}
    i = 0
    n = len(toks)
    mac = None
    pin = None
    in_obs = False
    in_site_def = False
    layer = None
    model = "OXIDE1"
    while i < n:
        t = toks[i]
        if mac is None:
            if t == "PROPERTYDEFINITIONS":     # its "MACRO name TYPE ;" lines are no macros
                while i < n and not (toks[i] == "END" and i + 1 < n
                                     and toks[i + 1] == "PROPERTYDEFINITIONS"):
                    i += 1
                i += 2
                continue
            if t == "MACRO":
                mac = LefMacro(toks[i + 1], None, None, {}, [])
                i += 2
                continue
            if t == "SITE":   # a SITE definition group outside macros: skip to its END
                in_site_def = True
            elif t == "END" and in_site_def:
                in_site_def = False
                i += 2
                continue
            i += 1
            continue
        if t == "END":
            nxt = toks[i + 1] if i + 1 < n else ""
            if pin is not None and nxt == pin:
                pin = None
                i += 2
                continue
            if nxt == mac.name:
                macros[mac.name] = mac
                mac = None
                i += 2
                continue
            if in_obs and pin is None:
                in_obs = False
            i += 1
            continue
        if t == "SIZE" and pin is None:
            mac.size = (float(toks[i + 1]), float(toks[i + 3]))
            i += 5
            continue
        if t == "SITE" and pin is None:
            mac.site = toks[i + 1]
            i += 3
            continue
        if t == "PIN":
            pin = toks[i + 1]
            mac.pins[pin] = {"direction": None, "use": None, "shape": None, "rects": [],
                             "antenna_gate": [], "antenna_diff": []}
            model = "OXIDE1"
            i += 2
            continue
        if t == "OBS":
            in_obs = True
            i += 1
            continue
        if pin is not None and t.startswith("ANTENNA"):
            # to its ';' so the statement's LAYER is not taken for a PORT layer
            j = toks.index(";", i) if ";" in toks[i:] else n
            args = toks[i + 1:j]
            lay = args[args.index("LAYER") + 1] if "LAYER" in args[:-1] else None
            if t == "ANTENNAMODEL" and args:
                model = args[0]
            elif t == "ANTENNAGATEAREA" and args:
                mac.pins[pin]["antenna_gate"].append((model, lay, float(args[0])))
            elif t == "ANTENNADIFFAREA" and args:
                mac.pins[pin]["antenna_diff"].append((lay, float(args[0])))
            i = j + 1
            continue
        if pin is not None and t in ("DIRECTION", "USE", "SHAPE"):
            mac.pins[pin][t.lower()] = toks[i + 1]
            i += 3
            continue
        if t == "LAYER":
            layer = toks[i + 1]
            i += 3
            continue
        if t == "RECT":
            r = (layer,) + tuple(float(x) for x in toks[i + 1:i + 5])
            if pin is not None:
                mac.pins[pin]["rects"].append(r)
            elif in_obs:
                mac.obs.append(r)
            i += 6
            continue
        i += 1
    return macros


def check_lef(lef, gds, cell: str | None = None) -> list[str]:
    """Problems found comparing a LEF macro with the GDS it claims to abstract.

    Every LEF pin RECT must lie on a pin shape (x/2) of the same net (label) and layer in the
    GDS; every GDS pin must appear in the LEF; SIZE must equal the prBoundary.  Every SIGNAL
    pin must state the gate and diffusion areas traced in the GDS (within half a unit of the
    4th decimal, views.antenna.TOL_UM2) on each metal of its pin, gate areas under OXIDE1, and
    state none the GDS does not have.
    """
    problems: list[str] = []
    macros = parse_lef(lef)
    if not macros:
        return [f"{lef}: no MACRO"]
    names = [cell] if cell else sorted(macros)
    for name in names:
        mac = macros.get(name)
        if mac is None:
            problems.append(f"{lef}: no MACRO {name}")
            continue
        try:
            g = read_cell_geometry(gds, name)
        except PinchError as e:
            problems.append(str(e))
            continue
        b = g.boundary
        to_dbu = lambda v: int(round(v / g.dbu))  # noqa: E731
        if mac.size is None or (to_dbu(mac.size[0]), to_dbu(mac.size[1])) != (b.width(), b.height()):
            problems.append(f"{name}: LEF SIZE {mac.size} differs from prBoundary "
                            f"{b.width() * g.dbu:g} x {b.height() * g.dbu:g}")
        for net in sorted(set(g.pins) - set(mac.pins)):
            problems.append(f"{name}: GDS pin {net} missing from the LEF")
        for net, p in sorted(mac.pins.items()):
            if net not in g.pins:
                problems.append(f"{name}: LEF pin {net} has no labelled pin shape in the GDS")
                continue
            if not p["rects"]:
                problems.append(f"{name}: LEF pin {net} has no RECT")
            for (layer, x1, y1, x2, y2) in p["rects"]:
                box = kdb.Box(to_dbu(x1), to_dbu(y1), to_dbu(x2), to_dbu(y2)).moved(b.left, b.bottom)
                shape = g.pins[net].get(layer)
                if shape is None:
                    problems.append(f"{name}: LEF pin {net} RECT {x1} {y1} {x2} {y2} on {layer}: "
                                    f"the GDS has no {net} pin shape on {layer}")
                    continue
                outside = kdb.Region(box) - shape
                if not outside.is_empty():
                    problems.append(f"{name}: LEF pin {net} RECT {x1} {y1} {x2} {y2} on {layer} "
                                    f"lies off the GDS pin shape (area off "
                                    f"{outside.area() * g.dbu ** 2:.4f} um^2)")
            if p["use"] == "SIGNAL":
                problems += _check_antenna(name, net, p, g)
    return problems


def _check_antenna(name: str, net: str, p: dict, g: CellGeometry) -> list[str]:
    problems = []
    gate, diff = g.antenna[net]
    layers = _pin_layers(g, net)
    for (model, lay, v) in p["antenna_gate"]:
        if model != "OXIDE1":
            problems.append(f"{name}: LEF pin {net} ANTENNAGATEAREA {v} LAYER {lay} under "
                            f"ANTENNAMODEL {model}; the kit's tech LEF has ratios for OXIDE1 only")
    for kind, area, stated in (("ANTENNAGATEAREA", gate, [e[1:] for e in p["antenna_gate"]]),
                               ("ANTENNADIFFAREA", diff, p["antenna_diff"])):
        drawn = fmt_area(area, g.dbu)
        want = layers if area else []
        got: dict = {}
        for lay, v in stated:
            if lay in got:
                problems.append(f"{name}: LEF pin {net} states {kind} twice on {lay}")
            got[lay] = v
        for lay in want:
            if lay not in got:
                problems.append(f"{name}: LEF pin {net} has no {kind} LAYER {lay}; the GDS "
                                f"connects {drawn} um^2 to it")
            elif not same_figure(got[lay], area, g.dbu):
                problems.append(f"{name}: LEF pin {net} {kind} {got[lay]} LAYER {lay} differs "
                                f"from the {drawn} um^2 the GDS connects to it")
        for lay in sorted(set(got) - set(want), key=str):
            why = (f"the GDS connects no {'gate' if kind == 'ANTENNAGATEAREA' else 'diffusion'}"
                   " to it" if not area else f"the GDS pin has no {lay} shape")
            problems.append(f"{name}: LEF pin {net} {kind} {got[lay]} LAYER {lay}: {why}")
    return problems
