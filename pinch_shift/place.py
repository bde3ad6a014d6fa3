"""place: one OR-Tools CP-SAT model puts every device's block into a region of the floorplan.

The model holds the whole contract of docs/FLOORPLAN.md: the fold and region of each device
(one literal per option), its variant (which net its first SD carries), its position along the
region and the stretch of its SDs in a column, the pad line of each row, the pad line and depth
of each column, and the strip bounds across the cell.  Packing is inside the model: the blocks
of a region are optional intervals under AddNoOverlap, with a pairwise order and, where the
facing nets and sizes allow, an exact abutment that shares their SD.  Phase 1 minimises the
sites; phase 2 keeps that width and minimises the estimated wiring, rewarding nMOS and pMOS
gates of one net that line up in a cmos strip.  Both phases are deterministic (one worker,
fixed seed) and bounded by CP-SAT's deterministic work count, never by seconds.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from .floorplan import Floorplan, pad_geometry
from .fold import FoldOption, contact_depth, tap_depth
from .geom import nm
from .netlist import Netlist
from .order import Block, block, pad_range, series_nets, share, unc_len
from .rules import Rules

SEED = 1
# CP-SAT's deterministic time: its own count of work done, the same on every machine and load
# (not seconds).  Phase 1 must prove the width optimal within its count (width_problem refuses
# a FEASIBLE or undecided answer); phase 2 only ranks placements of that width.
PHASE1_WORK = 120.0
PHASE2_WORK = 1.0
ALIGN_WEIGHT = 4000          # nm of wiring one line-up of an n and a p gate is worth
RAIL_WEIGHT = 1              # per nm a rail-net SD sits from its rail
CHANNEL_WEIGHT = 1           # per nm of channel between facing rows (room for wires)
TRACK_WEIGHT = 6000          # nm of wiring one Metal1 track along a channel is worth
CHANNEL_TRACKS = 2           # tracks a channel can hold at most (rows' depth bounds it)
STRETCH_MAX = 2500           # an SD never needs to grow by more than the rail band


@dataclass(frozen=True)
class Placed:
    device: str
    region: str
    nf: int
    variant: int
    u: int                   # block start along the region's axis
    block: Block
    stretch: tuple = ()      # extra length of each internal SD (columns)
    contacts: tuple = ()     # u of each internal SD's contact row (columns; rows: centred)

    def gate_u(self, k: int) -> tuple[int, int]:
        g0, g1 = self.block.gates[k]
        d = sum(self.stretch[:k])
        return self.u + g0 + d, self.u + g1 + d

    @property
    def length(self) -> int:
        return self.block.length + sum(self.stretch)

    @property
    def end(self) -> int:
        return self.u + self.length


@dataclass(frozen=True)
class Placement:
    """The abstract placement: which block in which region where; draw makes the geometry."""
    name: str
    floorplan: Floorplan
    sites: int
    W: int
    X: tuple                 # strip bounds X_0 .. X_S
    P: dict                  # region -> pad line
    ext: dict                # used column region -> depth
    blocks: tuple            # Placed
    shares: tuple            # (left device, right device, SD length, contact u or None)
    taps: tuple              # (region, u) per well strip
    aligned: tuple           # (n device, p device) whose first gates line up
    stats: dict = field(default_factory=dict)

    @property
    def H(self) -> int:
        return self.floorplan.H

    def of(self, device: str) -> Placed:
        for b in self.blocks:
            if b.device == device:
                return b
        raise KeyError(device)


class _Model:
    """The CP-SAT model of one floorplan at one solve."""

    def __init__(self, nl: Netlist, fp: Floorplan, folds: dict, r: Rules, site: int):
        from ortools.sat.python import cp_model
        self.cp = cp_model
        self.nl, self.fp, self.folds, self.r = nl, fp, folds, r
        self.m = m = cp_model.CpModel()
        self.site = site
        self.devs = {d.name: d for d in nl.devices}
        self.series = series_nets(nl)
        self.regions = {g.name: g for g in fp.regions}
        self.act_s = nm(r.act_s)
        self.cw, self.ce = nm(r.cnt_w), nm(r.cnt_act_enc)
        self.depth = contact_depth(r)          # a tap block's length along u
        self.tdepth = tap_depth(r)             # ... and its Activ depth (Act.d)
        H = fp.H
        total = sum(s.min_width for s in fp.strips) + 4000
        for d in nl.devices:
            total += max(self._blk(d.name, o, 0).length + o.ext + fp.col_pitch_poly
                         for o in folds[d.name])
        smax = math.ceil(total / site) + 4
        self.BIG = BIG = smax * site + 10_000 + H
        self.sites = m.new_int_var(1, smax, "sites")
        self.W = self.sites * site
        S = len(fp.strips)
        self.X = [self.g5(-10_000, BIG, f"X{k}") for k in range(S + 1)]
        m.add(self.X[0] == fp.left)
        m.add(self.X[S] == self.W + fp.right)
        for k, s in enumerate(fp.strips):
            m.add(self.X[k + 1] - self.X[k] >= s.min_width)
        self.P = {g.name: self.g5(0, BIG, f"P_{g.name}") for g in fp.regions}
        for g in fp.regions:
            if g.axis == "row":
                m.add(self.P[g.name] >= g.near_lo)
                m.add(self.P[g.name] <= min(g.near_hi, BIG))
        self.Ext = {g.name: self.g5(0, 10_000, f"E_{g.name}") for g in fp.regions
                    if g.axis == "col"}
        self.used = {g.name: m.new_bool_var(f"used_{g.name}") for g in fp.regions
                     if g.axis == "col"}
        self._devices()
        self._taps()
        self._columns()
        self._pairs()
        self._ends()
        self._cores()
        self._euler_hints()
        for a, b, dist in fp.channels:
            m.add(self.P[b] - self.P[a] >= dist)

    # ------------------------------------------------------------------ helpers
    def g5(self, lo: int, hi: int, name: str = ""):
        """A position on the kit's 5 nm grid: 5 x an integer variable."""
        return 5 * self.m.new_int_var(-(-lo // 5), hi // 5, name)

    def _blk(self, dn: str, o: FoldOption, v: int) -> Block:
        return block(self.devs[dn], o, v, self.r)

    def _vlit(self, dn: str, v: int):
        return self.var[dn] if v else self.var[dn].Not()

    def _avoid(self, lo, hi, band, enforce):
        """A centre that may lie anywhere in [lo, hi] stays out of the open band: lo <= band[0]
        or hi >= band[1] (the centre then goes to that side)."""
        m = self.m
        below, above = m.new_bool_var(""), m.new_bool_var("")
        m.add(lo <= band[0]).only_enforce_if(below)
        m.add(hi >= band[1]).only_enforce_if(above)
        m.add_bool_or([below, above]).only_enforce_if(enforce)

    def _both(self, a, b):
        x = self.m.new_bool_var("")
        self.m.add_bool_and([a, b]).only_enforce_if(x)
        self.m.add_bool_or([a.Not(), b.Not()]).only_enforce_if(x.Not())
        return x

    # ------------------------------------------------------------------ devices
    def _devices(self):
        m, fp = self.m, self.fp
        self.lit, self.var, self.u, self.inreg = {}, {}, {}, {}
        self.t, self.ic, self.xr = {}, {}, {}
        self.len = {}
        for d in self.nl.devices:
            dn, opts = d.name, self.folds[d.name]
            lits = self.lit[dn] = [m.new_bool_var(f"o_{dn}_{i}") for i in range(len(opts))]
            m.add_exactly_one(lits)
            self.var[dn] = m.new_bool_var(f"v_{dn}")
            u = self.u[dn] = self.g5(-10_000, self.BIG, f"u_{dn}")
            for gname in sorted({o.region for o in opts}):
                b = m.new_bool_var(f"in_{dn}_{gname}")
                m.add(b == sum(l for l, o in zip(lits, opts) if o.region == gname))
                self.inreg[dn, gname] = b
            col_opts = [(l, o) for l, o in zip(lits, opts) if self.regions[o.region].axis == "col"]
            nmax = max((o.nf for _, o in col_opts), default=1)
            t = self.t[dn] = [self.g5(0, STRETCH_MAX, f"t_{dn}_{j}") for j in range(nmax - 1)]
            for j, tj in enumerate(t):
                # only a column block's internal SDs stretch
                for l, o in zip(lits, opts):
                    if self.regions[o.region].axis == "row" or o.nf - 1 <= j:
                        m.add(tj == 0).only_enforce_if(l)
            # a stretched SD this block shares with its right neighbour counts as this block's
            # own length (xr): no other block or tap may sit inside a shared SD
            xr = self.xr[dn] = self.g5(0, STRETCH_MAX, f"xr_{dn}")
            for l, o in zip(lits, opts):
                if self.regions[o.region].axis == "row":
                    m.add(xr == 0).only_enforce_if(l)
            self.len[dn] = (sum(l * self._blk(dn, o, 0).length for l, o in zip(lits, opts))
                            + sum(t) + xr)
            self.ic[dn] = [self.g5(-10_000, self.BIG, f"ic_{dn}_{j}") for j in range(nmax - 1)]
            for l, o in zip(lits, opts):
                self._option(dn, o, l)

    def _gate(self, dn: str, b0: Block, k: int):
        """Start of gate k (u) with the stretches before it."""
        return self.u[dn] + b0.gates[k][0] + sum(self.t[dn][:k])

    def _option(self, dn: str, o: FoldOption, lit):
        m, fp, g = self.m, self.fp, self.regions[o.region]
        s = fp.strips[g.strip]
        u = self.u[dn]
        b0 = self._blk(dn, o, 0)
        P = self.P[g.name]
        if g.axis == "row":
            if g.pad > 0:
                m.add(P - o.ext >= g.far_act).only_enforce_if(lit)
                m.add(P - o.W >= g.far_gate).only_enforce_if(lit)
            else:
                m.add(P + o.ext <= g.far_act).only_enforce_if(lit)
                m.add(P + o.W <= g.far_gate).only_enforce_if(lit)
            mg = s.margin[g.kind]
            m.add(u >= self.X[g.strip] + mg).only_enforce_if(lit)
            m.add(u + b0.length <= self.X[g.strip + 1] - mg).only_enforce_if(lit)
            edge = fp.edge_p if (g.kind == "p" and s.kind == "cmos") else fp.edge_act
            m.add(u >= edge).only_enforce_if(lit)
            m.add(u + b0.length <= self.W - edge).only_enforce_if(lit)
            return
        end = u + self.len[dn] - self.xr[dn]
        m.add(self.Ext[g.name] >= o.ext).only_enforce_if(lit)
        m.add(u >= g.act_lo).only_enforce_if(lit)
        m.add(end <= g.act_hi).only_enforce_if(lit)
        m.add(self._gate(dn, b0, 0) >= g.gate_lo).only_enforce_if(lit)
        m.add(self._gate(dn, b0, o.nf - 1) + o.L <= g.gate_hi).only_enforce_if(lit)
        mg = s.margin[g.kind]
        m.add(P - o.ext >= self.X[g.strip] + mg).only_enforce_if(lit)
        m.add(P <= self.X[g.strip + 1] - mg).only_enforce_if(lit)
        cg = (b0.c - self.cw) // 2
        for j in range(o.nf - 1):
            ic = self.ic[dn][j]
            lo = self._gate(dn, b0, j) + o.L + cg + self.cw // 2
            hi = self._gate(dn, b0, j + 1) - cg - self.cw // 2
            m.add(ic >= lo).only_enforce_if(lit)
            m.add(ic <= hi).only_enforce_if(lit)
            if fp.cnt_band:
                self._avoid(ic, ic, fp.cnt_band, [lit])
        if fp.pad_band:
            for k in range(o.nf):
                p0, p1 = pad_range(b0, k, self.r)
                g0 = self._gate(dn, b0, k) - b0.gates[k][0]
                self._avoid(g0 + p0, g0 + p1, fp.pad_band, [lit])

    # ------------------------------------------------------------------ taps
    def _taps(self):
        m, fp = self.m, self.fp
        self.tap = {}
        depth = self.depth
        for k, s in enumerate(fp.strips):
            if s.kind != "well":
                continue
            holders = [g for g in fp.regions if g.strip == k and g.holds_tap]
            lits = {g.name: m.new_bool_var(f"tap_{g.name}") for g in holders}
            m.add_exactly_one(lits.values())
            ut = self.g5(-10_000, self.BIG, f"ut{k}")
            self.tap[k] = (ut, lits)
            for g in holders:
                lit, P = lits[g.name], self.P[g.name]
                if g.axis == "col":
                    m.add(self.Ext[g.name] >= self.tdepth).only_enforce_if(lit)
                    m.add(ut >= g.act_lo).only_enforce_if(lit)
                    m.add(ut + depth <= g.act_hi).only_enforce_if(lit)
                    m.add(P - self.tdepth >= self.X[k] + s.margin["tap"]).only_enforce_if(lit)
                    m.add(P <= self.X[k + 1] - s.margin["tap"]).only_enforce_if(lit)
                    if fp.cnt_band:
                        self._avoid(ut + depth // 2, ut + depth // 2, fp.cnt_band, [lit])
                else:
                    m.add(P - self.tdepth >= g.tap_far).only_enforce_if(lit)
                    m.add(ut >= self.X[k] + s.margin["tap"]).only_enforce_if(lit)
                    m.add(ut + depth <= self.X[k + 1] - s.margin["tap"]).only_enforce_if(lit)
                    m.add(ut >= fp.edge_act).only_enforce_if(lit)
                    m.add(ut + depth <= self.W - fp.edge_act).only_enforce_if(lit)
                # a tap shares with nothing; at a row's end when the row has one pSD box
                first = m.new_bool_var(f"tapfirst_{g.name}") if g.tap_at_end else None
                for dn in self.folds:
                    if (dn, g.name) not in self.inreg:
                        continue
                    both = self._both(lit, self.inreg[dn, g.name])
                    before = first if first is not None else m.new_bool_var("")
                    u, L = self.u[dn], self.len[dn]
                    m.add(ut + depth + self.act_s <= u).only_enforce_if([both, before])
                    m.add(u + L + self.act_s <= ut).only_enforce_if([both, before.Not()])

    # ------------------------------------------------------------------ columns
    def _columns(self):
        m, fp = self.m, self.fp
        for k, s in enumerate(fp.strips):
            cols = sorted((g for g in fp.regions if g.strip == k and g.axis == "col"),
                          key=lambda g: g.column)
            for j, g in enumerate(cols):
                content = [self.inreg[dn, g.name] for dn in self.folds
                           if (dn, g.name) in self.inreg]
                if k in self.tap and g.name in self.tap[k][1]:
                    content.append(self.tap[k][1][g.name])
                used, P, E = self.used[g.name], self.P[g.name], self.Ext[g.name]
                if content:
                    m.add_max_equality(used, content)
                else:
                    m.add(used == 0)
                m.add(E == 0).only_enforce_if(used.Not())
                if not j:
                    continue
                prev = cols[j - 1]
                m.add_implication(used, self.used[prev.name])
                m.add(P - E >= self.P[prev.name] + fp.col_pitch_m1).only_enforce_if(used)
                for dn, opts in self.folds.items():
                    for l, o in zip(self.lit[dn], opts):
                        if o.region == g.name:
                            m.add(P >= self.P[prev.name] + fp.col_pitch_poly + o.W
                                  ).only_enforce_if(l)

    # ------------------------------------------------------------------ pairs and sharing
    def _pairs(self):
        m = self.m
        names = [d.name for d in self.nl.devices]
        self.sh, self.shu, self.sd, self.sc = {}, {}, {}, {}
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                common = sorted({o.region for o in self.folds[a]} & {o.region for o in self.folds[b]})
                if not common:
                    continue
                same = m.new_bool_var(f"same_{a}_{b}")
                m.add(same == sum(self._both(self.inreg[a, g], self.inreg[b, g]) for g in common))
                before = m.new_bool_var(f"bef_{a}_{b}")
                sab, sba = m.new_bool_var(f"sh_{a}_{b}"), m.new_bool_var(f"sh_{b}_{a}")
                m.add_implication(sab, same)
                m.add_implication(sba, same)
                m.add_implication(sab, before)
                m.add_implication(sba, before.Not())
                ua, ub = self.u[a], self.u[b]
                m.add(ub >= ua + self.len[a] + self.act_s).only_enforce_if(
                    [same, before, sab.Not()])
                m.add(ua >= ub + self.len[b] + self.act_s).only_enforce_if(
                    [same, before.Not(), sba.Not()])
                self.sh[a, b], self.sh[b, a] = sab, sba
                self._share(a, b, sab)
                self._share(b, a, sba)
        for a in names:
            right = [s for (x, _), s in self.sh.items() if x == a]
            left = [s for (_, y), s in self.sh.items() if y == a]
            if right:
                m.add_at_most_one(right)
            if left:
                m.add_at_most_one(left)
            m.add(self.xr[a] == 0).only_enforce_if([s.Not() for s in right])

    def _share(self, a: str, b: str, s):
        """s: a's right SD is b's left SD.  Only where nets, model, L and W allow; b then sits
        where the shared SD (its least length, or stretched in a column) puts it."""
        m, r = self.m, self.r
        unc = self.shu[a, b] = m.new_bool_var(f"shu_{a}_{b}")
        m.add_implication(unc, s)
        sd = self.sd[a, b] = self.g5(0, 10_000, f"sd_{a}_{b}")
        sc = self.sc[a, b] = self.g5(-10_000, self.BIG, f"sc_{a}_{b}")
        for ia, oa in zip(self.lit[a], self.folds[a]):
            for ib, ob in zip(self.lit[b], self.folds[b]):
                if oa.region != ob.region:
                    continue
                g = self.regions[oa.region]
                for va in (0, 1):
                    for vb in (0, 1):
                        ba, bb = self._blk(a, oa, va), self._blk(b, ob, vb)
                        lits = [s, ia, ib, self._vlit(a, va), self._vlit(b, vb)]
                        least = share(ba, bb, g.axis, self.series, r)
                        if least is None:
                            m.add_bool_or([x.Not() for x in lits])
                            continue
                        contacted = least == ba.c and not (
                            ba.right in self.series and ba.nf == 1 and bb.nf == 1)
                        m.add_bool_or([x.Not() for x in lits] + [unc if not contacted else unc.Not()])
                        m.add(sd == least + self.xr[a]).only_enforce_if(lits)
                        a_end = self.u[a] + self.len[a] - self.xr[a] - ba.e
                        m.add(self.u[b] + bb.e == a_end + sd).only_enforce_if(lits)
                        if contacted and g.axis == "col":
                            cg = (ba.c - self.cw) // 2
                            m.add(sc >= a_end + cg + self.cw // 2).only_enforce_if(lits)
                            m.add(sc <= a_end + sd - cg - self.cw // 2).only_enforce_if(lits)
                            if self.fp.cnt_band:
                                self._avoid(sc, sc, self.fp.cnt_band, lits)

    def _ends(self):
        """Rail band (columns): the contact row of each end SD that is not shared."""
        if not self.fp.cnt_band:
            return
        m = self.m
        half = self.ce + self.cw // 2
        for dn, opts in self.folds.items():
            left = [s for (_, y), s in self.sh.items() if y == dn]
            right = [s for (x, _), s in self.sh.items() if x == dn]
            u = self.u[dn]
            for l, o in zip(self.lit[dn], opts):
                if self.regions[o.region].axis != "col":
                    continue
                for shared, c in ((left, u + half),
                                  (right, u + self.len[dn] - self.xr[dn] - half)):
                    self._avoid(c, c, self.fp.cnt_band, [l] + [x.Not() for x in shared])

    # ------------------------------------------------------------------ the order stage's hint
    def _euler_hints(self):
        """order.euler_order's trails (the fewest diffusion strips each device class can form)
        as the search's first guess: consecutive devices of a trail share their SD."""
        from .floorplan import device_class
        from .order import euler_order
        rail = self.nl.spec.rail if self.nl.spec is not None else "VDD"
        classes: dict = {}
        for d in self.nl.devices:
            classes.setdefault(device_class(d, rail), []).append(d)
        self.trails = {}
        for cls, devs in sorted(classes.items(), key=lambda kv: str(kv[0])):
            trails = euler_order(devs)
            self.trails[cls] = trails
            for t in trails:
                for a, b in zip(t, t[1:]):
                    if (a, b) in self.sh:
                        self.m.add_hint(self.sh[a, b], 1)

    # ------------------------------------------------------------------ redundant packing
    def _cores(self):
        """AddNoOverlap per region on each block's core (its gates and half the shortest SD it
        can share on either side): shared and separate blocks both keep their cores apart."""
        m = self.m
        per_region: dict = {}
        for dn, opts in self.folds.items():
            for l, o in zip(self.lit[dn], opts):
                b0 = self._blk(dn, o, 0)
                axis = self.regions[o.region].axis
                h = min(b0.c, unc_len(b0, b0, axis, self.r)) // 2
                start = self.u[dn] + b0.e - h
                end = m.new_int_var(-10_000, 2 * self.BIG, "")
                m.add(end == self.u[dn] + self.len[dn] - b0.e + h)
                size = m.new_int_var(0, self.BIG, "")
                m.add(size == end - start)
                iv = m.new_optional_interval_var(start, size, end, l, "")
                per_region.setdefault(o.region, []).append(iv)
        for k, (ut, lits) in self.tap.items():
            for gname, l in lits.items():
                iv = m.new_optional_interval_var(ut, self.depth, ut + self.depth, l, "")
                per_region.setdefault(gname, []).append(iv)
        for ivs in per_region.values():
            if len(ivs) > 1:
                m.add_no_overlap(ivs)

    # ------------------------------------------------------------------ objectives
    def _wiring(self):
        """Half-perimeter over nets of the blocks touching them (block centres), less a reward
        for each nMOS and pMOS first gate of one net lined up across a cmos channel."""
        m, fp = self.m, self.fp
        BIG = self.BIG
        xs, ys = {}, {}
        for dn, opts in self.folds.items():
            x, y = m.new_int_var(-BIG, BIG, f"x_{dn}"), m.new_int_var(-BIG, BIG, f"y_{dn}")
            for l, o in zip(self.lit[dn], opts):
                g = self.regions[o.region]
                half = self._blk(dn, o, 0).length // 2
                if g.axis == "row":
                    m.add(x == self.u[dn] + half).only_enforce_if(l)
                    m.add(y == self.P[g.name]).only_enforce_if(l)
                else:
                    m.add(x == self.P[g.name]).only_enforce_if(l)
                    m.add(y == self.u[dn] + half).only_enforce_if(l)
            xs[dn], ys[dn] = x, y
        nets: dict = {}
        for d in self.nl.devices:
            for n in {d.d, d.g, d.s}:
                nets.setdefault(n, set()).add(d.name)
        spec = self.nl.spec
        skip = set(spec.ground) | set(spec.power) if spec is not None else set()
        terms = []
        for n, ds in sorted(nets.items()):
            if len(ds) < 2 or n in skip:
                continue
            for coord in (xs, ys):
                lo, hi = m.new_int_var(-BIG, BIG, ""), m.new_int_var(-BIG, BIG, "")
                m.add_min_equality(lo, [coord[d] for d in sorted(ds)])
                m.add_max_equality(hi, [coord[d] for d in sorted(ds)])
                terms.append(hi - lo)
        self.align = []
        for a, b, _ in fp.channels:
            for dn, opts in self.folds.items():
                for en, eopts in self.folds.items():
                    dd, de = self.devs[dn], self.devs[en]
                    if dd.kind != "n" or de.kind != "p" or dd.g != de.g:
                        continue
                    pairs = [(ia, oa, ie, oe) for ia, oa in zip(self.lit[dn], opts)
                             for ie, oe in zip(self.lit[en], eopts)
                             if {oa.region, oe.region} == {a, b}]
                    if not pairs:
                        continue
                    al = m.new_bool_var(f"al_{dn}_{en}")
                    self.align.append((dn, en, al))
                    okays = []
                    for ia, oa, ie, oe in pairs:
                        ba, be = self._blk(dn, oa, 0), self._blk(en, oe, 0)
                        ok = self._both(ia, ie)
                        m.add(self.u[dn] + sum(ba.gates[0]) // 2 ==
                              self.u[en] + sum(be.gates[0]) // 2).only_enforce_if([al, ok])
                        okays.append(ok)
                    m.add_bool_or(okays).only_enforce_if(al)
        # a block whose SD is on a rail's net, far from that rail, needs a long drop to it
        rail_cost = []
        ys = {"ground": [0, fp.H] if fp.rows == 2 else [0],
              "rail": [fp.H // 2] if fp.rows == 2 else [fp.H]}
        for dn, opts in self.folds.items():
            d = self.devs[dn]
            which = ("ground" if spec is not None and {d.s, d.d} & set(spec.ground) else
                     "rail" if spec is not None and spec.rail in (d.s, d.d) else None)
            if which is None:
                continue
            for l, o in zip(self.lit[dn], opts):
                g = self.regions[o.region]
                if g.axis != "row":
                    continue
                y = g.near_hi if g.pad > 0 else g.near_lo
                y = min(max(y, 0), fp.H)
                rail_cost.append(l * min(abs(y - ry) for ry in ys[which]))
        chans = [self.P[b] - self.P[a] for a, b, _ in fp.channels]
        return (sum(terms) + RAIL_WEIGHT * sum(rail_cost) - CHANNEL_WEIGHT * sum(chans)
                - TRACK_WEIGHT * sum(self._tracks())
                - ALIGN_WEIGHT * sum(al for _, _, al in self.align))

    def _tracks(self):
        """A literal per Metal1 track along each channel: the pads' Metal1 reach P + cnt1 on
        either side, and M1.b keeps the tracks off them and apart.  Gate pads wall the rows'
        contacts in, so horizontal wiring between the rows has only these tracks on Metal1."""
        pg = pad_geometry(self.r)
        w, s = nm(self.r.m1_w), nm(self.r.m1_s)
        out = []
        for a, b, _ in self.fp.channels:
            for k in range(1, CHANNEL_TRACKS + 1):
                t = self.m.new_bool_var(f"track_{a}_{k}")
                need = 2 * (pg["cnt1"] + s) + k * w + (k - 1) * s
                self.m.add(self.P[b] - self.P[a] >= need).only_enforce_if(t)
                out.append(t)
        return out

    # ------------------------------------------------------------------ solving
    def _solver(self, work: float):
        s = self.cp.CpSolver()
        s.parameters.num_workers = 1
        s.parameters.random_seed = SEED
        s.parameters.max_deterministic_time = work
        return s

    def _run(self, work: float):
        """Solve from the last solution as a hint; keep the new one as the next hint."""
        m = self.m
        if getattr(self, "_last", None) is not None:
            m.clear_hints()
            proto = m.proto
            proto.solution_hint.vars.extend(range(len(self._last)))
            proto.solution_hint.values.extend(self._last)
        s = self._solver(work)
        st = s.solve(m)
        if st in (self.cp.OPTIMAL, self.cp.FEASIBLE):
            self._last = list(s.response_proto.solution)
            return s, s.status_name(st)
        return None, s.status_name(st)

    def solve_width(self):
        """Phase 1: the fewest sites."""
        self.m.minimize(self.sites)
        s, st = self._run(PHASE1_WORK)
        return (int(s.value(self.sites)) if s else None), st

    def fix_width(self, sites: int):
        """Phase 2 from here on: this width, the wiring estimate as the objective."""
        self.m.add(self.sites == sites)
        self.m.minimize(self._wiring())
        self.fixed = sites

    def solve_layout(self, cut: dict | None = None) -> tuple:
        """Phase 2 (after fix_width); ``cut`` excludes a structure found unroutable (cut_of)."""
        m = self.m
        if cut is not None:
            lits = []
            for dn, (region, nf, v) in cut["devices"].items():
                (i,) = [i for i, o in enumerate(self.folds[dn]) if (o.region, o.nf) == (region, nf)]
                lits += [self.lit[dn][i], self._vlit(dn, v)]
            for pair, on in cut["shares"].items():
                lits.append(self.sh[pair] if on else self.sh[pair].Not())
            m.add_bool_or([l.Not() for l in lits])
        return self._run(PHASE2_WORK)

    def extract(self, s, sites: int, status: str) -> Placement:
        fp = self.fp
        placed = []
        for d in self.nl.devices:
            dn = d.name
            (i,) = [i for i, l in enumerate(self.lit[dn]) if s.value(l)]
            o = self.folds[dn][i]
            v = int(s.value(self.var[dn]))
            col = self.regions[o.region].axis == "col"
            st = tuple(int(s.value(t)) for t in self.t[dn][:o.nf - 1]) if col else (0,) * (o.nf - 1)
            ic = tuple(int(s.value(c)) for c in self.ic[dn][:o.nf - 1]) if col else ()
            placed.append(Placed(dn, o.region, o.nf, v, int(s.value(self.u[dn])),
                                 self._blk(dn, o, v), st, ic))
        by = {p.device: p for p in placed}
        shares = []
        for (a, b), lit in sorted(self.sh.items()):
            if s.value(lit):
                contacted = not s.value(self.shu[a, b])
                col = self.regions[by[a].region].axis == "col"
                cu = int(s.value(self.sc[a, b])) if (contacted and col) else (
                    None if not contacted else
                    by[a].end - by[a].block.e + int(s.value(self.sd[a, b])) // 2)
                shares.append((a, b, int(s.value(self.sd[a, b])), cu))
        taps = []
        for k, (ut, lits) in sorted(self.tap.items()):
            (g,) = [g for g, l in lits.items() if s.value(l)]
            taps.append((g, int(s.value(ut))))
        aligned = tuple((a, b) for a, b, al in getattr(self, "align", []) if s.value(al))
        used = {g for g, u in self.used.items() if s.value(u)}
        return Placement(
            name=self.nl.name, floorplan=fp, sites=sites, W=sites * self.site,
            X=tuple(int(s.value(x)) for x in self.X),
            P={g.name: int(s.value(self.P[g.name])) for g in fp.regions},
            ext={g: int(s.value(e)) for g, e in self.Ext.items() if g in used},
            blocks=tuple(placed), shares=tuple(shares), taps=tuple(taps), aligned=aligned,
            stats={"status": status, "conflicts": int(s.num_conflicts),
                   "branches": int(s.num_branches)})

    def cut_of(self, s) -> dict:
        """This placement's structure (options, variants, sharing), to exclude it next time."""
        devices = {}
        for dn, lits in self.lit.items():
            (i,) = [i for i, l in enumerate(lits) if s.value(l)]
            o = self.folds[dn][i]
            devices[dn] = (o.region, o.nf, int(s.value(self.var[dn])))
        return {"devices": devices, "shares": {k: bool(s.value(v)) for k, v in self.sh.items()}}


def width_problem(sites: int | None, status: str, work: float) -> str | None:
    """Why phase 1's answer is not a width (None when it is one).  Only a proven optimum is:
    a FEASIBLE answer is a width that exists, not the narrowest, and UNKNOWN is no answer at
    all; neither may pass for the narrowest cell."""
    if status == "OPTIMAL" and sites is not None:
        return None
    if status == "INFEASIBLE":
        return "no placement fits (CP-SAT proved the model infeasible)"
    if status == "FEASIBLE":
        return (f"a placement of {sites} sites exists, but CP-SAT did not prove it the narrowest "
                f"within {work:g} units of deterministic work; an unproven width is not taken")
    return (f"the search for the narrowest placement ended {status} after {work:g} units of "
            f"deterministic work: undecided, not a width")


class Placer:
    """Phase 1 then phase 2 on one model: the narrowest width, then at that width (or a wider
    one) placements in order of estimated wiring, each excluding the ones routing refused.
    ``problem`` says why phase 1 gave no proven width (then ``sites`` is not to be used)."""

    def __init__(self, nl: Netlist, fp: Floorplan, folds: dict, r: Rules, site: int):
        self.args = (nl, fp, folds, r, site)
        self.model = _Model(*self.args)
        self.sites, self.status = self.model.solve_width()
        self.problem = width_problem(self.sites, self.status, PHASE1_WORK)

    def placement(self, sites: int, cut: dict | None = None) -> tuple:
        """(Placement or None, status, cut of it) at ``sites``; a new width restarts phase 2."""
        if getattr(self.model, "fixed", None) not in (None, sites):
            last = self.model._last
            self.model = _Model(*self.args)
            self.model._last = last
        if getattr(self.model, "fixed", None) is None:
            self.model.fix_width(sites)
        s, status = self.model.solve_layout(cut)
        if s is None:
            return None, status, None
        return self.model.extract(s, sites, status), status, self.model.cut_of(s)
