"""Damaged copies of a cell, to prove that each sign-off check can fail.

Every fault reads a cell GDS, finds the shapes to damage BY NET, writes a copy, and returns a
Fault record saying what was changed:

  (a) m1_spacing     grow a Metal1 shape towards a different-net Metal1 shape: gap < M1.b -> DRC
  (b) remove_cont    remove the only Cont of an inner node (e.g. a gate contact)          -> LVS
  (c) cut_net        remove a Metal1/Metal2 wire segment of an inner net (e.g. AN)         -> LVS
  (d) vddh_to_rail   strap VDDH's Metal1 onto the VDD rail, or move the VDDH label onto it -> QA
  (e) shrink_psd     pull the pSD band back from the cell sides: clean alone, fails abutment
  (h) grow_tgo       ThickGateOx 0.01 um nearer a rail edge: clean alone and beside kit cells,
                     fails TGO.e against a copy of the cell across that rail
  (i) edge_via       a Via1 + Metal2 pad on the VSS rail, the cut 0.02 um past the edge: clean
                     alone, fails V1.a against a copy mirrored about that rail
((f, g) damage a routed block, below.)

Nets are found with NetTracer: a klayout.db LayoutToNetlist of the SG13G2 stack (Activ, GatPoly,
Cont, Metal1..TopMetal2) with labels, plus MOS extraction (lv/hv by ThickGateOx 44/0, n/p by NWell)
so that an unlabelled inner net (AN, net1, ...) is found by comparing against the cell's CDL with
KLayout's NetlistComparer.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from .. import layers
from ..layers import FULL_CUT_ABOVE, FULL_METALS
from ._kit import SignoffError, deck_rule, klayout_db, open_cell

# read as layers.ld(...): here ``ld`` is the usual local name of a (layer, datatype) pair
METALS = [(m, layers.ld(m), layers.ld(f"{m}.pin"), layers.ld(f"{m}.text"))  # name, drawing, pin, text
          for m in FULL_METALS]
VIAS = [(FULL_CUT_ABOVE[m], layers.ld(FULL_CUT_ABOVE[m])) for m in FULL_METALS[:-1]]
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO, PRB = (
    layers.ld(n) for n in ("Activ", "GatPoly", "Cont", "pSD", "NWell", "ThickGateOx", "prBoundary"))


@dataclass
class Fault:
    kind: str
    src: Path
    out: Path
    topcell: str
    net: str | None
    description: str
    boxes_um: list[list[float]] = field(default_factory=list)


def _load(gds, topcell):
    ly, cell = open_cell(gds, topcell)
    return klayout_db(), ly, cell


def _um(db, box, dbu):
    return [round(box.left * dbu, 4), round(box.bottom * dbu, 4), round(box.right * dbu, 4), round(box.top * dbu, 4)]


def _norm(s: str) -> str:
    return s.strip().rstrip("!:").upper()


class NetTracer:
    """Connectivity of one cell: nets by label, or by CDL cross-reference for unlabelled nets."""

    def __init__(self, layout, cell, cdl=None):
        db = klayout_db()
        self.db, self.layout, self.cell, self.cdl = db, layout, cell, cdl
        for ld in [ACTIV, GATPOLY, CONT, PSD, NWELL, TGO] + [v for _, v in VIAS] + [x for m in METALS for x in m[1:]]:
            if layout.find_layer(*ld) is None:
                layout.layer(*ld)
        L = lambda ld: layout.find_layer(*ld)  # noqa: E731
        lvs = db.LayoutVsSchematic(db.RecursiveShapeIterator(layout, cell, []))
        lvs.threads = 1
        self.l2n = lvs
        mk = lambda ld, n: lvs.make_layer(L(ld), n)  # noqa: E731
        activ, poly, cont = mk(ACTIV, "activ"), mk(GATPOLY, "poly"), mk(CONT, "cont")
        psd, nwell, tgo = mk(PSD, "psd"), mk(NWELL, "nwell"), mk(TGO, "tgo")
        gate = activ & poly
        sd = activ - poly
        ndiff = sd - nwell - psd
        pdiff = (sd & nwell) & psd
        ptap = (sd & psd) - nwell
        ntap = (sd & nwell) - psd
        # substrate: an empty deep layer joined to the global net SUBSTRATE (as the kit deck does);
        # the MOS4 extractor draws each nMOS bulk terminal on it
        sub_region = lvs.make_layer(layout.layer(), "psub")
        for reg, name in ((gate, "gate"), (sd, "sd"), (ndiff, "ndiff"), (pdiff, "pdiff"), (ptap, "ptap"),
                          (ntap, "ntap")):
            lvs.register(reg, name)
        conductors, texts = [], []
        for name, drw, pin, txt in METALS:
            m = mk(drw, name) + mk(pin, name + "_pin")
            lvs.register(m, name + "_all")
            conductors.append(m)
            texts.append([lvs.make_text_layer(L(x), f"{name}_t{i}") for i, x in enumerate((txt, pin, drw))])
        vias = [mk(ld, n) for n, ld in VIAS]
        self.conductors = dict(zip([m[0] for m in METALS], conductors))
        self.vias = dict(zip([v[0] for v in VIAS], vias))
        self.poly, self.cont, self.ndiff, self.pdiff = poly, cont, ndiff, pdiff

        # devices: lv/hv by ThickGateOx, n/p by NWell
        classes = {
            "SG13_LV_NMOS": (gate - nwell - tgo, ndiff, sub_region),
            "SG13_HV_NMOS": ((gate - nwell) & tgo, ndiff, sub_region),
            "SG13_LV_PMOS": ((gate & nwell) - tgo, pdiff, nwell),
            "SG13_HV_PMOS": ((gate & nwell) & tgo, pdiff, nwell),
        }
        for dname, (g, diff, well) in classes.items():
            ex = db.DeviceExtractorMOS4Transistor(dname)
            lvs.extract_devices(ex, {"SD": diff, "G": g, "tG": poly, "W": well})

        for layer in [poly, cont, ndiff, pdiff, ptap, ntap, nwell, sub_region] + conductors + vias:
            lvs.connect(layer)
        for d in (ndiff, pdiff, ptap, ntap, poly):
            lvs.connect(cont, d)
        lvs.connect_global(ptap, "SUBSTRATE")
        lvs.connect_global(sub_region, "SUBSTRATE")
        lvs.connect(ntap, nwell)
        lvs.connect(cont, conductors[0])
        for i, v in enumerate(vias):
            lvs.connect(conductors[i], v)
            lvs.connect(v, conductors[i + 1])
        for m, tls in zip(conductors, texts):
            for t in tls:
                lvs.connect(m, t)
        lvs.extract_netlist()
        self.texts = texts
        self._xref = None

    # ---------------------------------------------------------------- nets
    def labels(self):
        """[(text, metal name, point)] of all labels in the cell."""
        out = []
        for (name, drw, pin, txt) in METALS:
            for ld in (txt, pin, drw):
                idx = self.layout.find_layer(*ld)
                it = self.cell.begin_shapes_rec(idx)
                while not it.at_end():
                    sh = it.shape()
                    if sh.is_text():
                        t = sh.text.transformed(it.trans())
                        out.append((t.string, name, t.trans.disp))
                    it.next()
        return out

    def net_by_label(self, name):
        want = _norm(name)
        for s, metal, pt in self.labels():
            if _norm(s) == want:
                n = self.l2n.probe_net(self.conductors[metal], pt)
                if n is not None:
                    return n
        return None

    def net(self, name):
        """The layout net for schematic/label net ``name`` (label first, then CDL cross-reference)."""
        n = self.net_by_label(name)
        if n is not None:
            return n
        if self.cdl is None:
            raise SignoffError(f"net {name} has no label in {self.cell.name}; give the CDL to find it")
        xref = self._compare()
        want = _norm(name)
        for cp in xref.each_circuit_pair():
            for np_ in xref.each_net_pair(cp):
                a, b = np_.first(), np_.second()
                if b is not None and _norm(b.name or "") == want and a is not None:
                    return a
        raise SignoffError(f"net {name} of {self.cdl} has no layout counterpart in {self.cell.name}")

    def _compare(self):
        if self._xref is not None:
            return self._xref
        db = self.db
        ref = db.Netlist()
        ref.read(str(self.cdl), db.NetlistSpiceReader())
        lay = self.l2n.netlist()
        for nl in (lay, ref):
            nl.combine_devices()
            nl.simplify()
        for dc in ref.each_device_class():
            ep = db.EqualDeviceParameters(db.DeviceClassMOS4Transistor.PARAM_L, 0.0, 10.0)
            ep += db.EqualDeviceParameters(db.DeviceClassMOS4Transistor.PARAM_W, 0.0, 10.0)
            dc.equal_parameters = ep
        self.l2n.reference = ref
        cmp = db.NetlistComparer()
        lc = lay.circuit_by_name(self.cell.name)
        rc = ref.circuit_by_name(self.cell.name.upper()) or ref.circuit_by_name(self.cell.name)
        if lc is not None and rc is not None:
            cmp.same_circuits(lc, rc)
        self.l2n.compare(cmp)
        self._xref = self.l2n.xref()
        return self._xref

    def shapes(self, net, layer):
        """Merged Region of ``net`` on a tracer layer (e.g. self.conductors['Metal1'])."""
        r = self.l2n.shapes_of_net(net, layer, True)
        return r.merged()

    def nets_on(self, layer):
        """[(net, merged region)] for every net with shapes on ``layer``."""
        out = []
        circ = self.l2n.netlist().circuit_by_name(self.cell.name)
        if circ is None:
            return out
        for n in circ.each_net():
            r = self.shapes(n, layer)
            if not r.is_empty():
                out.append((n, r))
        return out



# ==================================================================== helpers
def _open_flat(gds, topcell, cdl=None):
    """Load, flatten the top cell (so every shape can be edited in place), build a tracer."""
    db, ly, cell = _load(gds, topcell)
    cell.flatten(-1, True)
    return db, ly, cell, NetTracer(ly, cell, cdl)


def _write(ly, cell, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    opt = klayout_db().SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    ly.write(str(out), opt)
    return out


def _set_layer(db, ly, cell, ld, region):
    """Replace the polygons of layer ``ld`` in ``cell`` by ``region`` (texts are kept)."""
    shapes = cell.shapes(ly.layer(*ld))
    texts = [s.text for s in shapes.each() if s.is_text()]
    shapes.clear()
    shapes.insert(region)
    for t in texts:
        shapes.insert(t)


def _polys(db, ly, cell, ld):
    idx = ly.find_layer(*ld)
    return db.Region(cell.begin_shapes_rec(idx)) if idx is not None else db.Region()


def _frame(db, ly, cell):
    idx = ly.find_layer(*PRB)
    fr = cell.bbox_per_layer(idx) if idx is not None else db.Box()
    return cell.bbox() if fr.empty() else fr


def _rails(db, ly, cell, row_h_um=3.78):
    """[(y, name)] of the rail centres (y = bottom + k * row height); VSS at even k."""
    fr = _frame(db, ly, cell)
    h = int(round(row_h_um / ly.dbu))
    n = int(round(fr.height() / h))
    return [(fr.bottom + k * h, "VSS" if k % 2 == 0 else "VDD") for k in range(n + 1)]


# ==================================================================== (a) DRC: Metal1 spacing
def m1_spacing(gds, out, topcell=None, cdl=None, gap_um=0.12, search_um=0.6) -> Fault:
    """Grow one Metal1 shape towards a different-net Metal1 shape so their gap is ``gap_um``."""
    db, ly, cell, tr = _open_flat(gds, topcell, cdl)
    dbu = ly.dbu
    m1b_um = deck_rule("M1_b")
    gap, search, m1b = int(round(gap_um / dbu)), int(round(search_um / dbu)), int(round(m1b_um / dbu))
    minw = int(round(deck_rule("M1_a") / dbu))
    if gap >= m1b:
        raise SignoffError(f"gap {gap_um} um is not below M1.b {m1b_um} um")
    m1 = tr.conductors["Metal1"]
    nets = tr.nets_on(m1)
    best = None
    for i, (na, ra) in enumerate(nets):
        for nb, rb in nets[i + 1:]:
            pairs = ra.separation_check(rb, search, False, db.Metrics.Projection)
            for ep in pairs.each():
                e1, e2 = ep.first, ep.second
                d = ep.distance()
                if d < m1b:
                    continue
                if e1.dx() == 0 and e2.dx() == 0:  # vertical edges, gap along x
                    lo = max(min(e1.y1, e1.y2), min(e2.y1, e2.y2))
                    hi = min(max(e1.y1, e1.y2), max(e2.y1, e2.y2))
                    if hi - lo < minw:
                        continue
                    xa, xb = e1.x1, e2.x1
                    x2 = xb - gap if xb > xa else xb + gap
                    box = db.Box(min(xa, x2), lo, max(xa, x2), hi)
                elif e1.dy() == 0 and e2.dy() == 0:
                    lo = max(min(e1.x1, e1.x2), min(e2.x1, e2.x2))
                    hi = min(max(e1.x1, e1.x2), max(e2.x1, e2.x2))
                    if hi - lo < minw:
                        continue
                    ya, yb = e1.y1, e2.y1
                    y2 = yb - gap if yb > ya else yb + gap
                    box = db.Box(lo, min(ya, y2), hi, max(ya, y2))
                else:
                    continue
                # the grown part must not touch any third net
                others = db.Region()
                for nc, rc in nets:
                    if nc.cluster_id not in (na.cluster_id, nb.cluster_id):
                        others += rc
                if not (others & db.Region(box).sized(gap)).is_empty():
                    continue
                if best is None or d < best[0]:
                    best = (d, box, na.expanded_name(), nb.expanded_name())
    if best is None:
        raise SignoffError(f"no pair of different-net Metal1 shapes within {search_um} um in {cell.name}")
    d, box, a, b = best
    cell.shapes(ly.layer(*layers.ld("Metal1"))).insert(box)
    o = _write(ly, cell, out)
    return Fault("m1_spacing", Path(gds), o, cell.name, a,
                 f"Metal1 of net {a} grown by {(d - gap) * dbu:.3f} um "
                 f"towards net {b}: gap {d * dbu:.3f} -> {gap_um} um (M1.b {m1b_um})",
                 [_um(db, box, dbu)])


# ==================================================================== inner net to damage
def inner_net(cdl, cell: str | None = None) -> str:
    """The net the (b) and (c) faults damage, picked by the netlist's structure: the output of
    the input stage, i.e. the first net (in device order) that is no port and is the drain of
    a device whose gate is an input pin of the cell spec (lsup_xc: AN)."""
    from ..netlist import parse_cdl, require_spec  # noqa: PLC0415

    nl = parse_cdl(cdl, cell)
    spec = require_spec(nl, "faults.inner_net")
    for d in nl.devices:
        if d.g in spec.inputs and d.d not in nl.ports:
            return d.d
    raise SignoffError(f"{cdl}: no inner net is driven by a device gated by an input")


# ==================================================================== (b) LVS: lone Cont removed
def remove_cont(gds, out, net, topcell=None, cdl=None) -> Fault:
    """Remove the only Cont joining ``net``'s metal to a gate (else to a diffusion) piece."""
    db, ly, cell, tr = _open_flat(gds, topcell, cdl)
    dbu = ly.dbu
    n = tr.net(net)
    conts = tr.shapes(n, tr.cont)
    if conts.is_empty():
        raise SignoffError(f"net {net} has no Cont in {cell.name}")
    groups = []  # (priority, conts region, what)
    for layer, what, prio in ((tr.poly, "GatPoly", 0), (tr.ndiff, "n-diffusion", 1), (tr.pdiff, "p-diffusion", 1)):
        for piece in tr.shapes(n, layer).each():
            on = conts.interacting(db.Region(piece))
            if not on.is_empty():
                groups.append((prio, on.count(), on, f"{what} at {_um(db, piece.bbox(), dbu)}"))
    single = [g for g in groups if g[1] == 1]
    pick = min(single or groups, key=lambda g: (g[0], g[1]))
    _, count, region, what = pick
    kept = _polys(db, ly, cell, CONT) - region
    _set_layer(db, ly, cell, CONT, kept)
    o = _write(ly, cell, out)
    lone = "the only Cont" if count == 1 else f"all {count} Conts"
    return Fault("remove_cont", Path(gds), o, cell.name, net, f"removed {lone} of net {net} on {what}",
                 [_um(db, p.bbox(), dbu) for p in region.each()])


def ungate_net(gds, out, net, topcell=None, cdl=None) -> Fault:
    """Remove every Cont joining ``net``'s metal to GatPoly: the net reaches no gate any more
    (a function fault: the stage it drives floats, where one finger's lone contact removed
    leaves the others driving)."""
    db, ly, cell, tr = _open_flat(gds, topcell, cdl)
    dbu = ly.dbu
    n = tr.net(net)
    conts = tr.shapes(n, tr.cont)
    on_poly = db.Region()
    for piece in tr.shapes(n, tr.poly).each():
        on_poly += conts.interacting(db.Region(piece))
    if on_poly.is_empty():
        raise SignoffError(f"net {net} reaches no gate through a Cont in {cell.name}")
    _set_layer(db, ly, cell, CONT, _polys(db, ly, cell, CONT) - on_poly)
    o = _write(ly, cell, out)
    return Fault("ungate_net", Path(gds), o, cell.name, net,
                 f"removed all {on_poly.count()} Conts joining net {net} to GatPoly",
                 [_um(db, p.bbox(), dbu) for p in on_poly.each()])


# ==================================================================== (c) LVS: net cut
def _slices(db, poly):
    """Horizontal and vertical trapezoid slices of a (Manhattan) polygon."""
    out = [db.Region(p) for p in poly.decompose_trapezoids(db.Polygon.TD_simple)]
    r90 = db.Trans(db.Trans.R90)
    out += [db.Region(p.transformed(r90.inverted()))
            for p in poly.transformed(r90).decompose_trapezoids(db.Polygon.TD_simple)]
    return out


def cut_net(gds, out, net, topcell=None, cdl=None) -> Fault:
    """Remove a Metal2 (preferred) or Metal1 wire segment of ``net`` so that the net falls apart."""
    db, ly, cell, tr = _open_flat(gds, topcell, cdl)
    dbu = ly.dbu
    n = tr.net(net)
    plan = [("Metal2", [tr.vias["Via1"], tr.vias["Via2"]]), ("Metal1", [tr.cont, tr.vias["Via1"]])]
    for metal, anchor_layers in plan:
        drw, pin = layers.ld(metal), layers.ld(f"{metal}.pin")
        metal_r = tr.shapes(n, tr.conductors[metal])
        anchors = db.Region()
        for al in anchor_layers:
            anchors += tr.shapes(n, al)
        best = None
        for poly in metal_r.each():
            pr = db.Region(poly)
            anc = anchors & pr
            for s in _slices(db, poly):
                if not (s & anc).is_empty():
                    continue  # keep every contact/via: cut only wire
                rest = (pr - s).merged()
                touched = [p for p in rest.each() if not anc.interacting(db.Region(p)).is_empty()]
                if len(touched) < 2:
                    continue
                area = s.area()
                if best is None or area < best[0]:
                    best = (area, s)
        if best is None:
            continue
        s = best[1]
        _set_layer(db, ly, cell, drw, _polys(db, ly, cell, drw) - s)
        _set_layer(db, ly, cell, pin, _polys(db, ly, cell, pin) - s)
        o = _write(ly, cell, out)
        return Fault("cut_net", Path(gds), o, cell.name, net,
                     f"removed a {metal} segment of net {net} at {_um(db, s.bbox(), dbu)} um", [_um(db, s.bbox(), dbu)])
    raise SignoffError(f"no Metal1/Metal2 segment of net {net} whose removal splits it in {cell.name}")


# ==================================================================== (d) QA: VDDH onto the rail
def vddh_to_rail(gds, out, topcell=None, mode="strap", net="VDDH", rail="VDD", row_h_um=3.78) -> Fault:
    """mode "strap": a Metal1 strap from VDDH's Metal1 to the nearest ``rail`` rail;
    mode "label": the VDDH label moved onto the ``rail`` Metal1 rail (as 8/25 text)."""
    db, ly, cell, tr = _open_flat(gds, topcell)
    dbu = ly.dbu
    rails = [y for y, name in _rails(db, ly, cell, row_h_um) if name == rail] or [y for y, _ in _rails(db, ly, cell, row_h_um)]
    fr = _frame(db, ly, cell)
    if mode == "label":
        moved = 0
        y = rails[0]
        x = (fr.left + fr.right) // 2
        for _, drw, pin, txt in METALS:
            for ld in (txt, pin, drw):
                idx = ly.find_layer(*ld)
                if idx is None:
                    continue
                for sh in list(cell.shapes(idx).each()):
                    if sh.is_text() and _norm(sh.text.string) == _norm(net):
                        t = sh.text
                        sh.delete()
                        cell.shapes(ly.layer(*layers.ld("Metal1.text"))).insert(
                            db.Text(t.string, db.Trans(x, y)))
                        moved += 1
        if not moved:
            raise SignoffError(f"no {net} label in {cell.name}")
        o = _write(ly, cell, out)
        return Fault("vddh_to_rail", Path(gds), o, cell.name, net,
                     f"{moved} {net} label(s) moved onto the Metal1 {rail} rail at y={y * dbu:.3f}",
                     [_um(db, db.Box(x - 50, y - 50, x + 50, y + 50), dbu)])
    n = tr.net_by_label(net)
    if n is None:
        raise SignoffError(f"no {net} label on a conductor in {cell.name}")
    m1 = tr.shapes(n, tr.conductors["Metal1"])
    if m1.is_empty():
        raise SignoffError(f"net {net} has no Metal1 in {cell.name}")
    w = int(round(0.20 / dbu))
    best = None
    for poly in m1.each():
        for piece in poly.decompose_trapezoids(db.Polygon.TD_simple):
            b = piece.bbox()
            if b.width() < w:
                continue
            for y in rails:
                d = min(abs(b.bottom - y), abs(b.top - y))
                if best is None or d < best[0]:
                    best = (d, b, y)
    if best is None:
        raise SignoffError(f"no Metal1 piece of {net} wide enough for a strap in {cell.name}")
    _, b, y = best
    xc = (b.left + b.right) // 2
    strap = db.Box(xc - w // 2, min(b.center().y, y), xc + w // 2, max(b.center().y, y))
    cell.shapes(ly.layer(*layers.ld("Metal1"))).insert(strap)
    o = _write(ly, cell, out)
    return Fault("vddh_to_rail", Path(gds), o, cell.name, net,
                 f"Metal1 strap {_um(db, strap, dbu)} from {net} to the {rail} rail at y={y * dbu:.3f}",
                 [_um(db, strap, dbu)])


# ==================================================================== (e) abutment: pSD band pulled in
def shrink_psd(gds, out, topcell=None, pull_um=0.1) -> Fault:
    """Pull the pSD bands (not the tap strips on the rails) back to ``pull_um`` inside the sides.

    The cell alone stays DRC-clean; against a kit neighbour (whose pSD reaches 0.07 um past its
    side) it leaves a pSD gap below the minimum space."""
    db, ly, cell = _load(gds, topcell)
    cell.flatten(-1, True)
    dbu = ly.dbu
    fr = _frame(db, ly, cell)
    p = int(round(pull_um / dbu))
    keep = db.Region(db.Box(fr.left + p, fr.bottom - 10000, fr.right - p, fr.top + 10000))
    psd = _polys(db, ly, cell, PSD).merged()
    rails = db.Region()
    for y, _ in _rails(db, ly, cell):
        rails.insert(db.Box(fr.left - 10000, y - 1, fr.right + 10000, y + 1))
    strips = psd.interacting(rails)
    bands = psd - strips
    _set_layer(db, ly, cell, PSD, strips + (bands & keep))
    o = _write(ly, cell, out)
    return Fault("shrink_psd", Path(gds), o, cell.name, None, f"pSD band(s) cut back to {pull_um} um inside both cell sides")


# ==================================================================== (f, g) a routed block
# The routed block is hierarchical (kit cells, our cells and via cells under one top); these two
# faults edit only the top level, where the router's wires and vias are, and need no tracer.
# (metal drawing layer, its pin datatype, its text datatype, the via cut above it)
_STACK = [(layers.ld(m), layers.ld(f"{m}.pin")[1], layers.ld(f"{m}.text")[1],
           layers.ld(layers.CUT_ABOVE[m])[0]) for m in layers.METALS[:4]]


def _pin_region(db, ly, master, pin):
    """{metal drawing layer: Region} of ``pin`` in ``master``: the pin polygons under the pin's
    label, and the pin polygons of the neighbouring metals lying on them."""
    regs = {}
    for (l, d), pdt, tdt, _ in _STACK:
        lab = ly.find_layer(l, tdt)
        points = [s.text.trans.disp for s in master.shapes(lab).each()
                  if s.is_text() and s.text.string == pin] if lab is not None else []
        regs[(l, d)] = db.Region([p for p in _polys(db, ly, master, (l, pdt)).each()
                                  if any(p.inside(pt) for pt in points)])
    if all(r.is_empty() for r in regs.values()):
        raise SignoffError(f"{master.name} has no pin shape under a label {pin}")
    # grow through the master's own via cuts, up and down until nothing more joins: a pin may
    # run Metal1, Metal2, Metal1 ... several times (pins of other nets may overlap on a
    # neighbouring metal without touching); bounded by the pin polygons there are
    pins = [_polys(db, ly, master, (l, pdt)) for (l, d), pdt, _, _ in _STACK]
    cuts = [_polys(db, ly, master, (cut, 0)) for _, _, _, cut in _STACK]
    keys = [ld for ld, _, _, _ in _STACK]
    for _ in range(sum(p.count() for p in pins) + 1):
        before = sum(regs[k].count() for k in keys)
        for k in range(len(_STACK) - 1):
            lo, hi = keys[k], keys[k + 1]
            regs[hi] = (regs[hi] + pins[k + 1].interacting(cuts[k].interacting(regs[lo]))).merged()
            regs[lo] = (regs[lo] + pins[k].interacting(cuts[k].interacting(regs[hi]))).merged()
        if sum(regs[k].count() for k in keys) == before:
            break
    return {ld: r.merged() for ld, r in regs.items()}


def detach_pin(gds, out, cell_name, pin, topcell=None, which=0) -> Fault:
    """Remove the top-level wires and vias that land on ``pin`` of one instance of
    ``cell_name`` (Metal1 to Metal4): its net is open there, so LVS of the block must fail."""
    db, ly, top = _load(gds, topcell)
    master = ly.cell(cell_name)
    if master is None:
        raise SignoffError(f"no cell {cell_name} in {gds}")
    insts = sorted((i for i in top.each_inst() if i.cell_index == master.cell_index()),
                   key=lambda i: (i.bbox().bottom, i.bbox().left))
    if len(insts) <= which:
        raise SignoffError(f"{gds}: fewer than {which + 1} instances of {cell_name}")
    inst = insts[which]
    pin_at = {ld: r.transformed(inst.trans) for ld, r in _pin_region(db, ly, master, pin).items()}
    # a via lands on the pin through its lower or its upper metal
    via_on = {}
    for k, (ld, _, _, cut) in enumerate(_STACK):
        upper = pin_at[_STACK[k + 1][0]] if k + 1 < len(_STACK) else db.Region()
        via_on[cut] = pin_at[ld] + upper
    removed = []
    for ld, region in pin_at.items():
        idx = ly.find_layer(*ld)
        if idx is None or region.is_empty():
            continue
        shapes = top.shapes(idx)
        for s in [s for s in shapes.each() if not s.is_text()]:
            if not db.Region(s.polygon).interacting(region).is_empty():
                removed.append(f"{ld[0]}/{ld[1]} {s.bbox()}")
                shapes.erase(s)
    for i in [i for i in top.each_inst() if i.cell.name.startswith("VIA_")]:
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            if info.datatype != 0 or info.layer not in via_on:
                continue
            cuts = db.Region(i.cell.begin_shapes_rec(li)).transformed(i.trans)
            if not cuts.is_empty() and not cuts.interacting(via_on[info.layer]).is_empty():
                removed.append(f"{i.cell.name} at {i.trans.disp}")
                top.erase(i)
                break
    if not removed:
        raise SignoffError(f"no top-level wire lands on {cell_name} #{which} pin {pin}")
    o = _write(ly, top, out)
    return Fault("detach_pin", Path(gds), o, top.name, pin,
                 f"pin {pin} of {cell_name} at {inst.trans.disp} detached: removed "
                 f"{len(removed)} top-level shapes/vias ({'; '.join(removed[:4])})")


def crowd_wire(gds, out, topcell=None, layer=("Metal2", layers.ld("Metal2"), "Mn_b"), gap_um=0.10,
               length_um=1.0) -> Fault:
    """Beside the longest top-level wire on ``layer``, add a stub of another (new) net at
    ``gap_um``, below the deck's spacing rule, where nothing else lies within the rule."""
    db, ly, top = _load(gds, topcell)
    name, ld, rule = layer
    space = deck_rule(rule)
    if gap_um >= space:
        raise SignoffError(f"gap {gap_um} um is not below {rule} {space} um")
    dbu = ly.dbu
    gap, length, s = (int(round(v / dbu)) for v in (gap_um, length_um, space))
    idx = ly.find_layer(*ld)
    if idx is None:
        raise SignoffError(f"{gds}: no {name}")
    everything = db.Region(top.begin_shapes_rec(idx)).merged()
    wires = sorted((sh.bbox() for sh in top.shapes(idx).each() if not sh.is_text()),
                   key=lambda b: (-max(b.width(), b.height()), b.left, b.bottom))
    for b in wires:
        horiz = b.width() >= b.height()
        w = b.height() if horiz else b.width()
        c = b.center()
        for side in (1, -1):
            if horiz:
                y = b.top + gap if side > 0 else b.bottom - gap - w
                stub = db.Box(c.x - length // 2, y, c.x + length // 2, y + w)
            else:
                x = b.right + gap if side > 0 else b.left - gap - w
                stub = db.Box(x, c.y - length // 2, x + w, c.y + length // 2)
            near = everything & db.Region(stub).sized(s)
            if (near - db.Region(b).sized(gap)).is_empty():   # only the chosen wire is near
                top.shapes(idx).insert(stub)
                o = _write(ly, top, out)
                return Fault("crowd_wire", Path(gds), o, top.name, None,
                             f"{name} stub {stub} added {gap_um} um from the wire {b} "
                             f"({rule} {space} um)", [_um(db, stub, dbu)])
    raise SignoffError(f"no free spot beside a top-level {name} wire in {gds}")


# ==================================================================== (h, i) self-abutment
# Both leave the cell DRC-clean alone and beside kit cells (which carry no ThickGateOx, Via1 or
# Metal2 near their rails); only a copy of the cell stacked or mirrored across the rail meets them.
def _edge_y(fr, edge):
    if edge not in ("top", "bottom"):
        raise SignoffError(f"edge must be top or bottom, not {edge}")
    return (fr.top, -1) if edge == "top" else (fr.bottom, 1)


def grow_tgo(gds, out, topcell=None, grow_um=0.01, edge="top") -> Fault:
    """Grow the ThickGateOx nearest the ``edge`` rail by ``grow_um`` towards it.

    Kept small: the ThickGateOx clears the rail's tap Activ by TGO.b with little to spare, so a
    larger step would fail the cell alone; past half of TGO.e from the edge is enough to fail
    TGO.e against a copy mirrored about, or stacked across, that rail."""
    db, ly, cell = _load(gds, topcell)
    cell.flatten(-1, True)
    dbu = ly.dbu
    fr = _frame(db, ly, cell)
    y_edge, inward = _edge_y(fr, edge)
    tgo = _polys(db, ly, cell, TGO).merged()
    if tgo.is_empty():
        raise SignoffError(f"{cell.name} has no ThickGateOx (44/0)")
    g = int(round(grow_um / dbu))

    def reach(b):  # how far the polygon stays from the edge
        return (y_edge - b.top) if inward < 0 else (b.bottom - y_edge)
    d = min(reach(p.bbox()) for p in tgo.each())
    strips = []
    for p in tgo.each():
        b = p.bbox()
        if reach(b) == d:
            strips.append(db.Box(b.left, b.top, b.right, b.top + g) if inward < 0
                          else db.Box(b.left, b.bottom - g, b.right, b.bottom))
    _set_layer(db, ly, cell, TGO, (tgo + db.Region(strips)).merged())
    o = _write(ly, cell, out)
    return Fault("grow_tgo", Path(gds), o, cell.name, None,
                 f"ThickGateOx grown {grow_um} um towards the {edge} edge: {d * dbu:.3f} -> "
                 f"{(d - g) * dbu:.3f} um from it (half of TGO.e {deck_rule('TGO_e') / 2:.3f})",
                 [_um(db, b, dbu) for b in strips])


def edge_via(gds, out, topcell=None, edge="top", over_um=0.02) -> Fault:
    """A Via1 with its Metal2 pad on the ``edge`` rail, the cut ``over_um`` past the cell edge.

    The rail encloses the cut by V1.c1 on its inner side; the pad encloses it by Vn.c1 and is
    long enough for Mn.d. A copy mirrored about the rail puts its cut over this one (V1.a)."""
    db, ly, cell = _load(gds, topcell)
    cell.flatten(-1, True)
    dbu = ly.dbu
    fr = _frame(db, ly, cell)
    y_edge, inward = _edge_y(fr, edge)
    um = lambda v: int(round(v / dbu))  # noqa: E731
    a, c1, e1 = um(deck_rule("V1_a")), um(deck_rule("Vn_c1")), um(deck_rule("V1_c1"))
    over = um(over_um)
    rail_m1 = _polys(db, ly, cell, layers.ld("Metal1")).merged() & db.Region(db.Box(fr.left, y_edge - 1, fr.right, y_edge + 1))
    if rail_m1.is_empty():
        raise SignoffError(f"{cell.name}: no Metal1 rail on the {edge} edge")
    y0 = y_edge - over if inward > 0 else y_edge + over - a
    cut_y = (y0, y0 + a)
    pad_h = a + 2 * c1
    area = deck_rule("Mn_d") / (dbu * dbu)
    pad_w = max(pad_h, math.ceil(area / pad_h / 10) * 10)
    m2 = _polys(db, ly, cell, layers.ld("Metal2")).merged()
    v1 = _polys(db, ly, cell, layers.ld("Via1")).merged()
    m1 = _polys(db, ly, cell, layers.ld("Metal1")).merged()
    s2, sv = um(deck_rule("Mn_b")), um(deck_rule("V1_b"))
    step = um(0.48)
    for x in range(fr.left + step * 2, fr.right - step * 2, step):
        cut = db.Box(x - a // 2, cut_y[0], x - a // 2 + a, cut_y[1])
        pad = db.Box(x - pad_w // 2, cut.bottom - c1, x - pad_w // 2 + pad_w, cut.top + c1)
        if not (m2 & db.Region(pad).sized(s2)).is_empty():
            continue
        if not (v1 & db.Region(cut).sized(sv)).is_empty():
            continue
        if not (db.Region(cut).sized(e1) - m1).is_empty():
            continue  # the rail must enclose the cut by V1.c1 (alone the cell stays clean)
        cell.shapes(ly.layer(*layers.ld("Via1"))).insert(cut)
        cell.shapes(ly.layer(*layers.ld("Metal2"))).insert(pad)
        o = _write(ly, cell, out)
        return Fault("edge_via", Path(gds), o, cell.name, "VSS",
                     f"Via1 {_um(db, cut, dbu)} with Metal2 pad on the {edge} rail, "
                     f"{over_um} um past the cell edge", [_um(db, cut, dbu), _um(db, pad, dbu)])
    raise SignoffError(f"{cell.name}: no free spot for a Via1 pad on the {edge} rail")
