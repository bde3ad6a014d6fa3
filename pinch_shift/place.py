"""Place fingers into the columns of a double-height thick-oxide cell.

Floorplan (left to right), every distance a rule value:
  LV   thin-oxide column; its pMOS sit in the row's VDD NWell band, which merges with the left
       neighbour's, its nMOS below/above it as in a kit cell.
  GAP1 thick-oxide nMOS column in the PWell between the VDD NWell and the VDDH NWell (NW.b1).
  HVP  thick-oxide pMOS column in the cell's own VDDH NWell, with the NWell tap.
  GAP2 thick-oxide nMOS column between the VDDH NWell and the right neighbour's NWell (NW.b1).
Gates run horizontally (channel width along x) so a column can be as narrow as one finger, and
fingers of a column share source/drain regions along an Euler chain.

OR-Tools CP-SAT chooses finger counts and columns to make the cell as narrow as possible; an
exact packer checks each column's height (rails crossing the column keep contact rows off them)
and feeds infeasible columns back as cuts.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, field

from . import PinchError
from .fold import Finger, finger_counts, fold, device_w_nm
from .frame import Frame
from .netlist import Netlist
from .order import Chain, chains
from .rules import Rules


def nm(um: float) -> int:
    return int(round(um * 1000))


@dataclass(frozen=True)
class Zone:
    name: str
    cls: str            # lvn, lvp, hvn, hvp
    y0: int             # active may start here
    y1: int             # active must end here
    g0: int             # gates may start here
    g1: int             # gates must end here
    row_bands: tuple    # (lo, hi): no contact-row centre strictly inside
    pad_bands: tuple    # (lo, hi): no gate-pad centre strictly inside


@dataclass
class PlacedChain:
    chain: Chain
    zone: str
    column: str
    x: int                      # active left
    w: int                      # finger width
    sds: list                   # [(y0, y1, yc or None, net)]
    gates: list                 # [(y0, y1, finger)]

    @property
    def y0(self):
        return self.sds[0][0]

    @property
    def y1(self):
        return self.sds[-1][1]


@dataclass
class PlacedTap:
    net: str
    x0: int
    x1: int
    y0: int
    y1: int
    kind: str                   # ntap / ptap


@dataclass
class Placement:
    name: str
    W: int
    H: int
    sites: int
    columns: dict               # name -> (x_active_left, width)
    chains: list
    taps: list
    nwells: list                # [(x0, y0, x1, y1, net)]
    tgo: tuple | None
    lv_right: int               # right end of thin-oxide features (ntap, pSD)
    choice: dict                # device -> (nf, column)
    heights: dict = field(default_factory=dict)


# ---------------------------------------------------------------------------------------------
# geometry of one chain along y

def chain_dims(r: Rules):
    end_sd = nm(r.cnt_act_enc + r.cnt_w + r.cnt_gate_s)
    in_sd = nm(2 * r.cnt_gate_s + r.cnt_w)
    cnt_off_end = nm(r.cnt_act_enc + r.cnt_w / 2)        # contact centre from the active end
    return end_sd, in_sd, cnt_off_end


def contacted(chain: Chain, i: int, outside: set) -> bool:
    """SD region i needs a contact unless it only joins its two neighbouring fingers."""
    if i == 0 or i == len(chain.nets) - 1:
        return True
    return chain.nets[i] in outside


def _in(v, bands):
    return any(lo < v < hi for lo, hi in bands)


def _lift(v, bands):
    for lo, hi in bands:
        if lo < v < hi:
            return hi
    return v


def pack_chain(chain: Chain, y_start: int, zone: Zone, r: Rules, outside: set):
    """Lay one chain bottom-up from y_start; stretch source/drain regions so that no contact
    row or gate pad lands on a rail.  Returns (sds, gates) or None if it leaves the zone."""
    end_sd, in_sd, off = chain_dims(r)
    half_cnt = nm(r.cnt_w / 2)
    gate_gap = nm(r.cnt_gate_s) + half_cnt
    sp_gate = nm(r.hv_gate_s if chain.fingers[0].hv else r.poly_s)
    y = max(y_start, zone.y0)
    # first contact row
    yc = _lift(y + off, zone.row_bands)
    y = yc - off
    # first gate must respect g0
    first_g = max(yc + gate_gap, zone.g0)
    first_g = _lift_gate(first_g, chain.fingers[0].l_nm, zone)
    sds = [(y, first_g, yc, chain.nets[0])]
    gates = []
    g = first_g
    for i, f in enumerate(chain.fingers):
        gates.append((g, g + f.l_nm, f))
        top = g + f.l_nm
        k = i + 1
        if k == len(chain.fingers):
            yc = _lift(top + gate_gap, zone.row_bands)
            y_end = yc + off
            sds.append((top, y_end, yc, chain.nets[k]))
            break
        nxt = chain.fingers[k]
        if contacted(chain, k, outside):
            yc = _lift(top + gate_gap, zone.row_bands)
            g_next = yc + gate_gap
        else:
            yc = None
            g_next = top + sp_gate
        g_next = _lift_gate(g_next, nxt.l_nm, zone)
        sds.append((top, g_next, yc, chain.nets[k]))
        g = g_next
    if sds[-1][1] > zone.y1 or gates[-1][1] > zone.g1:
        return None
    return sds, gates


def _lift_gate(g, l, zone):
    c = g + l // 2
    for lo, hi in zone.pad_bands:
        if lo < c < hi:
            return hi - l // 2
    return g


def pack_column(items, zone: Zone, r: Rules, outside: set, tap_h: int | None = None,
                limit: int = 5040, rails: dict | None = None):
    """Exact packing of chains (and an optional tap) in one zone: every order and orientation,
    lowest top wins.  Returns (top, [("chain", chain, sds, gates) | ("tap", y0, y1)]) or None."""
    act_s = nm(r.act_s)
    rails = rails or {}
    things = list(items) + (["TAP"] if tap_h else [])
    best = None
    tried = 0
    for perm in itertools.permutations(range(len(things))):
        chain_idx = [i for i in perm if things[i] != "TAP"]
        for flips in itertools.product((False, True), repeat=len(chain_idx)):
            tried += 1
            if tried > limit:
                break
            flip = dict(zip(chain_idx, flips))
            y = zone.y0
            placed = []
            ok = True
            for i in perm:
                t = things[i]
                if t == "TAP":
                    y0 = _lift_tap(y, tap_h, zone, r)
                    placed.append(("tap", y0, y0 + tap_h))
                    y = y0 + tap_h + act_s
                    continue
                ch = t.flipped() if flip[i] else t
                res = pack_chain(ch, y, zone, r, outside)
                if res is None:
                    ok = False
                    break
                sds, gates = res
                placed.append(("chain", ch, sds, gates))
                y = sds[-1][1] + act_s
            if not ok:
                continue
            top = y - act_s
            if top > zone.y1:
                continue
            # Height is free (the column is as tall as the cell); prefer supply contacts next to
            # their rails so the router has less to carry, then the lower stack.
            key = (_rail_cost(placed, rails), top)
            if best is None or key < best[0]:
                best = (key, placed)
    return None if best is None else (best[0][1], best[1])


def _trapped(chain: Chain, outside: set) -> bool:
    """A contacted source/drain between two gates of a thin-oxide column has no way out: the
    column sits at the cell edge and its gate pads close the other side."""
    return any(contacted(chain, i, outside) for i in range(1, len(chain.nets) - 1))


def _rail_cost(placed, rails):
    cost = 0
    for it in placed:
        if it[0] != "chain":
            continue
        for (_, _, yc, net) in it[2]:
            if yc is not None and net in rails:
                cost += min(abs(yc - y) for y in rails[net])
    return cost


def _lift_tap(y, h, zone, r):
    c = y + h // 2
    for lo, hi in zone.row_bands:
        if lo < c < hi:
            return hi - h // 2
    return max(y, zone.y0)


# ---------------------------------------------------------------------------------------------
# floorplan

@dataclass(frozen=True)
class Plan:
    W: int
    terms: tuple        # raw widths before rounding to sites (each linear in the widths)
    xs: dict            # column -> active left x
    widths: dict        # column -> allowed max width (None: free)
    nw_vdd: tuple
    nw_vddh: tuple
    lv_right: int
    tgo: tuple


def pad_ext(r: Rules) -> int:
    """How far a gate-contact pad reaches right of its active."""
    return nm(-r.cnt_act_enc + r.m1_cnt_enc + r.m1_s + r.cnt_w + r.cnt_poly_enc)


def zones(r: Rules, fr: Frame):
    H = nm(2 * fr.row_h)
    rail = nm(fr.row_h)
    tap_top = nm(fr.tap_act[1])
    psd_tap = nm(fr.tap_psd[1])
    nw0 = nm(fr.nwell[0])
    band0, band1 = nm(fr.psd_band[0]), nm(fr.psd_band[1])
    half_rail = nm(fr.rail_w / 2)
    row_b = ((rail - half_rail - nm(r.m1_wide_s) - nm(r.m1_w / 2),
              rail + half_rail + nm(r.m1_wide_s) + nm(r.m1_w / 2)),)
    pad_half = nm(r.cnt_w / 2 + r.m1_cnt_enc)
    pad_b = ((rail - half_rail - nm(r.m1_wide_s) - pad_half,
              rail + half_rail + nm(r.m1_wide_s) + pad_half),)

    def mirror(z: Zone, name):
        return Zone(name, z.cls, H - z.y1, H - z.y0, H - z.g1, H - z.g0, z.row_bands, z.pad_bands)

    lvn = Zone("lvn0", "lvn", max(tap_top + nm(r.act_s), psd_tap + nm(r.psd_sep_act)),
               min(nw0 - nm(r.nw_sep_lv), band0 - nm(r.psd_sep_act)),
               psd_tap + nm(r.nsd_gate_lv), band0 - nm(r.nsd_gate_lv), row_b, pad_b)
    lvp = Zone("lvp0", "lvp", max(nw0 + nm(r.nw_enc_lv), band0 + nm(r.psd_enc_act)),
               band1 - nm(r.psd_enc_act), band0 + nm(r.psd_gate_lv), band1 - nm(r.psd_gate_lv),
               row_b, pad_b)
    # ThickGateOx clears the rail taps (TGO.b) and keeps half of TGO.e from the top and bottom
    # edges, so a copy stacked or mirrored across a VSS rail is TGO.e-clean too
    tgo_y0 = max(tap_top + nm(r.tgo_act_s), nm(r.tgo_s / 2))
    hvn = Zone("hvn", "hvn", max(tgo_y0 + nm(r.tgo_enc_act), psd_tap + nm(r.psd_sep_act)),
               H - max(tgo_y0 + nm(r.tgo_enc_act), psd_tap + nm(r.psd_sep_act)),
               max(tgo_y0 + nm(r.tgo_gate_enc), psd_tap + nm(r.nsd_gate_hv)),
               H - max(tgo_y0 + nm(r.tgo_gate_enc), psd_tap + nm(r.nsd_gate_hv)), row_b, pad_b)
    nwh0 = tap_top + nm(r.nw_f)
    hvp = Zone("hvp", "hvp", max(nwh0 + nm(r.nw_enc_hv), tgo_y0 + nm(r.tgo_enc_act)),
               H - max(nwh0 + nm(r.nw_enc_hv), tgo_y0 + nm(r.tgo_enc_act)),
               nwh0 + nm(r.nw_enc_hv), H - nwh0 - nm(r.nw_enc_hv), row_b, pad_b)
    return {"lvn0": lvn, "lvp0": lvp, "lvn1": mirror(lvn, "lvn1"), "lvp1": mirror(lvp, "lvp1"),
            "GAP1": hvn, "GAP2": hvn, "HVP": hvp}, (tgo_y0, H - tgo_y0), (nwh0, H - nwh0)


def plan(r: Rules, fr: Frame, w_lv: int, w_p: int, w_n2: int) -> Plan:
    site = nm(fr.site_w)
    pe = pad_ext(r)
    xl = max(nm(r.poly_ext + r.poly_s / 2), nm(r.psd_gate_lv) - nm(fr.psd_over), nm(r.act_s / 2))
    xl = math.ceil(xl / 10) * 10
    lv_act_r = xl + w_lv
    ntap_r = lv_act_r
    nw_r = max(lv_act_r + nm(r.nw_enc_lv), ntap_r + nm(r.nw_e))
    lv_right = max(lv_act_r + nm(r.psd_gate_lv), ntap_r)
    nwh_l = nw_r + nm(r.nw_b1)
    g1_x = nw_r + nm(r.nw_sep_hv)
    g1_w = nwh_l - nm(r.nw_sep_hv) - g1_x
    p_x = nwh_l + nm(r.nw_enc_hv)
    nwh_r = p_x + w_p + nm(r.nw_enc_hv)
    g2_x = nwh_r + nm(r.nw_sep_hv)
    over = nm(fr.nwell_over)
    terms = (nwh_r + nm(r.nw_b1) + over,                      # PWell to the neighbour's NWell
             max(g2_x + w_n2 + nm(r.nw_sep_hv) + over,        # GAP2 nMOS to that NWell
                 g2_x + w_n2 + pe + nm(r.poly_s / 2),         # GAP2 gate pads inside the cell
                 g2_x + w_n2 + nm(r.tgo_gate_enc + r.tgo_s / 2)))  # TGO half TGO.e off the edge
    W = math.ceil(max(terms) / site) * site
    tgo_l = g1_x - nm(r.tgo_gate_enc)
    if tgo_l < max(lv_act_r, ntap_r) + nm(r.tgo_act_s):
        raise PinchError("floorplan: ThickGateOx would come too close to thin-oxide Activ")
    tgo_r = g2_x + max(w_n2, 0) + nm(r.tgo_gate_enc)
    return Plan(W, terms, {"LV": xl, "GAP1": g1_x, "HVP": p_x, "GAP2": g2_x},
                {"LV": None, "GAP1": g1_w, "HVP": None, "GAP2": None},
                (-over, nw_r), (nwh_l, nwh_r), lv_right, (tgo_l, tgo_r))


# ---------------------------------------------------------------------------------------------
# choice of folds and columns

CLASS_COLUMNS = {"lvn": ["lvn0", "lvn1"], "lvp": ["lvp0", "lvp1"], "hvn": ["GAP1", "GAP2"],
                 "hvp": ["HVP"]}
ZONE_COLUMN = {"lvn0": "LV", "lvn1": "LV", "lvp0": "LV", "lvp1": "LV", "GAP1": "GAP1",
               "GAP2": "GAP2", "HVP": "HVP"}


def dev_class(d):
    return ("hv" if d.hv else "lv") + d.kind


def options(nl: Netlist, r: Rules, fr: Frame):
    """Every (device -> [(nf, zone)]) option, with the GAP1 width limit applied."""
    p0 = plan(r, fr, nm(r.hv_w), nm(r.hv_w), 0)
    g1w = p0.widths["GAP1"]
    out = {}
    for d in nl.devices:
        cls = dev_class(d)
        min_w = nm(r.hv_w) if d.hv else nm(r.act_w)
        opts = []
        for z in CLASS_COLUMNS[cls]:
            max_w = g1w if z == "GAP1" else nm(2.0)
            for nf in finger_counts(d, min_w, max_w):
                opts.append((nf, z))
        if not opts:
            raise PinchError(f"{d.name}: no legal folding of W={d.total_w} um")
        out[d.name] = opts
    return out


def outside_nets(nl: Netlist) -> set:
    """Nets a source/drain region must be contacted for: anything but a pure series node."""
    count = {}
    for d in nl.devices:
        for n in (d.d, d.s):
            count[n] = count.get(n, 0) + d.m
    out = set(nl.ports)
    for d in nl.devices:
        out.add(d.g)
    out |= {n for n, c in count.items() if c > 2}
    return out


def evaluate(nl: Netlist, r: Rules, fr: Frame, choice: dict, outside: set, zs: dict):
    """Exact width and packing of one choice {device: (nf, zone)}; None if it does not fit."""
    by_zone: dict[str, list[Finger]] = {}
    for d in nl.devices:
        nf, z = choice[d.name]
        by_zone.setdefault(z, []).extend(fold(d, nf))
    wmax = {z: max(f.w_nm for f in fs) for z, fs in by_zone.items()}
    w_lv = max([wmax.get(z, 0) for z in ("lvn0", "lvn1", "lvp0", "lvp1")] + [nm(r.act_w)])
    w_p = max(wmax.get("HVP", 0), nm(r.hv_w))
    w_n2 = wmax.get("GAP2", 0)
    try:
        p = plan(r, fr, w_lv, w_p, w_n2)
    except PinchError:
        return None
    if wmax.get("GAP1", 0) > p.widths["GAP1"]:
        return None
    packs = {}
    for z in sorted(set(by_zone) | {"HVP"}):
        fs = by_zone.get(z, [])
        groups: dict = {}
        for f in fs:
            groups.setdefault((f.w_nm, f.l_nm, f.model), []).append(f)
        cs = [c for k in sorted(groups) for c in chains(groups[k])]
        tap_h = nm(r.cnt_w + 2 * r.cnt_act_enc) if z == "HVP" else None
        if z.startswith("lv") and any(_trapped(c, outside) for c in cs):
            return None
        H = nm(2 * fr.row_h)
        res = pack_column(cs, zs[z], r, outside, tap_h,
                          rails={"VSS": (0, H), "VDD": (H // 2,)})
        if res is None:
            return None
        packs[z] = res
    # zones sharing a column must not overlap: lower/upper LV zones are apart by construction
    return p, packs


def place(nl: Netlist, r: Rules, fr: Frame, progress=None, max_rounds: int = 200) -> Placement:
    from ortools.sat.python import cp_model

    outside = outside_nets(nl)
    zs, tgo_y, nwh_y = zones(r, fr)
    opts = options(nl, r, fr)
    classes = {dev_class(d) for d in nl.devices}
    if not {"hvp", "hvn"} <= classes:
        raise PinchError("this floorplan needs thick-oxide nMOS and pMOS (an up-shifter)")
    H = nm(2 * fr.row_h)
    cuts = []
    for rnd in range(max_rounds):
        m = cp_model.CpModel()
        x = {}
        for d in nl.devices:
            for o in opts[d.name]:
                x[d.name, o] = m.NewBoolVar(f"{d.name}_{o[0]}_{o[1]}")
            m.AddExactlyOne(x[d.name, o] for o in opts[d.name])
        devs = {d.name: d for d in nl.devices}

        def fw(dn, o):
            return device_w_nm(devs[dn]) // o[0]
        big = nm(4.0)
        w_lv = m.NewIntVar(0, big, "w_lv")
        w_p = m.NewIntVar(nm(r.hv_w), big, "w_p")
        w_n2 = m.NewIntVar(0, big, "w_n2")
        for (dn, o), v in x.items():
            if o[1].startswith("lv"):
                m.Add(w_lv >= fw(dn, o)).OnlyEnforceIf(v)
            elif o[1] == "HVP":
                m.Add(w_p >= fw(dn, o)).OnlyEnforceIf(v)
            elif o[1] == "GAP2":
                m.Add(w_n2 >= fw(dn, o)).OnlyEnforceIf(v)
        # Height estimate per zone (the exact packer decides; this only steers).
        end_sd, in_sd, _ = chain_dims(r)
        for zn, z in zs.items():
            terms = [v * (o[0] * (devs[dn].l and int(round(devs[dn].l * 1000)) + in_sd))
                     for (dn, o), v in x.items() if o[1] == zn]
            if terms:
                m.Add(sum(terms) <= (z.y1 - z.y0) + in_sd)
        for cut in cuts:
            m.AddBoolOr([x[k].Not() for k in cut])
        sites = m.NewIntVar(0, 200, "sites")
        site = nm(fr.site_w)
        # plan() is linear in each width: term a grows with w_lv + w_p, term b also with w_n2.
        ka, kb = plan(r, fr, 0, 0, 0).terms
        m.Add(sites * site >= ka + w_lv + w_p)
        m.Add(sites * site >= kb + w_lv + w_p + w_n2)
        nfin = sum(v * o[0] for (dn, o), v in x.items())
        m.Minimize(sites * 1000 + nfin)
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = 1
        solver.parameters.max_deterministic_time = 20.0
        st = solver.Solve(m)
        if st not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            raise PinchError(f"{nl.name}: no placement fits the double-height frame")
        choice = {dn: o for (dn, o), v in x.items() if solver.Value(v)}
        res = evaluate(nl, r, fr, choice, outside, zs)
        if res is None:
            # cut this whole combination of zone loads that failed
            bad = _failing_keys(nl, r, fr, choice, outside, zs)
            cuts.append(bad)
            if progress:
                progress(f"  place: round {rnd + 1}: {len(bad)}-device column does not fit, cut")
            continue
        p, packs = res
        if progress:
            progress(f"  place: CP-SAT round {rnd + 1}: width {p.W / 1000:.2f} um "
                     f"({p.W // site} sites)")
        return _build(nl, r, fr, p, packs, choice, zs, tgo_y, nwh_y)
    raise PinchError(f"{nl.name}: placement did not converge in {max_rounds} rounds")


def _failing_keys(nl, r, fr, choice, outside, zs):
    """The option keys of the first zone whose exact packing fails (a no-good cut)."""
    by_zone: dict[str, list] = {}
    for d in nl.devices:
        nf, z = choice[d.name]
        by_zone.setdefault(z, []).append(d.name)
    for z in sorted(set(by_zone) | {"HVP"}):
        sub = {dn: choice[dn] for dn in by_zone.get(z, [])}
        trial = dict(choice)
        ok = _zone_ok(nl, r, fr, sub, z, outside, zs)
        if not ok:
            return [(dn, sub[dn]) for dn in sorted(sub)]
    return [(dn, choice[dn]) for dn in sorted(choice)]


def _zone_ok(nl, r, fr, sub, z, outside, zs):
    fs = [f for d in nl.devices if d.name in sub for f in fold(d, sub[d.name][0])]
    groups: dict = {}
    for f in fs:
        groups.setdefault((f.w_nm, f.l_nm, f.model), []).append(f)
    cs = [c for k in sorted(groups) for c in chains(groups[k])]
    tap_h = nm(r.cnt_w + 2 * r.cnt_act_enc) if z == "HVP" else None
    if z.startswith("lv") and any(_trapped(c, outside) for c in cs):
        return False
    if z == "GAP1":
        p0 = plan(r, fr, 0, 0, 0)
        if any(f.w_nm > p0.widths["GAP1"] for f in fs):
            return False
    return pack_column(cs, zs[z], r, outside, tap_h) is not None


def _build(nl, r, fr, p: Plan, packs, choice, zs, tgo_y, nwh_y) -> Placement:
    H = nm(2 * fr.row_h)
    placed, taps = [], []
    heights = {}
    for z, (top, items) in sorted(packs.items()):
        col = ZONE_COLUMN[z]
        x = p.xs[col]
        heights[z] = top
        for it in items:
            if it[0] == "tap":
                w = max((c.fingers[0].w_nm for kind, c, *_ in
                         [i for i in items if i[0] == "chain"]), default=nm(r.hv_w))
                taps.append(PlacedTap("VDDH", x, x + w, it[1], it[2], "ntap"))
            else:
                _, ch, sds, gates = it
                placed.append(PlacedChain(ch, z, col, x, ch.fingers[0].w_nm, sds, gates))
    tgo = (p.tgo[0], tgo_y[0], p.tgo[1], tgo_y[1])
    nwells = [(p.nw_vdd[0], nm(fr.nwell[0]), p.nw_vdd[1], H - nm(fr.nwell[0]), "VDD"),
              (p.nw_vddh[0], nwh_y[0], p.nw_vddh[1], nwh_y[1], "VDDH")]
    return Placement(nl.name, p.W, H, p.W // nm(fr.site_w), p.xs, placed, taps, nwells, tgo,
                     p.lv_right, choice, heights)


def all_choices(nl: Netlist, r: Rules, fr: Frame):
    """Every fold/column combination, enumerated by CP-SAT (the exhaustive width proof)."""
    from ortools.sat.python import cp_model
    opts = options(nl, r, fr)
    m = cp_model.CpModel()
    x = {}
    for d in nl.devices:
        for o in opts[d.name]:
            x[d.name, o] = m.NewBoolVar(f"{d.name}_{o[0]}_{o[1]}")
        m.AddExactlyOne(x[d.name, o] for o in opts[d.name])
    solver = cp_model.CpSolver()
    solver.parameters.enumerate_all_solutions = True
    solver.parameters.num_workers = 1
    found = []

    class Cb(cp_model.CpSolverSolutionCallback):
        def on_solution_callback(self):
            found.append({dn: o for (dn, o), v in x.items() if self.Value(v)})
    solver.Solve(m, Cb())
    return found


def min_width_exhaustive(nl: Netlist, r: Rules, fr: Frame):
    """(narrowest legal width in nm, number of placements tried, number legal)."""
    outside = outside_nets(nl)
    zs, _, _ = zones(r, fr)
    best, n, legal = None, 0, 0
    for ch in all_choices(nl, r, fr):
        n += 1
        res = evaluate(nl, r, fr, ch, outside, zs)
        if res is None:
            continue
        legal += 1
        if best is None or res[0].W < best:
            best = res[0].W
    return best, n, legal
