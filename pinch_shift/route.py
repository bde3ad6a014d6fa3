"""route: connect each net's Metal1 terminals on Metal1 and Metal2; each supply that is not a
rail drops through Via2 to its own Metal3 stripe.

A grid router on the half-site grid plus a line through every terminal's centre.  What the cell
already holds (terminals, rails, pads) is a hard obstacle, checked with the rule values
(spacing, notch and the wide-line M1.e spacing to the rails); the other nets' wires are not:
nets negotiate (PathFinder): every net is routed at the price of the shapes of other nets it
comes too near, that price rises with each round in which a place is fought over, and the
rounds end when no two nets break a spacing (bounded by a count).  Terminals join the grid
through short straight Metal1 bridges or a Via1 on the terminal itself.  Before that, a terminal
of a rail's net that can reach its rail with a straight Metal1 strap gets one (as kit cells do).
The stage is a function: a drawn Canvas in, a Routes value out (finish applies it).
"""
from __future__ import annotations

import heapq
import itertools
from dataclasses import dataclass, field

from . import PinchError
from .geom import Box, Canvas, growths, nm
from .rules import Rules

M1, M2 = 0, 1
LAYER = {M1: "Metal1", M2: "Metal2"}
_LAYER_NAME = {M1: "Metal1", M2: "Metal2", "Via1": "Via1"}


class RouteError(PinchError):
    """No routing: names the net that failed (synth feeds it back to placement)."""

    def __init__(self, msg: str, net: str | None = None):
        super().__init__(msg)
        self.net = net


@dataclass(frozen=True)
class Routes:
    """What the router adds: per net its Metal1/Metal2 boxes and Via1 cuts (layer names), and
    for each stripe supply the points where Via2 drops onto its Metal3 stripe."""
    wires: dict                 # net -> ((layer, Box), ...)
    drops: dict                 # net -> ((x, y), ...)
    stripes: dict               # net -> y of its Metal3 stripe
    order: tuple = ()
    straps: dict = field(default_factory=dict)   # net -> Metal1 straps to its rail


class Router:
    ROUNDS = 30                 # negotiation rounds at most
    PRES0, PRES_GROW = 0.6, 1.6 # price of a conflict now, and its growth per round
    HIST = 1.0                  # price added per round to a place fought over
    STALL = 6                   # rounds without fewer fights before giving up
    STEP = {M1: {True: 1.4, False: 1.8}, M2: {True: 1.2, False: 1.0}}   # per pitch: [layer][horizontal]
    VIA = 1.5
    BUCKET = 1000

    def __init__(self, cv: Canvas, r: Rules, pitch: int = 480, stripes: dict | None = None,
                 progress=None, layers: tuple = (M1, M2), keepout: dict | None = None):
        self.cv, self.r = cv, r
        self.P = pitch
        self.layers = tuple(layers)
        if stripes and M2 not in self.layers:
            raise RouteError(f"{cv.name}: a supply stripe is reached through Metal2, and this "
                             f"cell routes in Metal1 only", next(iter(stripes)))
        self.progress = progress
        # Tracks: a regular grid at half the wider of the two metals' line pitch, so that wires
        # two steps apart are legal neighbours on either layer (no capacity lost to lines
        # nearer than a pitch); terminals reach it through bridges.
        step = pitch
        tx = {(b.x0 + b.x1) // 10 * 5 for ts in cv.terminals.values() for b in ts if b.w < cv.W}
        ty = {(b.y0 + b.y1) // 10 * 5 for ts in cv.terminals.values() for b in ts if b.w < cv.W}
        # ... plus a line through each narrow terminal's centre (met head-on), regular lines
        # within half a step of one dropped, and terminal lines that close merged
        y0 = step // 2 // 5 * 5                 # every line on the kit's 5 nm grid
        # ... and, in a cell wired in Metal1 alone (no Metal2 to go over its row of gate pads,
        # which may leave exactly one way past), the lines of a Metal1 wire hugging the left or
        # right cell edge (half of M1.b off it) and hugging a terminal above or below (M1.b
        # off it), on the 5 nm grid
        hx, hy = [], []
        if self.layers == (M1,):
            hug = (nm(r.m1_s) // 2 + nm(r.m1_w) // 2 + 4) // 5 * 5
            hx = [hug, cv.W - hug]
            gap = nm(r.m1_s) + nm(r.m1_w) // 2
            hy = sorted({v for ts in cv.terminals.values() for b in ts if b.w < cv.W
                         for v in ((b.y0 - gap) // 5 * 5, -(-(b.y1 + gap) // 5) * 5)
                         if 0 < v < cv.H})
        self.xs = _lines(range(step, cv.W - step // 2, step), _thin(tx, step // 2) + hx,
                         step // 2)
        self.ys = _lines(range(y0, cv.H - step // 4, step), _thin(ty, step // 2) + hy,
                         step // 2)
        self.wire = {M1: nm(r.m1_w), M2: nm(r.m2_w)}
        self.pad = nm(r.v1_w + 2 * r.v1_enc2)          # 0.29: a Via2 drop's pad, square
        # Via1 pads enclose the cut by Vn.c across a Metal2 wire and Vn.c1 along it (as wide as
        # the wire): a square of the long enclosure would take the neighbouring Metal2 track
        self.enc = {M1: (nm(r.v1_enc), nm(r.v1_enc2)), M2: (nm(r.vn_enc), nm(r.vn_enc2))}
        self.space = {M1: nm(r.m1_s), M2: nm(r.m2_s), "Via1": nm(r.v1_s)}
        self.wide_s = nm(r.m1_wide_s)
        self.wide_w, self.wide_run = nm(r.m1_wide_w), nm(r.m1_wide_run)
        self.stripes = dict(stripes or {})
        self.v1_s = nm(r.v1_s)
        self.v1_w = nm(r.v1_w)
        self.routed = {}            # net -> [(layer, Box, key)]
        self.drops = {}             # net -> [(i, j)] of Via2 drops
        self.hist = {}              # key -> price of a place fought over
        # a pin's keep-out (landings) is fixed Metal2 of the pin's own net that other nets may
        # not touch (measured square, as finish.pin_region measures it); the pin's net may pass
        self.keep_boxes = set((keepout or {}).values())
        self.fixed = self._index([(L, b, n, None) for L in (M1, M2) for b, n in cv.of(LAYER[L])]
                                 + [(M2, b, n, None) for n, b in sorted((keepout or {}).items())])
        self.rindex = self._index(())
        self._access = {}

    # -- geometry --------------------------------------------------------------------------
    def node_box(self, L, i, j, pad=False):
        x, y = self.xs[i], self.ys[j]
        h = (self.pad if pad else self.wire[L]) // 2
        return Box(x - h, y - h, x + h, y + h)

    def cut_box(self, i, j) -> Box:
        """The Via1 cut at grid node (i, j), as drawn (V1.a square)."""
        x, y, v = self.xs[i], self.ys[j], self.v1_w
        return Box(x - v // 2, y - v // 2, x - v // 2 + v, y - v // 2 + v)

    def seg_box(self, L, a, b):
        (i0, j0), (i1, j1) = a, b
        h = self.wire[L] // 2
        x0, x1 = sorted((self.xs[i0], self.xs[i1]))
        y0, y1 = sorted((self.ys[j0], self.ys[j1]))
        return Box(x0 - h, y0 - h, x1 + h, y1 + h)

    def via_pad(self, L, i, j, horiz: bool | None) -> Box:
        """The Via1 pad on layer L at node (i, j): long along x (horiz), along y, or (None)
        only its short enclosure all round (what a via costs before its wires are known)."""
        c = self.cut_box(i, j)
        e1, e2 = self.enc[L]
        if L == M1:
            # a Metal1 pad narrower than V1.c1 all round steps out of a Metal1 wire by less
            # than M1.b: the step and a neighbour of the net would make a notch
            horiz = None
            e1 = e2
        ex = e2 if horiz is True else e1
        ey = e2 if horiz is False else e1
        return Box(c.x0 - ex, c.y0 - ey, c.x1 + ex, c.y1 + ey)

    def via_shapes(self, i, j, o1: bool | None = None, o2: bool | None = None):
        return [(M1, self.via_pad(M1, i, j, o1)), (M2, self.via_pad(M2, i, j, o2)),
                ("Via1", self.cut_box(i, j))]

    def via_fits(self, i, j, net) -> bool:
        """The cut clears the edges and each layer's pad fits one way or the other."""
        return self.cut_ok(self.cut_box(i, j)) and all(
            any(self.legal(L, self.via_pad(L, i, j, o), net) for o in (True, False))
            for L in (M1, M2))

    def _orient(self, L, i, j, net, along: bool | None, items) -> bool:
        """Which way the pad on L at (i, j) runs: along the wire that leaves the via on L;
        without one (the via meets a bridge or the tree) the way that clears the fixed shapes
        and, of those, the net's own wires there, then fewer other nets."""
        ways = [along, not along] if along is not None else [L == M1, L != M1]
        best = None
        for o in ways:
            pad = self.via_pad(L, i, j, o)
            if not self.legal(L, pad, net):
                continue
            score = (len(self.fights(L, pad, net)), 0 if o == ways[0] else 1)
            if along is None:
                own = any(l == L and b.dist(pad) == 0 and (b.w > b.h) == o
                          for l, b, _ in items)
                score = (0 if own else 1,) + score
            if best is None or score < best[0]:
                best = (score, o)
        return best[1] if best is not None else ways[0]

    # -- spatial indexes: the fixed shapes of the canvas, and the routed wires -------------
    def _index(self, items):
        idx = {M1: {}, M2: {}, "Via1": {}}
        for L, b, n, key in items:
            self._put(idx, L, b, n, key)
        return idx

    def _put(self, idx, L, b, n, key):
        B = self.BUCKET
        for bx in range((b.x0 - 300) // B, (b.x1 + 300) // B + 1):
            for by in range((b.y0 - 300) // B, (b.y1 + 300) // B + 1):
                idx[L].setdefault((bx, by), []).append((b, n, key))

    def _near(self, idx, L, box):
        B = self.BUCKET
        seen = set()
        for bx in range(box.x0 // B, box.x1 // B + 1):
            for by in range(box.y0 // B, box.y1 // B + 1):
                for item in idx[L].get((bx, by), ()):
                    if id(item) not in seen:
                        seen.add(id(item))
                        yield item

    def _wide(self, b: Box) -> bool:
        """Metal1 that M1.e's wider spacing applies beside: over M1.e's width, and long."""
        return min(b.w, b.h) > self.wide_w and max(b.w, b.h) > self.wide_run

    def _need(self, L, a: Box, b: Box, short: Box | None = None) -> int:
        """The spacing a shape a needs from b.  M1.e (wide Metal1, a parallel run over
        M1.e's run) applies beside the rails: routed wires add up to long runs, so they always
        keep it; a terminal's own way out (``short``: the terminal with it) keeps it only where
        that run is long.  A pin's keep-out is only not to be touched."""
        if L == M2 and b in self.keep_boxes:
            return 1
        if L == M1 and (self._wide(b) or self._wide(a)):
            if short is not None:
                u = short.bbox(a)
                run = (min(u.x1, b.x1) - max(u.x0, b.x0) if b.w >= b.h else
                       min(u.y1, b.y1) - max(u.y0, b.y0))
                if run <= self.wide_run:
                    return self.space[L]
            return self.wide_s
        return self.space[L]

    def edge_ok(self, L, box: Box) -> bool:
        k = self.space[L] // 2
        if box.x0 - k < 0 or box.x1 + k > self.cv.W:
            return False
        # A copy stacked or mirrored across a VSS rail brings its own Metal2 to the top and
        # bottom edges; Metal1 may reach them, as the rails do (other nets keep off the rails).
        return L == M1 or (box.y0 - k >= 0 and box.y1 + k <= self.cv.H)

    def legal(self, L, box: Box, net: str, short: Box | None = None) -> bool:
        """Clear of every fixed shape of another net, and of the cell edges."""
        for b, n, _ in self._near(self.fixed, L, box):
            if n != net and box.dist(b) < self._need(L, box, b, short):
                return False
        return self.edge_ok(L, box)

    def clear(self, L, box: Box, net: str) -> bool:
        """legal, and clear of every routed wire of another net."""
        if not self.legal(L, box, net):
            return False
        return not any(n != net and box.dist(b) < self._need(L, box, b)
                       for b, n, _ in self._near(self.rindex, L, box))

    def cut_ok(self, cut: Box) -> bool:
        """A Via1 cut keeps half of V1.b from every cell edge (no neighbour's cut can come
        nearer)."""
        k = self.v1_s // 2
        return min(cut.x0, cut.y0, self.cv.W - cut.x1, self.cv.H - cut.y1) >= k

    def fights(self, L, box: Box, net: str) -> set:
        """Other nets whose routed wires ``box`` would come too near."""
        out = set()
        for b, n, _ in self._near(self.rindex, L, box):
            if n != net and n not in out and box.dist(b) < self._need(L, box, b):
                out.add(n)
        return out

    # -- negotiation -----------------------------------------------------------------------
    def route_all(self, nets: list[str]) -> Routes:
        """Route every net; reroute the nets in a fight, each round dearer, until none is."""
        order = list(nets)
        pres = self.PRES0
        todo = list(order)
        best, since = None, 0
        for rnd in range(self.ROUNDS):
            for net in todo:
                self._rip(net)
                if not self.route_net(net, pres):
                    raise RouteError(f"{self.cv.name}: net {net} has no way between its "
                                     f"terminals past the cell's fixed shapes", net)
            keys, nets_in = self.conflicts()
            if not keys:
                if self.close_notches():
                    if self.progress:
                        self.progress(f"  route: all {len(order)} nets routed in {rnd + 1} "
                                      f"round{'s' if rnd else ''}")
                    return Routes(
                        wires={n: tuple((_LAYER_NAME.get(L, L), b) for L, b, _ in v)
                               for n, v in sorted(self.routed.items())},
                        drops={n: tuple((self.xs[i], self.ys[j]) for i, j in v)
                               for n, v in sorted(self.drops.items())},
                        stripes=dict(self.stripes), order=tuple(order))
                keys, nets_in = {self.notch_fail[4]}, {self.notch_fail[1]}
            for k in keys:
                self.hist[k] = self.hist.get(k, 0.0) + self.HIST
            pres *= self.PRES_GROW
            todo = [n for n in order if n in nets_in]
            # a negotiation that has stopped getting better will not end: say so early
            if best is None or len(keys) < best:
                best, since = len(keys), 0
            else:
                since += 1
                if since >= self.STALL:
                    break
        worst = sorted(nets_in)[0] if nets_in else None
        raise RouteError(f"{self.cv.name}: nets {' '.join(sorted(nets_in))} still too near "
                         f"after {rnd + 1} rounds of negotiation ({len(keys)} places fought "
                         f"over; the fewest was {best})", worst)

    def _rip(self, net):
        if net not in self.routed:
            return
        del self.routed[net]
        self.drops.pop(net, None)
        self.rindex = self._index((L, b, n, k) for n, items in self.routed.items()
                                  for L, b, k in items)

    def _add(self, net, items):
        self.routed.setdefault(net, []).extend(items)
        for L, b, k in items:
            self._put(self.rindex, L, b, net, k)

    def conflicts(self) -> tuple[set, set]:
        """(keys of the places two nets fight over, the nets in those fights); a Via1 cut nearer
        than V1.b to another cut, of any net, is a fight too."""
        keys, nets = set(), set()
        for net, items in self.routed.items():
            for L, b, k in items:
                for o, n, ok in self._near(self.rindex, L, b):
                    if L == "Via1":
                        if o == b or b.dist(o) >= self.v1_s:
                            continue
                    elif n == net or b.dist(o) >= self._need(L, b, o):
                        continue
                    keys.update((k, ok))
                    nets.update((net, n))
        return keys, nets

    def access(self, net, term: Box):
        """Ways from a Metal1 terminal onto the grid: [(node, [(layer, box)...], cost)].

        Either a straight Metal1 bridge to a Metal1 node, or a Via1 on the terminal itself
        (pads enclosing the cut by V1.c1 along the terminal, V1.c across it) with a straight
        Metal2 bridge to a Metal2 node: dense thin-oxide columns leave no Metal1 way out."""
        out = []
        cx, cy = (term.x0 + term.x1) // 2, (term.y0 + term.y1) // 2
        h = self.wire[M1] // 2
        for i, x in enumerate(self.xs):
            if abs(x - cx) > self.P * 1.6 + term.w // 2:
                continue
            for j, y in enumerate(self.ys):
                if abs(y - cy) > self.P * 1.6 + term.h // 2:
                    continue
                nb = self.node_box(M1, i, j)
                px = min(max(x, term.x0), term.x1)
                py = min(max(y, term.y0), term.y1)
                nx0 = min(max(px - h, term.x0), term.x1 - min(term.w, 2 * h))
                ny0 = min(max(py - h, term.y0), term.y1 - min(term.h, 2 * h))
                near = Box(nx0, ny0, nx0 + min(term.w, 2 * h), ny0 + min(term.h, 2 * h))
                if not (abs(x - px) <= h or abs(y - py) <= h):
                    continue        # diagonal bridges make odd shapes; straight ones only
                br = nb.bbox(near)
                if not self.legal(M1, br, net, term):
                    continue
                cost = (abs(x - px) + abs(y - py)) / self.P
                out.append(((M1, i, j), [(M1, br)], cost))
        if M2 in self.layers:
            out.extend(self.via_access(net, term))
        return out

    def via_access(self, net, term: Box):
        r = self.r
        v = nm(r.v1_w)
        e1, e2 = nm(r.v1_enc), nm(r.v1_enc2)
        m2e1, m2e2 = nm(r.vn_enc), nm(r.vn_enc2)
        horiz = term.w >= term.h
        out = []
        # candidate cut centres along the terminal, on a 5 nm grid, aligned to grid lines first
        if horiz:
            lo, hi = term.x0 + v // 2 + e1, term.x1 - v // 2 - e1
            if hi < lo:
                lo = hi = (term.x0 + term.x1) // 10 * 5
            # across a terminal thinner than the via's Metal1 pad: centred, or flush with
            # either side (the pad then sticks out on the other, where there may be room)
            ys_ = _across(term.y0, term.y1, v + 2 * e1)
            xs_ = sorted({min(max(x, lo), hi) for x in self.xs if lo - self.P <= x <= hi + self.P}
                         | {(lo + hi) // 2 // 5 * 5})
            pts = [(x, y) for x in xs_ for y in ys_]
        else:
            lo, hi = term.y0 + v // 2 + e1, term.y1 - v // 2 - e1
            if hi < lo:
                lo = hi = (term.y0 + term.y1) // 10 * 5
            xs_ = _across(term.x0, term.x1, v + 2 * e1)
            ys_ = sorted({min(max(y, lo), hi) for y in self.ys if lo - self.P <= y <= hi + self.P}
                         | {(lo + hi) // 2 // 5 * 5})
            pts = [(x, y) for x in xs_ for y in ys_]
        for (x, y) in pts:
            cut = Box(x - v // 2, y - v // 2, x + v // 2, y + v // 2)
            p1 = None
            for along in (horiz, not horiz):
                if along:
                    c1 = Box(cut.x0 - e2, cut.y0 - e1, cut.x1 + e2, cut.y1 + e1)
                else:
                    c1 = Box(cut.x0 - e1, cut.y0 - e2, cut.x1 + e1, cut.y1 + e2)
                if term.w * term.h < 200_000:
                    c1 = c1.bbox(term)      # no slivers where a small pad and the cut pad meet
                    for c in _area_variants(c1, nm(self.r.m1_area)):
                        if self.legal(M1, c, net, term):
                            p1 = c
                            break
                elif self.legal(M1, c1, net, term):
                    p1 = c1
                if p1 is not None:
                    break
            if p1 is None:
                continue
            if not self.cut_ok(cut):
                continue
            # Metal2: straight bridges to grid nodes in the four directions
            for i, gx in enumerate(self.xs):
                for j, gy in enumerate(self.ys):
                    if gx == x and abs(gy - y) <= self.P * 1.6:
                        p2 = Box(cut.x0 - m2e1, min(cut.y0 - m2e2, gy - 100), cut.x1 + m2e1,
                                 max(cut.y1 + m2e2, gy + 100))
                    elif gy == y and abs(gx - x) <= self.P * 1.6:
                        p2 = Box(min(cut.x0 - m2e2, gx - 100), cut.y0 - m2e1,
                                 max(cut.x1 + m2e2, gx + 100), cut.y1 + m2e1)
                    elif abs(gx - x) <= self.P // 2 and abs(gy - y) <= self.P // 2:
                        # off-grid cut next to a node: an L would be odd, use the box
                        p2 = Box(min(cut.x0 - m2e2, gx - 100), min(cut.y0 - m2e2, gy - 100),
                                 max(cut.x1 + m2e2, gx + 100), max(cut.y1 + m2e2, gy + 100))
                        if p2.w > 2 * self.P // 2 + 300 or p2.h > self.P + 300:
                            continue
                    else:
                        continue
                    if not self.legal(M2, p2, net):
                        continue
                    cost = 2.5 + (abs(gx - x) + abs(gy - y)) / self.P
                    out.append(((M2, i, j), [(M1, p1), ("Via1", cut), (M2, p2)], cost))
        return out

    def route_net(self, net, pres: float) -> bool:
        """Grow the net's tree terminal by terminal; False if some terminal has no way at all
        (past fixed shapes): no price makes it routable."""
        if net not in self._access:
            terms = _merged_terminals(self.cv.terminals.get(net, []))
            groups = []
            for gi, ts in enumerate(terms):
                acc = []
                for t in ts:
                    acc += self.access(net, t)
                groups.append([(n, br, cost, ("b", net, gi, k))
                               for k, (n, br, cost) in enumerate(acc)])
            if net in self.stripes:
                y = self.stripes[net]
                j = min(range(len(self.ys)), key=lambda k: abs(self.ys[k] - y))
                groups.append([((M2, i, j), [(M2, self.node_box(M2, i, j, pad=True))], 0.0,
                                ("d", net, i, j)) for i in range(len(self.xs))
                               if self.legal(M2, self.node_box(M2, i, j, pad=True), net)])
            self._access[net] = groups
        groups = self._access[net]
        if any(not g for g in groups):
            self.last_fail = (net, "a terminal has no way onto the grid")
            return False
        if len(groups) < 2:
            return True
        self._price = {}
        self._pres = pres
        tree = {}
        items: list = []
        done = [False] * len(groups)
        done[0] = True
        entry = {n: (cost, br, key) for n, br, cost, key in groups[0]}
        while not all(done):
            targets = {}
            for gi, g in enumerate(groups):
                if not done[gi]:
                    for n, br, cost, key in g:
                        targets.setdefault(n, []).append((gi, br, cost, key))
            sources = dict(entry)
            sources.update({n: (0.0, None, None) for n in tree})
            res = self.search(net, sources, targets)
            if res is None:
                self.last_fail = (net, "no path")
                return False
            path, (gi, br_end, _, kend) = res
            start = path[0]
            if start not in tree:
                _, sb, kstart = sources[start]
                if sb is not None:
                    items += [(L, b, kstart) for L, b in sb]
                    if kstart[0] == "d":
                        self.drops.setdefault(net, []).append((kstart[2], kstart[3]))
            items += [(L, b, kend) for L, b in br_end]
            if kend[0] == "d":
                self.drops.setdefault(net, []).append((kend[2], kend[3]))
            items += self._path_items(path, net, items)
            done[gi] = True
            for n in path:
                tree[n] = True
            # later terminals may join the tree, or any way onto a terminal already joined
            # (a rail has a way in at every track: each terminal drops to it)
            for n, br, cost, key in groups[gi]:
                entry.setdefault(n, (cost, br, key))
        self._add(net, _dedupe(items))
        return True

    def _path_items(self, path, net=None, items=()):
        out = []
        for k, (a, b) in enumerate(zip(path, path[1:])):
            if a[0] == b[0]:
                ka, kb = sorted(((a[1], a[2]), (b[1], b[2])))
                out.append((a[0], self.seg_box(a[0], ka, kb), ("s", a[0], ka, kb)))
                continue
            i, j = a[1], a[2]
            way = {}
            for node, nb in ((a, path[k - 1] if k else None),
                             (b, path[k + 2] if k + 2 < len(path) else None)):
                along = None
                if nb is not None and nb[0] == node[0]:
                    along = nb[2] == j
                way[node[0]] = self._orient(node[0], i, j, net, along,
                                            list(items) + self.routed.get(net, []))
            out += [(L, bx, ("v", i, j)) for L, bx in self.via_shapes(i, j, way[M1], way[M2])]
        for n in path:
            out.append((n[0], self.node_box(n[0], n[1], n[2]), ("n",) + n))
        return out

    def price(self, key, shapes, net) -> float:
        """What using a place costs on top of its length: the nets it would fight, at this
        round's price, plus its history."""
        p = self._price.get(key)
        if p is None:
            fought = set()
            for L, b in shapes:
                if L == "Via1":
                    fought |= {n for o, n, _ in self._near(self.rindex, "Via1", b)
                               if o != b and b.dist(o) < self.v1_s}
                else:
                    fought |= self.fights(L, b, net)
            p = self._pres * len(fought) + self.hist.get(key, 0.0)
            self._price[key] = p
        return p

    def neighbours(self, node):
        L, i, j = node
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            a, b = i + di, j + dj
            if 0 <= a < len(self.xs) and 0 <= b < len(self.ys):
                horiz = dj == 0
                # Metal2 carries the distance; Metal1 is kept free for getting at terminals.
                c = self.STEP[L][horiz]
                d = abs(self.xs[a] - self.xs[i]) + abs(self.ys[b] - self.ys[j])
                yield (L, a, b), c * d / self.P, ("seg", L, (i, j), (a, b))
        if 1 - L in self.layers:
            yield (1 - L, i, j), self.VIA, ("via", i, j)

    def search(self, net, sources, targets):
        """A* from any source to any target over legal nodes, segments and vias, each at its
        length plus its price (route_net's tree nodes are free sources)."""
        ok_node, ok_seg, ok_via = {}, {}, {}

        def node_cost(n):
            if n not in ok_node:
                L, i, j = n
                box = self.node_box(L, i, j)
                ok_node[n] = (self.price(("n",) + n, [(L, box)], net)
                              if self.legal(L, box, net) else None)
            return ok_node[n]

        def seg_cost(L, a, b):
            ka, kb = sorted((a, b))
            k = (L, ka, kb)
            if k not in ok_seg:
                box = self.seg_box(L, ka, kb)
                ok_seg[k] = (self.price(("s",) + k, [(L, box)], net)
                             if self.legal(L, box, net) else None)
            return ok_seg[k]

        def via_cost(i, j):
            if (i, j) not in ok_via:
                ok_via[(i, j)] = (self.price(("v", i, j), self.via_shapes(i, j), net)
                                  if self.via_fits(i, j, net) else None)
            return ok_via[(i, j)]

        tx = [self.xs[n[1]] for n in targets]
        ty = [self.ys[n[2]] for n in targets]

        def h(n):
            if n[0] == "sink":
                return 0.0
            x, y = self.xs[n[1]], self.ys[n[2]]
            return min(abs(x - a) + abs(y - b) for a, b in zip(tx, ty)) / self.P

        dist, prev, heap = {}, {}, []
        cnt = itertools.count()
        for n, (c, br, key) in sorted(sources.items(), key=lambda kv: kv[0]):
            if br is not None:
                if node_cost(n) is None:
                    continue
                c = c + self.price(key, br, net) + node_cost(n)
            dist[n] = c
            heapq.heappush(heap, (c + h(n), next(cnt), n))
        done_t = set()
        while heap:
            f, _, n = heapq.heappop(heap)
            if n[0] == "sink":
                # a target reached with its bridge's price paid: the cheapest way in
                node, t = n[1], n[2]
                path = [node]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                path.reverse()
                return path, t
            d = dist[n]
            if f - h(n) > d + 1e-9:
                continue
            if n in targets and n not in done_t:
                done_t.add(n)
                for t in targets[n]:
                    heapq.heappush(heap, (d + t[2] + self.price(t[3], t[1], net), next(cnt),
                                          ("sink", n, t)))
            for m, c, step in self.neighbours(n):
                cn = node_cost(m)
                if cn is None:
                    continue
                if step[0] == "seg":
                    cs = seg_cost(step[1], step[2], step[3])
                else:
                    cs = via_cost(step[1], step[2])
                if cs is None:
                    continue
                nd = d + c + cn + cs
                if nd < dist.get(m, 1e18):
                    dist[m] = nd
                    prev[m] = n
                    heapq.heappush(heap, (nd + h(m), next(cnt), m))
        return None

    def close_notches(self, rounds: int = 6) -> bool:
        """Fill same-net gaps and notches below the spacing rule (the search ignores them).
        Each fill must keep its distance to other nets; when one cannot, the net's wires there
        are fought over (notch_fail names the net and place)."""
        import klayout.db as kdb
        for _ in range(rounds):
            added = 0
            for L in (M1, M2):
                sp = self.space[L]
                per_net = {}
                for b, n in self.cv.of(LAYER[L]):
                    per_net.setdefault(n, []).append(b)
                for n, items in self.routed.items():
                    per_net.setdefault(n, []).extend(b for l, b, _ in items if l == L)
                for net, boxes in sorted(per_net.items(), key=lambda kv: str(kv[0])):
                    if net is None or not boxes:
                        continue
                    reg = kdb.Region([kdb.Box(b.x0, b.y0, b.x1, b.y1) for b in boxes]).merged()
                    errs = list(reg.isolated_check(sp).each()) + list(reg.notch_check(sp).each())
                    if L == M1:
                        half = self.wide_w // 2
                        wide = reg.sized(-half).sized(half)   # parts wider than M1.e's width
                        if not wide.is_empty():
                            errs += [e for e in reg.separation_check(wide, self.wide_s).each()
                                     if e.distance() > 0]
                    fills = [_gap_fill(ep) for ep in errs]
                    # a neck narrower than the layer's minimum width (two pads meeting at an
                    # offset) is widened across itself
                    w = self.wire[L]
                    for ep in reg.width_check(w).each():
                        bb = ep.bbox()
                        if bb.width() < w:
                            d = (w - bb.width() + 1) // 2
                            bb = bb.enlarged(d, 0)
                        if bb.height() < w:
                            d = (w - bb.height() + 1) // 2
                            bb = bb.enlarged(0, d)
                        fills.append(Box(bb.left // 5 * 5, bb.bottom // 5 * 5,
                                         -(-bb.right // 5) * 5, -(-bb.top // 5) * 5))
                    for fill in fills:
                        if not self.clear(L, fill, net):
                            near = [k for b, n, k in self._near(self.rindex, L, fill)
                                    if n == net and b.dist(fill) < sp]
                            self.notch_fail = (L, net, fill, None,
                                               near[0] if near else ("n", L, 0, 0))
                            return False
                        self._add(net, [(L, fill, ("f", L, fill))])
                        added += 1
            if not added:
                return True
        return False

def _area_variants(b: Box, area_nm2_um: int):
    """b grown to the minimum area along its long side: centred, then to either end."""
    need = area_nm2_um * 1000        # nm(um2) gave um2*1000; make nm2
    if b.w * b.h >= need:
        return [b]
    out = []
    if b.w >= b.h:
        L = -(-need // b.h)
        L = -(-L // 10) * 10
        d = L - b.w
        out = [Box(b.x0 - d // 2, b.y0, b.x1 + d - d // 2, b.y1), Box(b.x0, b.y0, b.x1 + d, b.y1),
               Box(b.x0 - d, b.y0, b.x1, b.y1)]
    else:
        L = -(-need // b.w)
        L = -(-L // 10) * 10
        d = L - b.h
        out = [Box(b.x0, b.y0 - d // 2, b.x1, b.y1 + d - d // 2), Box(b.x0, b.y0, b.x1, b.y1 + d),
               Box(b.x0, b.y0 - d, b.x1, b.y1)]
    return out


def _gap_fill(ep) -> Box:
    """The metal that closes a space/notch error, snapped outward to the 5 nm grid."""
    b = _gap_fill_raw(ep)
    return Box(b.x0 // 5 * 5, b.y0 // 5 * 5, -(-b.x1 // 5) * 5, -(-b.y1 // 5) * 5)


def _gap_fill_raw(ep) -> Box:
    """The facing overlap of two parallel edges, or the box between two corners."""
    a, b = ep.first, ep.second
    bb = ep.bbox()
    if a.dy() == 0 and b.dy() == 0:
        lo = max(min(a.x1, a.x2), min(b.x1, b.x2))
        hi = min(max(a.x1, a.x2), max(b.x1, b.x2))
        if hi > lo:
            return Box(lo, bb.bottom, hi, bb.top)
    if a.dx() == 0 and b.dx() == 0:
        lo = max(min(a.y1, a.y2), min(b.y1, b.y2))
        hi = min(max(a.y1, a.y2), max(b.y1, b.y2))
        if hi > lo:
            return Box(bb.left, lo, bb.right, hi)
    return Box(bb.left, bb.bottom, bb.right, bb.top)


def _thin(vals, keep: int) -> list:
    """Sorted values with any closer than ``keep`` to the previous one kept out."""
    out = []
    for v in sorted(vals):
        if not out or v - out[-1] >= keep:
            out.append(v)
    return out


def _lines(uniform, extra, keep):
    extra = sorted(extra)
    out = set(extra)
    for u in uniform:
        if all(abs(u - e) >= keep for e in extra):
            out.add(u)
    return sorted(out)


def _across(a: int, b: int, pad: int) -> list:
    """Cut centres across a terminal [a, b] for a via pad ``pad`` wide: the middle, and when
    the terminal is thinner than the pad, the two positions flush with its sides."""
    c = (a + b) // 10 * 5
    if b - a >= pad:
        return [c]
    lo = (a + pad // 2) // 5 * 5
    hi = -(-(b - pad // 2) // 5) * 5
    return sorted({c, lo, hi}, key=lambda x: (abs(x - c), x))


def is_wide(b: Box, r: Rules) -> bool:
    """Metal1 that M1.e's wider spacing applies beside (its width and run from the deck)."""
    return min(b.w, b.h) > nm(r.m1_wide_w) and max(b.w, b.h) > nm(r.m1_wide_run)


def _dedupe(items: list) -> list:
    seen, out = set(), []
    for L, b, k in items:
        if (L, b) not in seen:
            seen.add((L, b))
            out.append((L, b, k))
    return out


def _merged_terminals(boxes: list) -> list:
    """Terminals that touch (a rail and its strap, a tap under a rail) are one terminal."""
    parent = list(range(len(boxes)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for i, a in enumerate(boxes):
        for j in range(i):
            if a.touches(boxes[j]) and (min(a.x1, boxes[j].x1) > max(a.x0, boxes[j].x0) or
                                        min(a.y1, boxes[j].y1) > max(a.y0, boxes[j].y0)):
                parent[find(i)] = find(j)
    out: dict = {}
    for i, b in enumerate(boxes):
        out.setdefault(find(i), []).append(b)
    return [out[k] for k in sorted(out)]


def rail_straps(cv: Canvas, r: Rules) -> dict:
    """Straight Metal1 straps, M1.a wide, from terminals of a rail's net to that rail, where one
    fits with M1.b (M1.e beside wide metal) to everything else: {net: [Box]}."""
    rails = {}
    for net, ts in cv.terminals.items():
        for t in ts:
            if t.x0 <= 0 and t.x1 >= cv.W:
                rails.setdefault(net, []).append(t)
    others = [(b, n) for b, n in cv.of("Metal1")]
    sp, wide, w = nm(r.m1_s), nm(r.m1_wide_s), nm(r.m1_w)
    out: dict = {}

    def clear(s, net):
        for b, n in others + [(x, m) for m, xs in out.items() for x in xs]:
            if n == net:
                continue
            need = wide if is_wide(b, r) else sp
            if s.dist(b) < need:
                return False
        return True
    for net, rs in sorted(rails.items()):
        for t in sorted(cv.terminals[net], key=lambda b: (b.x0, b.y0)):
            if any(t.touches(rb) for rb in rs) or (t.x0 <= 0 and t.x1 >= cv.W):
                continue
            # a strap M1.a wide at the terminal's middle, else at either end
            c = (t.x0 + t.x1) // 2 // 5 * 5
            xs = [c] if t.w <= w else [c, t.x0 + w // 2, t.x1 - w // 2]
            best = None
            for x in xs:
                x0 = max(t.x0, x - w // 2)
                x1 = x0 + min(w, t.w) if t.w < w else x0 + w
                for rb in rs:
                    if rb.y1 <= t.y0:
                        s = Box(x0, rb.y1 - 1, x1, t.y0 + 1)
                    elif rb.y0 >= t.y1:
                        s = Box(x0, t.y1 - 1, x1, rb.y0 + 1)
                    else:
                        continue
                    if clear(s, net) and (best is None or s.h < best.h):
                        best = s
                if best is not None:
                    break
            if best is not None:
                out.setdefault(net, []).append(best)
    return out


def choose_stripes(cv: Canvas, nets: list, rails_y: list, keep: int,
                   fixed: tuple = ()) -> dict:
    """A Metal3 stripe y for each supply that is not a rail: ``fixed`` (the family's ys, in the
    order of the supplies) where given, else the median of its terminals moved to keep ``keep``
    from every rail (the block's power grid straps over it)."""
    out = {}
    nets = [n for n in nets if cv.terminals.get(n)]
    if fixed:
        if len(nets) > len(fixed):
            raise RouteError(f"{cv.name}: {len(nets)} supplies off the rails, and the family "
                             f"convention has stripe places for {len(fixed)}", nets[-1])
        return {net: y for net, y in zip(nets, fixed)}
    for net in nets:
        ts = cv.terminals[net]
        ys = sorted((t.y0 + t.y1) // 2 for t in ts)
        y = ys[len(ys) // 2]
        lo_hi = sorted(rails_y)
        bands = [(a + keep, b - keep) for a, b in zip(lo_hi, lo_hi[1:]) if b - a >= 2 * keep]
        if not bands:
            raise RouteError(f"{cv.name}: no room for a {net} stripe {keep / 1000:g} um off the "
                             f"rails", net)
        y = min((min(max(y, a), b) for a, b in bands), key=lambda c: abs(c - y))
        out[net] = y // 5 * 5
    return out


def pin_pads(cv: Canvas, r: Rules, nets: list) -> dict:
    """A net whose Metal1 is one small island (a gate pad that is a pin) grows to the minimum
    area before routing, where the router can still keep clear of it: {net: [Box]}.  Of the
    legal growths by the least metal, the one with the most room to other nets' Metal1 is
    taken (_room), so the pad grows into free space, not into the gap a wire could pass
    through."""
    out = {}
    sp, wide = nm(r.m1_s), nm(r.m1_wide_s)
    amin = int(round(r.m1_area * 1e6))
    for net in nets:
        groups = _merged_terminals(cv.terminals.get(net, []))
        if len(groups) != 1:
            continue
        (g,) = groups
        bb = g[0]
        for b in g[1:]:
            bb = bb.bbox(b)
        if bb.w * bb.h >= amin:
            continue
        others = [(b, wide if is_wide(b, r) else sp) for b, n in cv.of("Metal1") if n != net]
        best = None
        for nb in growths(bb, amin - bb.w * bb.h):
            if nb.x0 < sp // 2 or nb.x1 > cv.W - sp // 2 or nb.y0 < 0 or nb.y1 > cv.H:
                continue
            room = _room(nb, others, cv.W)
            if room[0] < 0:
                continue
            size = nb.w * nb.h
            if best is None or size < best[0] or (size == best[0] and room > best[1]):
                best = (size, room, nb)
        if best is not None:
            out[net] = [best[2]]
    return out


def _room(b: Box, others: list, far: int, n: int = 3) -> tuple:
    """How much room a box leaves: its clearance past the needed spacing to the nearest other
    shapes, nearest first (compared as a whole, the second nearest breaks a tie)."""
    return tuple(sorted(b.dist(o) - need for o, need in others)[:n]) + (far,) * n


def landing_size(r: Rules, layer: str = "Metal1") -> tuple[int, int]:
    """A Via1 landing, (across, along): V1.a with the layer's short enclosure on two opposite
    sides and its long one on the other two (the deck's V1.c/V1.c1 on Metal1, Vn.c/Vn.c1 on
    Metal2)."""
    short, long_ = (r.v1_enc, r.v1_enc2) if layer == "Metal1" else (r.vn_enc, r.vn_enc2)
    return nm(r.v1_w + 2 * short), nm(r.v1_w + 2 * long_)


def pin_keep(r: Rules) -> int:
    """How far the cell's Metal2 of another net keeps from a pin: a Via1's Metal2 landing along
    its long side plus Mn.b, so a block router's via lands anywhere on it."""
    return landing_size(r, "Metal2")[1] + nm(r.m2_s)


def holds(b: Box, a: int, c: int) -> bool:
    """b holds an a x c box one way or the other."""
    return (b.w >= a and b.h >= c) or (b.w >= c and b.h >= a)


def landings(cv: Canvas, r: Rules, nets: list) -> dict:
    """One Via1 landing per signal pin on its net's Metal1: {net: (spot, added or None)}.

    A terminal that holds a landing gives it (its middle); else a landing box is added over a
    terminal where it keeps M1.b (M1.e beside wide metal) from other nets' Metal1 and half of
    M1.b from the side edges, of those the one with the most room (_room: the pad grows into
    free space)."""
    a, c = landing_size(r)
    sp, wide = nm(r.m1_s), nm(r.m1_wide_s)
    out = {}
    for net in nets:
        ts = sorted(cv.terminals.get(net, []), key=lambda t: (t.x0, t.y0, t.x1, t.y1))
        inside = [t for t in ts if holds(t, a, c)]
        if inside:
            t = max(inside, key=lambda t: t.w * t.h)
            w, h = (a, c) if t.w >= a and t.h >= c else (c, a)
            x, y = (t.cx - w // 2) // 5 * 5, (t.cy - h // 2) // 5 * 5
            out[net] = (Box(x, y, x + w, y + h), None)
            continue
        others = [(o, wide if is_wide(o, r) else sp) for o, n in cv.of("Metal1") if n != net]
        best = None
        for t in ts:
            for w, h in ((a, c), (c, a)):
                for x in sorted({t.cx - w // 2, t.x0, t.x1 - w}):
                    for y in sorted({t.cy - h // 2, t.y0, t.y1 - h}):
                        x5, y5 = x // 5 * 5, y // 5 * 5
                        b = Box(x5, y5, x5 + w, y5 + h)
                        if b.x0 < sp // 2 or b.x1 > cv.W - sp // 2 or b.y0 < 0 or b.y1 > cv.H:
                            continue
                        room = _room(b, others, cv.W)
                        if room[0] >= 0 and (best is None or room > best[0]):
                            best = (room, b)
        if best is None:
            raise RouteError(f"{cv.name}: pin {net} has no room for a Via1 landing "
                             f"({a / 1000:g} x {c / 1000:g} um) on its Metal1", net)
        out[net] = (best[1], best[1])
    return out


def route(cv: Canvas, r: Rules, pitch: int, stripes: dict, progress=None,
          pins: tuple = (), layers: tuple = ("Metal1", "Metal2")) -> Routes:
    """Route every net of ``cv`` (rails first by strap, then the maze, supplies with stripes to
    their stripes); RouteError names the net that could not be routed.  ``pins``: signal pins,
    whose lone gate pads grow to the minimum area first, after each got a Via1 landing; where
    the cell routes in Metal2, other nets' Metal2 keeps pin_keep from each landing."""
    straps = rail_straps(cv, r)
    work = cv.copy()
    for net, bs in straps.items():
        for b in bs:
            work.terminal(net, b)
    spots = landings(work, r, list(pins))
    for net, (spot, added) in spots.items():
        if added is not None:
            work.terminal(net, added)
            straps.setdefault(net, []).append(added)
    keepout = ({n: s.grown(pin_keep(r)) for n, (s, _) in spots.items()}
               if "Metal2" in layers else {})
    grown = pin_pads(work, r, list(pins))
    for net, bs in grown.items():
        for b in bs:
            work.terminal(net, b)
    for net, bs in grown.items():
        straps.setdefault(net, [])
        straps[net] = list(straps[net]) + bs
    rt = Router(work, r, pitch=pitch, stripes=stripes, progress=progress,
                layers=tuple(k for k, name in LAYER.items() if name in layers), keepout=keepout)
    nets = sorted(work.terminals, key=lambda n: (len(_merged_terminals(work.terminals[n])) < 2,
                                                 -len(work.terminals[n]), n))
    res = rt.route_all(nets)
    wires = {n: tuple(v) for n, v in res.wires.items()}
    for net, bs in straps.items():
        wires[net] = tuple(("Metal1", b) for b in bs) + tuple(
            (_LAYER_NAME.get(l, l), b) for l, b in wires.get(net, ()))
    for net in list(wires):
        if net not in straps:
            wires[net] = tuple((_LAYER_NAME.get(l, l), b) for l, b in wires[net])
    return Routes(wires=wires, drops=res.drops, stripes=res.stripes, order=res.order,
                  straps={n: tuple(v) for n, v in straps.items()})
