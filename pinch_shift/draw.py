"""draw: the geometry of a placement: the kit row frame, wells, implants, ThickGateOx, and every
block's Activ, gates, pads and contacts, with the net each shape carries.

Drawing uses klayout.db boxes (geom.Canvas) rather than PDKMaster's layouter: the floorplan
stacks gates along both axes against the kit's rails, which PDKMaster's MOSFET layouter does not
produce (see README); every dimension is still a rule value or a measure of the kit's rows.
"""
from __future__ import annotations

from .floorplan import Floorplan, Region, pad_geometry
from .fold import contact_depth, tap_depth
from .frame import Frame
from .geom import Box, Canvas, nm, uv_box
from .netlist import Netlist
from .place import Placed, Placement
from .rules import Rules


def contacts_across(v0: int, v1: int, r: Rules) -> list[int]:
    """Lower edges (v) of a centred row of contacts across an Activ depth [v0, v1]."""
    w, s, e = nm(r.cnt_w), nm(r.cnt_s), nm(r.cnt_act_enc)
    n = max(1, (v1 - v0 - 2 * e + s) // (w + s))
    total = n * w + (n - 1) * s
    start = v0 + (v1 - v0 - total) // 2
    start -= start % 5
    return [start + i * (w + s) for i in range(n)]


def contact_far(v0: int, v1: int, pad: int, r: Rules) -> list[int]:
    """The lower edge (v) of one contact at the far edge of an Activ depth [v0, v1], away from
    the pad line (pad +1: the pads are on the +v side)."""
    w, e = nm(r.cnt_w), nm(r.cnt_act_enc)
    c = v0 + e if pad > 0 else v1 - e - w
    return [-(-c // 5) * 5 if pad > 0 else c // 5 * 5]


class _Drawer:
    def __init__(self, p: Placement, nl: Netlist, r: Rules, fr: Frame, far: bool = False):
        self.p, self.nl, self.r, self.fr = p, nl, r, fr
        self.far = far
        self.fp: Floorplan = p.floorplan
        self.cv = Canvas(p.name, p.W, p.H)
        self.cw, self.ce = nm(r.cnt_w), nm(r.cnt_act_enc)
        self.m1e = nm(r.m1_cnt_enc)
        self.pg = pad_geometry(r)
        self.regions = {g.name: g for g in self.fp.regions}
        self.rail = nl.spec.rail if nl.spec is not None else "VDD"
        self.ground = nl.spec.ground[0] if nl.spec is not None else "VSS"

    # ---------------------------------------------------------------- coordinates
    def _v(self, g: Region, depth: int) -> tuple[int, int]:
        """v-range of an Activ ``depth`` deep against the pad line of region g."""
        P = self.p.P[g.name]
        return (P - depth, P) if g.pad > 0 else (P, P + depth)

    def _pad_v(self, g: Region, a: int, b: int) -> tuple[int, int]:
        """v-range [P + a, P + b] on the pad side of g."""
        P = self.p.P[g.name]
        return (P + a, P + b) if g.pad > 0 else (P - b, P - a)

    def box(self, g: Region, u0, u1, v0, v1) -> Box:
        return uv_box(g.axis, u0, u1, v0, v1)

    # ---------------------------------------------------------------- the frame
    def frame(self):
        cv, fr, fp, W, H = self.cv, self.fr, self.fp, self.p.W, self.p.H
        rail_h = nm(fr.rail_w / 2)
        cw = self.cw
        site = nm(fr.site_w)
        cv.add("prBoundary", Box(0, 0, W, H))
        rails = [(0, self.ground), (H, self.ground if fp.rows == 2 else self.rail)]
        if fp.rows == 2:
            rails.append((H // 2, self.rail))
        for y, net in rails:
            cv.terminal(net, Box(0, y - rail_h, W, y + rail_h), merge=True)
        ta0, ta1 = nm(fr.tap_act[0]), nm(fr.tap_act[1])
        tp0, tp1 = nm(fr.tap_psd[0]), nm(fr.tap_psd[1])
        po = nm(fr.psd_over)
        for y, net in rails:
            if net != self.ground:
                continue
            cv.add("Activ", Box(0, y + ta0, W, y + ta1), net, merge=True)
            cv.add("pSD", Box(-po, y + tp0, W + po, y + tp1), merge=True)
            for xc in range(site // 2, W, site):
                cv.add("Cont", Box(xc - cw // 2, y - cw // 2, xc + cw // 2, y + cw // 2), net,
                       merge=True)

    def wells(self):
        cv, fr, fp, p, r = self.cv, self.fr, self.fp, self.p, self.r
        W, H = p.W, p.H
        row = nm(fr.row_h)
        po = nm(fr.psd_over)
        nw0, nw1 = nm(fr.nwell[0]), nm(fr.nwell[1])
        n0, n1 = nm(fr.ntap_act[0]), nm(fr.ntap_act[1])
        b0, b1 = nm(fr.psd_band[0]), nm(fr.psd_band[1])
        cw, site = self.cw, nm(fr.site_w)
        inner = nm(r.nw_enc_lv) - nm(r.psd_enc_act)
        for k, s in enumerate(fp.strips):
            X0, X1 = p.X[k], p.X[k + 1]
            at_l, at_r = X0 <= 0, X1 >= W
            if s.kind == "cmos":
                top = nw1 if fp.rows == 1 else H - nw0
                cv.add("NWell", Box(X0, nw0, X1, top), s.well, merge=True)
                t0, t1 = max(0, X0 + nm(r.nw_e)), min(W, X1 - nm(r.nw_e))
                tie = [(n0, n1)] if fp.rows == 1 else [(row + (n0 - row), row + (n1 - row))]
                for y0, y1 in tie:
                    cv.add("Activ", Box(t0, y0, t1, y1), s.well, merge=True)
                    yc = (y0 + y1) // 2
                    for xc in range(site // 2, W, site):
                        if xc - cw // 2 - self.ce >= t0 and xc + cw // 2 + self.ce <= t1:
                            cv.add("Cont", Box(xc - cw // 2, yc - cw // 2, xc + cw // 2,
                                               yc + cw // 2), s.well, merge=True)
                x0 = -po if at_l else X0 + inner
                x1 = W + po if at_r else X1 - inner
                bands = [(b0, b1)] if fp.rows == 1 else [(b0, b1), (H - b1, H - b0)]
                for y0, y1 in bands:
                    cv.add("pSD", Box(x0, y0, x1, y1), merge=at_l or at_r)
            elif s.kind == "well":
                if fp.rows == 1:
                    g = [g for g in fp.regions if g.strip == k and g.kind == "p"][0]
                    y0 = g.far_act - nm(r.nw_enc_hv if s.oxide == "thick" else r.nw_enc_lv)
                    y1 = g.near_hi + nm(r.nw_enc_hv if s.oxide == "thick" else r.nw_enc_lv)
                else:
                    y0 = nm(fr.tap_act[1]) + nm(r.nw_f)
                    y1 = H - y0
                cv.add("NWell", Box(X0, y0, X1, y1), s.well)

    def tgo(self):
        fp, p, r = self.fp, self.p, self.r
        if fp.tgo_y is None:
            return
        xs = []
        for b in p.blocks:
            g = self.regions[b.region]
            if not g.thick:
                continue
            if g.axis == "col":
                a0, a1 = self._v(g, b.block.ext)
                g0, g1 = self._v(g, b.block.W)
                xs += [a0 - nm(r.tgo_enc_act), g0 - nm(r.tgo_gate_enc),
                       a1 + nm(r.tgo_enc_act), g1 + nm(r.tgo_gate_enc)]
            else:
                xs += [b.u - nm(r.tgo_gate_enc), b.end + nm(r.tgo_gate_enc)]
        for gname, ut in p.taps:
            g = self.regions[gname]
            if g.thick and g.axis == "col":
                a0, a1 = self._v(g, tap_depth(r))
                xs += [a0 - nm(r.tgo_enc_act), a1 + nm(r.tgo_enc_act)]
        if xs:
            y0, y1 = fp.tgo_y
            self.cv.add("ThickGateOx", Box(min(xs), y0, max(xs), y1))

    # ---------------------------------------------------------------- blocks
    def blocks(self):
        p = self.p
        right_of = {a: (b, sd, cu) for a, b, sd, cu in p.shares}
        left_of = {b: (a, sd, cu) for a, b, sd, cu in p.shares}
        self.gate_marks = []          # (region, u centre, net, Placed, k)
        for b in p.blocks:
            g = self.regions[b.region]
            self._block(g, b, left_of.get(b.device), right_of.get(b.device))
        for gname, ut in p.taps:
            self._tap(self.regions[gname], ut)
        self._psd()

    def _sd(self, g: Region, u0: int, u1: int, dl: int, dr: int, net: str, cu: int | None):
        """One SD region [u0, u1] between gates (or a gate and the block end): Activ as deep as
        the gate beside it (``dl`` left, ``dr`` right; a step Gat.d from the narrower gate),
        widened to one contact's depth at a dog-bone's contact, and its contact row at cu."""
        r, cv = self.r, self.cv
        depth = contact_depth(r)
        gd = nm(r.poly_act_s)
        if dl == dr or u1 - u0 < 2 * gd:
            cv.add("Activ", self.box(g, u0, u1, *self._v(g, max(dl, dr))), None)
        elif dl < dr:
            cv.add("Activ", self.box(g, u0, u1, *self._v(g, dl)), None)
            cv.add("Activ", self.box(g, u0 + gd, u1, *self._v(g, dr)), None)
        else:
            cv.add("Activ", self.box(g, u0, u1, *self._v(g, dr)), None)
            cv.add("Activ", self.box(g, u0, u1 - gd, *self._v(g, dl)), None)
        if cu is None:
            return
        d = min(dl, dr)
        half = self.cw // 2
        if d < depth:
            wid = half + self.ce
            cv.add("Activ", self.box(g, cu - wid, cu + wid, *self._v(g, depth)), None)
            d = depth
        v0, v1 = self._v(g, d)
        ys = contact_far(v0, v1, g.pad, r) if self.far else contacts_across(v0, v1, r)
        for c in ys:
            cv.add("Cont", self.box(g, cu - half, cu + half, c, c + self.cw), net)
        cv.terminal(net, self.box(g, cu - half, cu + half, ys[0] - self.m1e,
                                  ys[-1] + self.cw + self.m1e))

    def _block(self, g: Region, b: Placed, left, right):
        blk = b.block
        W = blk.W
        half = self.ce + self.cw // 2
        gates = [b.gate_u(k) for k in range(blk.nf)]
        # SDs: ends (unless shared: the left partner draws the shared one), then internal
        if left is None:
            self._sd(g, b.u, gates[0][0], W, W, blk.nets[0], b.u + half)
        if right is None:
            self._sd(g, gates[-1][1], b.end, W, W, blk.nets[-1], b.end - half)
        else:
            other, sd, cu = right
            ob = self.p.of(other)
            self._sd(g, gates[-1][1], ob.gate_u(0)[0], W, ob.block.W, blk.nets[-1], cu)
        for k in range(blk.nf - 1):
            u0, u1 = gates[k][1], gates[k + 1][0]
            cu = b.contacts[k] if b.contacts else (u0 + u1) // 2
            self._sd(g, u0, u1, W, W, blk.nets[k + 1], cu)
        for k, (u0, u1) in enumerate(gates):
            self._gate(g, b, k, u0, u1)

    def _gate(self, g: Region, b: Placed, k: int, u0: int, u1: int):
        r, cv, pg = self.r, self.cv, self.pg
        blk = b.block
        net = blk.gate
        far = nm(r.poly_ext)
        gv0, gv1 = self._v(g, blk.W)
        P = self.p.P[g.name]
        # gate line from past its far edge to the pad
        if g.pad > 0:
            line = (gv0 - far, P + pg["poly0"])
        else:
            line = (P - pg["poly0"], gv1 + far)
        cv.add("GatPoly", self.box(g, u0, u1, *line), net)
        cv.add("Activ", self.box(g, u0, u1, gv0, gv1), None)
        self.gate_marks.append((g.name, (u0 + u1) // 2, net, b, k, (u0, u1)))

    def pads(self):
        """Each gate's pad on its region's pad side.  An nMOS and a pMOS gate of one net lined
        up across a channel become one poly line with one pad, in the lower row's pad place:
        the channel between the pad rows stays free for Metal1 tracks, and the pad is where
        that gate's own pad would be, so it clears every other pad as that one does."""
        merged = set()
        by_u = {}
        for mk in self.gate_marks:
            by_u.setdefault((mk[0], mk[1]), []).append(mk)
        for a, bname, dist in self.fp.channels:
            ga, gb = self.regions[a], self.regions[bname]
            for mk in self.gate_marks:
                if mk[0] != a or id(mk) in merged:
                    continue
                other = [x for x in by_u.get((bname, mk[1]), [])
                         if x[2] == mk[2] and id(x) not in merged]
                if not other:
                    continue
                mo = other[0]
                u0, u1 = mk[5]
                Pa, Pb = self.p.P[ga.name], self.p.P[gb.name]
                lo, hi = sorted((Pa, Pb))
                self.cv.add("GatPoly", Box(u0, lo, u1, hi), mk[2])
                self._pad(mk)
                merged.add(id(mk))
                merged.add(id(mo))
        for mk in self.gate_marks:
            if id(mk) not in merged:
                self._pad(mk)

    def _pad(self, mk):
        cv, pg = self.cv, self.pg
        ph = pg["pad_min"]
        gname, uc, net, b, k, (u0, u1) = mk
        g = self.regions[gname]
        cu = self._pad_u(g, b, k, u0, u1)
        pu0, pu1 = min(u0, uc - ph // 2), max(u1, uc + ph // 2)
        cv.add("GatPoly", self.box(g, pu0, pu1, *self._pad_v(g, pg["poly0"], pg["poly1"])), net)
        hc = self.cw // 2
        cv.add("Cont", self.box(g, cu - hc, cu + hc, *self._pad_v(g, pg["cnt0"], pg["cnt1"])), net)
        mh = pg["m1_half_u"]
        cv.terminal(net, self.box(g, cu - mh, cu + mh, *self._pad_v(g, pg["cnt0"], pg["cnt1"])))

    def _pad_u(self, g: Region, b: Placed, k: int, u0: int, u1: int) -> int:
        """The pad contact's centre: on the gate, or slid along a long gate out of the band."""
        uc = (u0 + u1) // 2
        band = self.fp.pad_band if g.axis == "col" else None
        if not band or not (band[0] < uc < band[1]):
            return uc
        lo, hi = u0 + self.pg["pad_min"] // 2, u1 - self.pg["pad_min"] // 2
        cands = [x for x in (band[0], band[1]) if lo <= x <= hi]
        if not cands:
            raise ValueError(f"{b.device}: gate {k} pad in the rail band")
        return min(cands, key=lambda x: abs(x - uc))

    def _tap(self, g: Region, ut: int):
        r, cv = self.r, self.cv
        net = self.fp.strips[g.strip].well
        depth = contact_depth(r)
        v0, v1 = self._v(g, tap_depth(r))
        cv.add("Activ", self.box(g, ut, ut + depth, v0, v1), net)
        cu = ut + depth // 2
        half = self.cw // 2
        ys = contacts_across(v0, v1, r)
        for c in ys:
            cv.add("Cont", self.box(g, cu - half, cu + half, c, c + self.cw), net)
        cv.terminal(net, self.box(g, cu - half, cu + half, ys[0] - self.m1e,
                                  ys[-1] + self.cw + self.m1e))

    def _psd(self):
        """pSD of the p blocks outside the cmos bands: a box per block (Activ +- pSD.c, gate +-
        pSD.i), boxes closer than pSD.b closed into one; the single-height well's p row is one
        box down to the VSS tap pSD."""
        import klayout.db as kdb
        r, fp, p = self.r, self.fp, self.p
        boxes = []
        rows = {}
        for b in p.blocks:
            g = self.regions[b.region]
            if g.kind != "p" or fp.strips[g.strip].kind == "cmos":
                continue
            enc = nm(r.psd_enc_act)
            genc = nm(r.psd_gate_hv if g.thick else r.psd_gate_lv)
            a0, a1 = self._v(g, b.block.ext)
            g0, g1 = self._v(g, b.block.W)
            v0, v1 = min(a0 - enc, g0 - genc), max(a1 + enc, g1 + genc)
            if g.axis == "row" and g.tap_at_end:
                rows.setdefault(g.name, []).append((b.u - enc, b.end + enc, v1))
                continue
            boxes.append(self.box(g, b.u - enc, b.end + enc, v0, v1))
        for gname, spans in rows.items():
            x0 = min(s[0] for s in spans)
            x1 = max(s[1] for s in spans)
            top = max(s[2] for s in spans)
            boxes.append(Box(x0, nm(self.fr.tap_psd[1]), x1, top))
        if not boxes:
            return
        reg = kdb.Region([kdb.Box(b.x0, b.y0, b.x1, b.y1) for b in boxes])
        half = nm(r.psd_s) // 2
        reg = reg.sized(half).sized(-half).merged()
        for poly in reg.each():
            for bx in _boxes_of(poly):
                self.cv.add("pSD", bx)

    def draw(self) -> Canvas:
        self.frame()
        self.wells()
        self.tgo()
        self.blocks()
        self.pads()
        return self.cv


def _boxes_of(poly) -> list[Box]:
    """A Manhattan polygon as boxes (klayout's decomposition into trapezoids)."""
    import klayout.db as kdb
    out = []
    for tr in kdb.Region(poly).decompose_trapezoids_to_region().each():
        b = tr.bbox()
        out.append(Box(b.left, b.bottom, b.right, b.top))
    return out


def draw(p: Placement, nl: Netlist, r: Rules, fr: Frame, far: bool = False) -> Canvas:
    """The drawn cell of a placement (frame, wells, implants, oxide, devices, pads).  ``far``:
    each source/drain gets one contact, at the far edge of its Activ (as most of the kit's do),
    and the near part is left for Metal1 to cross over: a cell wired in Metal1 alone has no
    other way past its row of gate pads."""
    return _Drawer(p, nl, r, fr, far).draw()
