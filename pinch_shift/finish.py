"""finish: routes applied, supply stripes, minimum areas, pins and labels, edge keep-outs.

A function from the drawn canvas and the router's Routes to the finished canvas (a copy): the
stripe of each supply that is not a rail is a full-width Metal3 pin with Via2 where the router
dropped onto it; Metal1/Metal2 islands below the minimum area grow along a free side; rails are
Metal1 pins; every signal pin is where a block router can land a Via1 on its net clear of
other nets' Metal2 (pin_region), the rest of its metal an obstruction in the LEF.
"""
from __future__ import annotations

from . import PinchError
from .edges import edge_problems
from .frame import Frame
from .geom import Box, Canvas, growths, nm
from .netlist import CellSpec
from .route import Routes, is_wide, landing_size, pin_keep
from .rules import Rules

STRIPE_KEEP_UM = 1.0        # a stripe keeps this from the rails (the block's power grid)


def rails_y(H: int, rows: int) -> list:
    return [0, H] if rows == 1 else [0, H // 2, H]


def family_stripes(H: int, rows: int) -> tuple:
    """Where every double-height cell puts its off-rail supply stripes (docs/CONVENTIONS.md):
    the first (VDDH) STRIPE_KEEP_UM above the middle VDD rail, a second as far below it, so
    one block power plan serves the family.  A single-height cell has no such place (none)."""
    if rows != 2:
        return ()
    mid, keep = H // 2, nm(STRIPE_KEEP_UM)
    return (mid + keep, mid - keep)


def stripe_height(r: Rules) -> int:
    """0.48 um: a strap's Via3 lands on it with room (and never less than a Via2 pad)."""
    return max(nm(0.48), nm(r.v1_w + 2 * r.vn_enc2))


def apply(cv: Canvas, routes: Routes, r: Rules):
    v = nm(r.v1_w)
    for net, items in sorted(routes.wires.items()):
        for layer, b in items:
            if layer == "Via1":
                cx, cy = (b.x0 + b.x1) // 2, (b.y0 + b.y1) // 2
                cv.add("Via1", Box(cx - v // 2, cy - v // 2, cx + v // 2 + v % 2,
                                   cy + v // 2 + v % 2), net)
            else:
                cv.add(layer, b, net)


def stripes(cv: Canvas, routes: Routes, r: Rules, rows: int):
    h = stripe_height(r) // 2
    v = nm(r.v1_w)
    for net, y in sorted(routes.stripes.items()):
        if min(abs(y - ry) for ry in rails_y(cv.H, rows)) < nm(STRIPE_KEEP_UM):
            raise PinchError(f"{cv.name}: {net} stripe at y={y / 1000} um is within "
                             f"{STRIPE_KEEP_UM} um of a rail")
        drops = routes.drops.get(net, ())
        if not drops:
            raise PinchError(f"{cv.name}: {net} never reached its Metal3 stripe")
        stripe = Box(0, y - h, cv.W, y + h)
        cv.add("Metal3", stripe, net, merge=True)      # runs on through R0/MY copies
        cv.add("Metal3.pin", stripe, net)
        cv.labels.append(("Metal3.text", net, cv.W // 2, y))
        kept: list = []
        for x, yy in sorted(set(drops)):
            # two drops whose Metal2 pads touch are one: a second Via2 there would break Vn.b
            if any(abs(x - a) < nm(r.vn_s) + v and abs(yy - b) < nm(r.vn_s) + v
                   for a, b in kept):
                continue
            kept.append((x, yy))
            cv.add("Via2", Box(x - v // 2, yy - v // 2, x + v // 2, yy + v // 2), net)


def _clear(cv: Canvas, layer: str, box: Box, net: str, r: Rules) -> bool:
    sp = {"Metal1": nm(r.m1_s), "Metal2": nm(r.m2_s)}[layer]
    wide = nm(r.m1_wide_s)
    for b, n in cv.of(layer):
        if n == net:
            continue
        need = sp
        if layer == "Metal1" and is_wide(b, r):
            need = wide
        if box.dist(b) < need:
            return False
    k = sp // 2
    if box.x0 - k < 0 or box.x1 + k > cv.W:
        return False
    return layer == "Metal1" or (box.y0 - k >= 0 and box.y1 + k <= cv.H)


def min_areas(cv: Canvas, r: Rules):
    """Grow metal islands below the minimum area (a via stack, a lone pad) along a free side."""
    import klayout.db as kdb
    for layer, amin in (("Metal1", r.m1_area), ("Metal2", r.m2_area)):
        by_net: dict = {}
        for b, n in cv.of(layer):
            by_net.setdefault(n, []).append(b)
        for net, boxes in sorted(by_net.items(), key=lambda kv: str(kv[0])):
            reg = kdb.Region([kdb.Box(b.x0, b.y0, b.x1, b.y1) for b in boxes]).merged()
            for poly in reg.each():
                if poly.area() * 1e-6 >= amin - 1e-9:
                    continue
                bb = poly.bbox()
                grown = None
                for nb in growths(Box(bb.left, bb.bottom, bb.right, bb.top),
                                   int(amin * 1e6 - poly.area()) + 1):
                    if _clear(cv, layer, nb, net, r) and 0 <= nb.y0 and nb.y1 <= cv.H:
                        grown = nb
                        break
                if grown is None:
                    raise PinchError(f"{cv.name}: cannot grow a {layer} island of {net} to "
                                     f"{amin} um2")
                cv.add(layer, grown, net)


def pin_region(cv: Canvas, r: Rules, net: str, layer: str):
    """Where a block router may land a Via1 on a signal pin: its net's metal on ``layer`` less
    what lies within pin_keep of another net's Metal2, and of that only where a whole landing
    fits (route.landing_size of that layer).  The rest of the net's metal is no pin: the LEF writes it as an obstruction."""
    import klayout.db as kdb
    own = kdb.Region([kdb.Box(b.x0, b.y0, b.x1, b.y1) for b, n in cv.of(layer) if n == net])
    other = kdb.Region([kdb.Box(b.x0, b.y0, b.x1, b.y1) for b, n in cv.of("Metal2") if n != net])
    k = pin_keep(r)
    free = own.merged() - other.sized(k, k, 5)
    a, c = landing_size(r, layer)
    out = kdb.Region()
    for w, h in ((a, c), (c, a)):
        # an opening by the landing box; 1 nm short of half, so an exact fit survives the
        # erosion (every edge is on the 5 nm grid: nothing 1 nm narrower exists)
        dx, dy = w // 2 - 1, h // 2 - 1
        out += free.sized(-dx, -dy, 5).sized(dx, dy, 5) & free
    return out.merged()


def pins(cv: Canvas, fr: Frame, spec: CellSpec, rows: int, r: Rules):
    """Rails are Metal1 pins; each signal pin is where a Via1 lands on its net (pin_region),
    labelled on its largest Metal1 piece."""
    rail_h = nm(fr.rail_w / 2)
    H, W = cv.H, cv.W
    nets = [(0, spec.ground[0]), (H, spec.ground[0] if rows == 2 else spec.rail)]
    if rows == 2:
        nets.append((H // 2, spec.rail))
    for y, net in nets:
        cv.add("Metal1.pin", Box(0, y - rail_h, W, y + rail_h), net)
        cv.labels.append(("Metal1.text", net, W // 2, y))
    for net in spec.inputs + spec.outputs:
        if not any(n == net for _, n in cv.of("Metal1")):
            raise PinchError(f"{cv.name}: pin {net} has no Metal1")
        pieces = {}
        for layer in ("Metal1", "Metal2"):
            pieces[layer] = [Box(q.left, q.bottom, q.right, q.top) for poly in
                             pin_region(cv, r, net, layer).each()
                             for q in (t.bbox() for t in poly.decompose_trapezoids(0))]
            for b in pieces[layer]:
                cv.add(f"{layer}.pin", b, net)
        if not pieces["Metal1"]:
            raise PinchError(f"{cv.name}: pin {net} holds no Via1 landing "
                             f"{pin_keep(r) / 1000:g} um clear of other nets' Metal2")
        big = max(pieces["Metal1"], key=lambda b: (b.w * b.h, -b.x0, -b.y0))
        cv.labels.append(("Metal1.text", net, (big.x0 + big.x1) // 2, (big.y0 + big.y1) // 2))


def finish(cv: Canvas, routes: Routes, spec: CellSpec, r: Rules, fr: Frame, rows: int) -> Canvas:
    out = cv.copy()
    apply(out, routes, r)
    stripes(out, routes, r, rows)
    min_areas(out, r)
    pins(out, fr, spec, rows, r)
    bad = edge_problems(out, r, fr)
    if bad:
        raise PinchError(f"{out.name}: shapes too near the cell edges to abut itself or the kit "
                         f"cells:\n  " + "\n  ".join(bad))
    return out
