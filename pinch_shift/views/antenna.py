"""Antenna areas of a cell's pins, traced through the drawn layout (not the CDL).

For each pin, by connectivity from its pin shapes down the SG13G2 stack
    Metal3 -Via2- Metal2 -Via1- Metal1 -Cont- GatPoly        (gates)
                                Metal1 -Cont- Activ - GatPoly (source/drain diffusion)
  * gate area = GatPoly 5/0 AND Activ 1/0 (the channels, W x L) of every GatPoly polygon on
    the pin's net;
  * diff area = Activ NOT GatPoly (the source/drain regions between and beside the gates) on
    the pin's net, i.e. the regions a Cont joins to it.
These are the figures the kit's antenna deck (rule_decks/antenna.drc: `gate`, `diode`) and the
LEF ANTENNAGATEAREA / ANTENNADIFFAREA statements mean.  Folded devices count once per finger,
so the sum over fingers is the device's W x L whatever the fold.

Areas are integers in database units squared; `fmt_area` writes them like the kit's
sg13g2_stdcell.lef: um^2 rounded to 4 decimals, trailing zeros stripped ('0.2132', '0.204').
"""
from __future__ import annotations

from decimal import ROUND_HALF_UP, Decimal

import klayout.db as kdb

from pinch_shift.layers import CUT_ABOVE, ld

# Metals as (drawing, pin): a pin shape conducts like the drawing it sits on
STACK = {m: (ld(m), ld(f"{m}.pin")) for m in ("Metal1", "Metal2", "Metal3")}
# cut -> (its layer, the metal below, the metal above)
VIAS = {CUT_ABOVE[lo]: (ld(CUT_ABOVE[lo]), lo, hi) for lo, hi in zip(STACK, list(STACK)[1:])}

# The LEF figures are written to 4 decimals of um^2: a stated value within half a unit of the
# last digit of the drawn area is the same figure.
TOL_UM2 = Decimal("0.00005")


def _region(ly, cell, ld) -> kdb.Region:
    li = ly.find_layer(*ld)
    return kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))


def _inner_point(poly: kdb.Polygon) -> kdb.Point:
    """A point inside the polygon (the centre of its first horizontal slab)."""
    part = next(iter(poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids)), poly)
    return part.bbox().center()


def pin_antenna_areas(ly: kdb.Layout, cell: kdb.Cell, pins: dict) -> dict:
    """{net: (gate_area, diff_area)} in dbu^2 for every net in `pins` ({net: {metal: Region}}).

    A pin made of several unconnected pieces sums the nets of all its pieces (each once).
    """
    activ, poly = _region(ly, cell, ld("Activ")), _region(ly, cell, ld("GatPoly"))
    derived = {"GatPoly": poly, "SD": activ - poly, "Cont": _region(ly, cell, ld("Cont"))}
    for m, (drw, pin) in STACK.items():
        derived[m] = _region(ly, cell, drw) + _region(ly, cell, pin)
    for v, (cut, _, _) in VIAS.items():
        derived[v] = _region(ly, cell, cut)
    # a flat scratch layout of the derived layers, so one extraction sees them all
    fl = kdb.Layout()
    fl.dbu = ly.dbu
    top = fl.create_cell(cell.name)
    idx = {}
    for k, (name, reg) in enumerate(derived.items()):
        idx[name] = fl.layer(4000 + k, 0)
        top.shapes(idx[name]).insert(reg.merged())
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(fl, top, []))
    L = {name: l2n.make_layer(i, name) for name, i in idx.items()}
    for name in L:
        l2n.connect(L[name])
    for lower in ("GatPoly", "SD", "Metal1"):
        l2n.connect(L[lower], L["Cont"])
    for v, (_, a, b) in VIAS.items():
        l2n.connect(L[a], L[v])
        l2n.connect(L[v], L[b])
    l2n.extract_netlist()

    out = {}
    for net_name, per_metal in pins.items():
        nets = {}
        for metal, reg in per_metal.items():
            for p in reg.each():
                n = l2n.probe_net(L[metal], _inner_point(p))
                if n is not None:
                    nets[n.cluster_id] = n
        gates, diff = kdb.Region(), kdb.Region()
        for n in nets.values():
            gates += l2n.shapes_of_net(n, L["GatPoly"], True)
            diff += l2n.shapes_of_net(n, L["SD"], True)
        out[net_name] = (int((gates.merged() & activ).area()), int(diff.merged().area()))
    return out


def to_um2(area_dbu2: int, dbu: float) -> Decimal:
    """Exact um^2 of an area in dbu^2."""
    return Decimal(int(area_dbu2)) * Decimal(repr(dbu)) ** 2


def fmt_area(area_dbu2: int, dbu: float) -> str:
    d = to_um2(area_dbu2, dbu).quantize(Decimal("0.0001"), rounding=ROUND_HALF_UP).normalize()
    return format(d, "f")


def same_figure(stated_um2: float, area_dbu2: int, dbu: float) -> bool:
    """A LEF figure matches the drawn area if it lies within TOL_UM2 of it."""
    return abs(Decimal(repr(float(stated_um2))) - to_um2(area_dbu2, dbu)) <= TOL_UM2
