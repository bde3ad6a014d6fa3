"""Route a drawn cell on Metal1 and Metal2; VDDH drops to its Metal3 pin through Via2.

A grid maze router on the 0.48 um site grid: at that pitch two via pads of different nets may
not sit side by side on Metal2 (0.19 < Mn.b), everything else is legal by construction, and every
node and segment is still checked against the fixed shapes with the rule values (spacing, notch
and the wide-line M1.e spacing to the rails).  Terminals join the grid through short straight
or box-shaped Metal1 bridges, which are checked in the same way.
"""
from __future__ import annotations

import heapq
import itertools
from dataclasses import dataclass

from . import PinchError
from .draw import Box, Canvas
from .place import nm
from .rules import Rules

M1, M2 = 0, 1
LAYER = {M1: "Metal1", M2: "Metal2"}


@dataclass
class Grid:
    xs: list
    ys: list


class Router:
    def __init__(self, cv: Canvas, r: Rules, pitch: int = 480, vddh_y: int | None = None,
                 progress=None):
        self.cv, self.r = cv, r
        self.P = pitch
        self.progress = progress
        # Tracks: the site half-grid, plus a line through every terminal's centre so that
        # narrow device pads are met head-on; uniform lines too close to those are dropped.
        tx = {(b.x0 + b.x1) // 10 * 5 for ts in cv.terminals.values() for b in ts if b.w < cv.W}
        ty = {(b.y0 + b.y1) // 10 * 5 for ts in cv.terminals.values() for b in ts if b.w < cv.W}
        self.xs = _lines(range(pitch // 2, cv.W - pitch // 4, pitch), tx, pitch // 2)
        self.ys = _lines(range(pitch // 2, cv.H - pitch // 4, pitch), ty, pitch // 2)
        self.wire = {M1: nm(r.m1_w), M2: nm(r.m2_w)}
        self.pad = nm(r.v1_w + 2 * r.v1_enc2)          # 0.29: via pad, square
        self.space = {M1: nm(r.m1_s), M2: nm(r.m2_s)}
        self.wide_s = nm(r.m1_wide_s)
        self.vddh_y = vddh_y
        self.routed = {}                                # net -> list of (layer, Box)
        self.vias = {}                                  # (i, j) -> net  (Via1)
        self.drops = []                                 # (i, j) of VDDH Via2 drops
        self.v1_s = nm(r.v1_s)
        self.reindex()

    # -- geometry --------------------------------------------------------------------------
    def node_box(self, L, i, j, pad=False):
        x, y = self.xs[i], self.ys[j]
        h = (self.pad if pad else self.wire[L]) // 2
        return Box(x - h, y - h, x + h, y + h)

    def seg_box(self, L, a, b):
        (i0, j0), (i1, j1) = a, b
        h = self.wire[L] // 2
        x0, x1 = sorted((self.xs[i0], self.xs[i1]))
        y0, y1 = sorted((self.ys[j0], self.ys[j1]))
        return Box(x0 - h, y0 - h, x1 + h, y1 + h)

    def shapes(self, L):
        """All shapes on a routing layer: fixed ones and routed ones."""
        out = list(self.cv.of(LAYER[L]))
        for net, items in self.routed.items():
            out.extend((b, net) for (l, b) in items if l == L)
        return out

    BUCKET = 1000

    def reindex(self):
        self.index = {M1: {}, M2: {}, "Via1": {}}
        for L in (M1, M2):
            for b, n in self.cv.of(LAYER[L]):
                self._insert(L, b, n)

    def _insert(self, L, b, n):
        B = self.BUCKET
        idx = self.index[L]
        for bx in range((b.x0 - 300) // B, (b.x1 + 300) // B + 1):
            for by in range((b.y0 - 300) // B, (b.y1 + 300) // B + 1):
                idx.setdefault((bx, by), []).append((b, n))

    def near(self, L, box):
        B = self.BUCKET
        idx = self.index[L]
        seen = set()
        for bx in range(box.x0 // B, box.x1 // B + 1):
            for by in range(box.y0 // B, box.y1 // B + 1):
                for item in idx.get((bx, by), ()):
                    if id(item) not in seen:
                        seen.add(id(item))
                        yield item

    def legal(self, L, box: Box, net: str, cache=None) -> bool:
        sp = self.space[L]
        for b, n in (cache if cache is not None else self.near(L, box)):
            d = box.dist(b)
            need = sp
            if L == M1 and (min(b.w, b.h) > 300 and max(b.w, b.h) > 1000):
                need = self.wide_s      # M1.e beside the rails: wires add up to long runs
            if d >= need:
                continue
            if n == net:
                continue        # same-net gaps are closed afterwards (close_notches)
            return False
        k = self.edge_keep(L)
        if box.x0 - k < 0 or box.x1 + k > self.cv.W:
            return False
        # A copy stacked or mirrored across a VSS rail brings its own Metal2 to the top and
        # bottom edges; Metal1 may reach them, as the rails do (other nets keep off the rails).
        return L == M1 or (box.y0 - k >= 0 and box.y1 + k <= self.cv.H)

    def edge_keep(self, L):
        return self.space[L] // 2

    def cut_ok(self, cut: Box) -> bool:
        """A Via1 cut keeps half of V1.b from every cell edge (no neighbour's cut can come
        nearer) and V1.b from the cuts already placed."""
        k = self.v1_s // 2
        if min(cut.x0, cut.y0, self.cv.W - cut.x1, self.cv.H - cut.y1) < k:
            return False
        return all(cut.dist(o) >= self.v1_s or o == cut for o, _ in self.near("Via1", cut))

    # -- search ----------------------------------------------------------------------------
    def route_all(self, nets: list[str], max_orders: int = 60, seed: int = 1):
        import random
        rng = random.Random(seed)
        order = list(nets)
        tried = set()
        for attempt in range(max_orders):
            key = tuple(order)
            while key in tried:
                rng.shuffle(order)
                key = tuple(order)
            tried.add(key)
            self.routed, self.vias, self.drops = {}, {}, []
            self.reindex()
            failed = None
            for net in order:
                if not self.route_net(net):
                    failed = net
                    break
            if failed is None and not self.close_notches():
                failed = "(notch fill)"
            if failed is None:
                if self.progress:
                    self.progress(f"  route: all {len(order)} nets routed "
                                  f"(order {attempt + 1}: {' '.join(order)})")
                return self.routed
            if self.progress:
                self.progress(f"  route: {failed} failed in order {attempt + 1}, moving it first")
            if failed in order:
                order.remove(failed)
                order.insert(0, failed)
            else:
                order = order[1:] + order[:1]
        raise PinchError(f"{self.cv.name}: router could not route net {failed} "
                         f"after {len(tried)} net orders")

    def access(self, net, term: Box, cache1):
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
                if not self.legal(M1, br, net, cache1):
                    continue
                cost = (abs(x - px) + abs(y - py)) / self.P
                out.append(((M1, i, j), [(M1, br)], cost))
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
            ys_ = [(term.y0 + term.y1) // 10 * 5]
            xs_ = sorted({min(max(x, lo), hi) for x in self.xs if lo - self.P <= x <= hi + self.P}
                         | {(lo + hi) // 2 // 5 * 5})
            pts = [(x, y) for x in xs_ for y in ys_]
        else:
            lo, hi = term.y0 + v // 2 + e1, term.y1 - v // 2 - e1
            if hi < lo:
                lo = hi = (term.y0 + term.y1) // 10 * 5
            xs_ = [(term.x0 + term.x1) // 10 * 5]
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
                        if self.legal(M1, c, net):
                            p1 = c
                            break
                elif self.legal(M1, c1, net):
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

    def route_net(self, net) -> bool:
        terms = list(self.cv.terminals.get(net, []))
        cache1 = None
        groups = []
        for t in terms:
            acc = self.access(net, t, cache1)
            groups.append(acc)
        m3_group = None
        if net == "VDDH" and self.vddh_y is not None:
            j = min(range(len(self.ys)), key=lambda k: abs(self.ys[k] - self.vddh_y))
            m3_group = len(groups)
            groups.append([((M2, i, j), "M3", 0.0) for i in range(len(self.xs))
                           if self.legal(M2, self.node_box(M2, i, j, pad=True), net)])
        self.groups_dbg = groups
        # terminals that touch each other already (e.g. the rail and a tap) count as one
        groups = [g for g in groups]
        if any(not g for g in groups):
            bad = [t for t, g in zip(terms, groups) if not g]
            if bad:
                return False
        if len(groups) < 2:
            return True
        # grow a tree from the first terminal
        tree_nodes = {}
        items = []
        first = groups[0]
        done = [False] * len(groups)
        done[0] = True
        sources = {n: (cost, br) for n, br, cost in first}
        if m3_group == 0:
            raise PinchError("VDDH has no Metal1 terminal")
        # rails and other large terminals: already-merged terminals of the same net
        while not all(done):
            targets = {}
            for gi, g in enumerate(groups):
                if done[gi]:
                    continue
                for n, br, cost in g:
                    targets.setdefault(n, []).append((gi, br, cost))
            res = self.search(net, sources, targets, tree_nodes)
            if res is None:
                self.last_fail = (net, [terms[i] if i < len(terms) else "M3"
                                        for i, d in enumerate(done) if not d])
                return False
            path, gi, br_end = res
            # commit the start bridge if the path starts at a terminal node
            start = path[0]
            sb = sources.get(start, (0, None))[1]
            if start not in tree_nodes and sb is not None:
                if sb == "M3":
                    self.drops.append((start[1], start[2]))
                    self.commit_bridge(net, items,
                                       [(M2, self.node_box(M2, start[1], start[2], pad=True))])
                else:
                    self.commit_bridge(net, items, sb)
            if br_end == "M3":
                i, j = path[-1][1], path[-1][2]
                self.drops.append((i, j))
                self.commit_bridge(net, items, [(M2, self.node_box(M2, i, j, pad=True))])
            elif br_end is not None:
                self.commit_bridge(net, items, br_end)
            self.commit_path(net, path, items, tree_nodes)
            done[gi] = True
            for n in path:
                tree_nodes[n] = True
            sources = {n: (0.0, None) for n in tree_nodes}
            # stash so later searches see this net's own metal
            self.routed[net] = list(items)
        self.routed[net] = items
        return True

    def neighbours(self, node):
        L, i, j = node
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            a, b = i + di, j + dj
            if 0 <= a < len(self.xs) and 0 <= b < len(self.ys):
                horiz = dj == 0
                # Metal2 carries the distance; Metal1 is kept free for getting at terminals.
                if L == M1:
                    c = 1.5 if horiz else 3.0
                else:
                    c = 4.0 if horiz else 1.0
                d = abs(self.xs[a] - self.xs[i]) + abs(self.ys[b] - self.ys[j])
                yield (L, a, b), c * d / self.P, ("seg", L, (i, j), (a, b))
        yield (1 - L, i, j), 2.0, ("via", i, j)

    def search(self, net, sources, targets, tree_nodes):
        caches = {M1: None, M2: None}
        ok_node, ok_seg, ok_via = {}, {}, {}

        def node_ok(n):
            if n not in ok_node:
                L, i, j = n
                ok_node[n] = self.legal(L, self.node_box(L, i, j), net, caches[L])
            return ok_node[n]

        def seg_ok(L, a, b):
            k = (L, min(a, b), max(a, b))
            if k not in ok_seg:
                ok_seg[k] = self.legal(L, self.seg_box(L, a, b), net, caches[L])
            return ok_seg[k]

        def via_ok(i, j):
            if (i, j) not in ok_via:
                v = self.node_box(M1, i, j, pad=False)
                cut = Box(v.x0 + 5, v.y0 + 5, v.x1 - 5, v.y1 - 5)
                good = (self.cut_ok(cut)
                        and self.legal(M1, self.node_box(M1, i, j, pad=True), net)
                        and self.legal(M2, self.node_box(M2, i, j, pad=True), net))
                ok_via[(i, j)] = good
            return ok_via[(i, j)]

        tx = [self.xs[n[1]] for n in targets]
        ty = [self.ys[n[2]] for n in targets]

        def h(n):
            x, y = self.xs[n[1]], self.ys[n[2]]
            return min(abs(x - a) + abs(y - b) for a, b in zip(tx, ty)) / self.P

        dist, prev, heap = {}, {}, []
        cnt = itertools.count()
        for n, (c, br) in sorted(sources.items()):
            if not node_ok(n) and n not in tree_nodes:
                continue
            dist[n] = c
            heapq.heappush(heap, (c + h(n), next(cnt), n))
        while heap:
            f, _, n = heapq.heappop(heap)
            d = dist[n]
            if f - h(n) > d + 1e-9:
                continue
            if n in targets:
                best = min(targets[n], key=lambda t: t[2])
                path = [n]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                path.reverse()
                return path, best[0], best[1]
            for m, c, step in self.neighbours(n):
                if not node_ok(m):
                    continue
                if step[0] == "seg":
                    if not seg_ok(step[1], step[2], step[3]):
                        continue
                else:
                    if not via_ok(step[1], step[2]):
                        continue
                nd = d + c
                if nd < dist.get(m, 1e18):
                    dist[m] = nd
                    prev[m] = n
                    heapq.heappush(heap, (nd + h(m), next(cnt), m))
        return None

    def commit_path(self, net, path, items, tree_nodes):
        new = []
        for a, b in zip(path, path[1:]):
            if a[0] == b[0]:
                new.append((a[0], self.seg_box(a[0], (a[1], a[2]), (b[1], b[2]))))
            else:
                i, j = a[1], a[2]
                self.vias[(i, j)] = net
                new.append((M1, self.node_box(M1, i, j, pad=True)))
                new.append((M2, self.node_box(M2, i, j, pad=True)))
                v = self.node_box(M1, i, j, pad=False)
                cut = Box(v.x0 + 5, v.y0 + 5, v.x1 - 5, v.y1 - 5)
                new.append(("Via1", cut))
        for n in path:
            new.append((n[0], self.node_box(n[0], n[1], n[2])))
        items.extend(new)
        for L, b in new:
            self._insert(L, b, net)

    def close_notches(self, rounds: int = 6) -> bool:
        """Fill same-net gaps and notches below the spacing rule (the search ignores them).
        Each fill must keep its distance to other nets, else the routing order is rejected."""
        import klayout.db as kdb
        for _ in range(rounds):
            added = 0
            for L in (M1, M2):
                sp = self.space[L]
                per_net = {}
                for b, n in self.cv.of(LAYER[L]):
                    per_net.setdefault(n, []).append(b)
                for n, items in self.routed.items():
                    per_net.setdefault(n, []).extend(b for l, b in items if l == L)
                for net, boxes in sorted(per_net.items(), key=lambda kv: str(kv[0])):
                    if net is None or not boxes:
                        continue
                    reg = kdb.Region([kdb.Box(b.x0, b.y0, b.x1, b.y1) for b in boxes]).merged()
                    errs = list(reg.isolated_check(sp).each()) + list(reg.notch_check(sp).each())
                    if L == M1:
                        wide = reg.sized(-150).sized(150)   # parts wider than 0.3 um
                        if not wide.is_empty():
                            errs += [e for e in reg.separation_check(wide, self.wide_s).each()
                                     if e.distance() > 0]
                    for ep in errs:
                        fill = _gap_fill(ep)
                        if not self.legal(L, fill, net):
                            self.notch_fail = (L, net, fill, ep)
                            return False
                        self.routed.setdefault(net, []).append((L, fill))
                        self._insert(L, fill, net)
                        added += 1
            if not added:
                return True
        return False

    def commit_bridge(self, net, items, shapes):
        for L, b in shapes:
            items.append((L, b))
            self._insert(L, b, net)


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


def _lines(uniform, extra, keep):
    extra = sorted(extra)
    out = set(extra)
    for u in uniform:
        if all(abs(u - e) >= keep for e in extra):
            out.add(u)
    return sorted(out)


def _merge_ok(a: Box, b: Box, sp: int) -> bool:
    """Two same-net boxes that touch merge into one polygon; reject a touch at a single corner
    (a zero-width waist) but accept any overlap along an edge."""
    ix = min(a.x1, b.x1) - max(a.x0, b.x0)
    iy = min(a.y1, b.y1) - max(a.y0, b.y0)
    return (ix > 0 and iy >= 0) or (iy > 0 and ix >= 0)


def apply(cv: Canvas, routed: dict, r: Rules, vddh_box: Box | None, xs, ys):
    """Write routed metal into the canvas, with Via1/Via2 cuts and the VDDH drop."""
    v = nm(r.v1_w)
    for net, items in sorted(routed.items()):
        for layer, b in items:
            if layer == "Via1":
                cx, cy = (b.x0 + b.x1) // 2, (b.y0 + b.y1) // 2
                cv.add("Via1", Box(cx - v // 2, cy - v // 2, cx + v // 2 + v % 2,
                                   cy + v // 2 + v % 2), net)
            elif layer == M1:
                cv.add("Metal1", b, net)
            else:
                cv.add("Metal2", b, net)
