"""Edge keep-outs of a drawn cell, checked before any DRC run.

A cell must abut any neighbour DRC-clean: a kit cell, or a copy of itself stacked across a rail,
mirrored about one (MX) or beside itself (R0, MY).  Two kinds of shape come near an edge:

- shapes the canvas marks as merging (the kit's frame: rails, rail taps and their contacts, pSD
  strips and band, the VDD NWell; the VDDH Metal3 stripe) meet the neighbour's identical copy.
  Each must reach an edge it comes near (touch or cross it); stopping short inside the keep-out
  would leave a notch against the neighbour (pSD.b, M1.b, ...).
- everything else keeps half its layer's spacing rule from every edge, so that two such shapes
  in neighbouring cells are the whole rule apart.

Wells of another net than the row's VDD (VDDH) are the exception to "half the rule": the kit's
VDD well reaches past the cell sides and stays well back from a VSS rail (both measured in the
Frame), so such a well keeps NW.b1 from where the kit well can reach; across a VSS rail it may
also meet its own copy, the same supply, which needs NW.b (half each).  Halving NW.b1 there would
cost the hv pMOS column 0.5 um at each end and no placement fits in 7.56 um then.
"""
from __future__ import annotations

from .geom import Box, Canvas, nm
from .frame import Frame
from .rules import Rules

EDGES = ("left", "right", "bottom", "top")
NOT_CHECKED = {"prBoundary"}        # and every pin/label datatype: copies of drawn shapes


def keeps(r: Rules, fr: Frame, rows: int) -> dict:
    """layer -> (rule, {edge: keep-out in nm}) for shapes that are not meant to merge.

    ``rows`` is the cell's height in kit rows: its top edge is a VSS rail when even, VDD when odd."""
    def half(rule, v):
        return rule, {e: nm(v / 2) for e in EDGES}

    # how far the kit's VDD well reaches into a cell past each edge (negative: stays back)
    vss = -fr.nwell[0]
    reach = {"left": fr.nwell_over, "right": fr.nwell_over, "bottom": vss,
             "top": vss if rows % 2 == 0 else fr.nwell[1] - fr.row_h}
    well = {e: max(nm(r.nw_s / 2), nm(r.nw_b1 + reach[e])) for e in EDGES}
    return {
        "Activ": half("Act.b", r.act_s),
        "GatPoly": half("Gat.b", r.poly_s),
        "Cont": half("Cnt.b", r.cnt_s),
        "Metal1": half("M1.b", r.m1_s),
        "Via1": half("V1.b", r.v1_s),
        "Metal2": half("Mn.b", r.m2_s),
        "Via2": half("Vn.b", r.vn_s),
        "Metal3": half("Mn.b", r.m2_s),
        "pSD": half("pSD.b", r.psd_s),
        "ThickGateOx": half("TGO.e", r.tgo_s),
        "NWell": ("NW.b1 to the kit's VDD well, NW.b/2 to its own copy", well),
    }


def _inside(b: Box, edge: str, W: int, H: int) -> int:
    """How far box ``b`` stays inside ``edge`` (negative: it crosses the edge)."""
    return {"left": b.x0, "right": W - b.x1, "bottom": b.y0, "top": H - b.y1}[edge]


def _um(b) -> str:
    return f"({b.left / 1000:g}, {b.bottom / 1000:g}; {b.right / 1000:g}, {b.top / 1000:g})"


def edge_problems(cv: Canvas, r: Rules, fr: Frame) -> list[str]:
    """Every shape of ``cv`` that breaks its edge keep-out; [] when the cell abuts cleanly."""
    import klayout.db as kdb

    rows = round(cv.H / nm(fr.row_h))
    table = keeps(r, fr, rows)
    W, H = cv.W, cv.H
    far = 10 * (W + H)
    band = {"left": kdb.Box(-far, -far, 0, far), "right": kdb.Box(W, -far, far, far),
            "bottom": kdb.Box(-far, -far, far, 0), "top": kdb.Box(-far, H, far, far)}
    out = []
    for layer, items in sorted(cv.shapes.items()):
        if layer in NOT_CHECKED or "." in layer:
            continue
        if layer not in table:
            out.append(f"{layer}: no edge keep-out rule (add it to edges.keeps)")
            continue
        rule, keep = table[layer]
        merge = kdb.Region([kdb.Box(b.x0, b.y0, b.x1, b.y1) for b in cv.merging.get(layer, [])])
        merge.merge()
        rest = kdb.Region([kdb.Box(b.x0, b.y0, b.x1, b.y1) for b, _ in items]) - merge
        for e in EDGES:
            k = keep[e]
            # the half-plane from k inside the edge outwards
            dx = {"left": k, "right": -k, "bottom": 0, "top": 0}[e]
            dy = {"left": 0, "right": 0, "bottom": k, "top": -k}[e]
            zone = kdb.Region(band[e].moved(dx, dy))
            for piece in (rest & zone).each():
                b = piece.bbox()
                d = _inside(Box(b.left, b.bottom, b.right, b.top), e, W, H)
                out.append(f"{layer} {_um(b)} um is {d / 1000:g} um from the {e} edge, "
                           f"keep-out {k / 1000:g} um ({rule})")
            for poly in merge.each():
                b = poly.bbox()
                d = _inside(Box(b.left, b.bottom, b.right, b.top), e, W, H)
                if 0 < d < k:
                    out.append(f"{layer} {_um(b)} um is meant to merge but stops {d / 1000:g} um "
                               f"short of the {e} edge (keep-out {k / 1000:g} um, {rule})")
    return out
