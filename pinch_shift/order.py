"""order: the diffusion order of each device's fingers (a block), what two blocks may share,
and networkx Euler trails that order the blocks of a device class into the fewest strips.

A block is a device's fingers in a row along the region's axis u: SD, gate, SD, ... with the
SD nets alternating S and D (docs/FLOORPLAN.md 2).  The placer decides which blocks stand next
to each other; the Euler trails are its starting point (a solution hint) and the lower bound
on diffusion breaks it reports.
"""
from __future__ import annotations

from dataclasses import dataclass

import networkx as nx

from .fold import FoldOption, contact_depth
from .geom import nm
from .netlist import Device, Netlist
from .rules import Rules


@dataclass(frozen=True)
class Block:
    device: str
    model: str
    nf: int
    variant: int        # 0: starts with S, 1: with D
    W: int
    L: int
    ext: int
    e: int              # end SD length
    c: int              # contacted SD length between gates
    length: int
    nets: tuple         # SD nets, nf + 1 of them, along u
    gate: str
    gates: tuple        # (u0, u1) of each gate from the block start

    @property
    def left(self) -> str:
        return self.nets[0]

    @property
    def right(self) -> str:
        return self.nets[-1]


def sd_lengths(W: int, r: Rules) -> tuple[int, int]:
    """(end SD, contacted SD between gates); a dog-bone (W below one contact's depth) keeps its
    widened SD Gat.d from the gate poly."""
    cw, ce = nm(r.cnt_w), nm(r.cnt_act_enc)
    cg = nm(r.cnt_gate_s)
    if W < contact_depth(r):
        cg = max(cg, nm(r.poly_act_s) + ce)
    return ce + cw + cg, 2 * cg + cw


def block(d: Device, o: FoldOption, variant: int, r: Rules) -> Block:
    e, c = sd_lengths(o.W, r)
    a, b = (d.s, d.d) if variant == 0 else (d.d, d.s)
    nets = tuple(a if k % 2 == 0 else b for k in range(o.nf + 1))
    gates, u = [], e
    for k in range(o.nf):
        gates.append((u, u + o.L))
        u += o.L + (c if k < o.nf - 1 else 0)
    length = 2 * e + o.nf * o.L + (o.nf - 1) * c
    return Block(d.name, d.model, o.nf, variant, o.W, o.L, o.ext, e, c, length, nets, d.g,
                 tuple(gates))


def series_nets(nl: Netlist) -> set:
    """Pure series nodes: no port, no device's gate, exactly two SD terminals (docs 2)."""
    count: dict = {}
    for d in nl.devices:
        for n in (d.d, d.s):
            count[n] = count.get(n, 0) + d.m
    gates = {d.g for d in nl.devices}
    return {n for n, k in count.items() if k == 2 and n not in gates and n not in nl.ports}


def unc_len(a: Block, b: Block, axis: str, r: Rules) -> int:
    """Uncontacted SD between two gates: rows keep the contacted pitch (gates of nMOS and pMOS
    rows line up); columns only Gat.b / Gat.b1 and the pads' own spacing."""
    if axis == "row":
        return a.c
    pad = nm(r.cnt_w + 2 * r.cnt_poly_enc)
    space = nm(r.hv_gate_s) if "_hv_" in a.model else nm(r.poly_s)
    ph_a, ph_b = max(a.L, pad), max(b.L, pad)
    return max(space, (ph_a + ph_b) // 2 + nm(r.poly_s) - (a.L + b.L) // 2)


def share(a: Block, b: Block, axis: str, series: set, r: Rules) -> int | None:
    """Least length of the SD a (left) and b (right) share, or None when they may not share:
    equal nets, model and L, and equal W or no dog-bone (the Activ then steps in the SD)."""
    if a.right != b.left or a.model != b.model or a.L != b.L or a.device == b.device:
        return None
    if a.W != b.W and min(a.W, b.W) < contact_depth(r):
        return None
    if a.right in series and a.nf == 1 and b.nf == 1:
        return unc_len(a, b, axis, r)
    return a.c


def pad_range(blk: Block, k: int, r: Rules) -> tuple[int, int]:
    """Where gate k's pad contact centre may sit along u (a point unless L exceeds a pad)."""
    g0, g1 = blk.gates[k]
    half = nm(r.cnt_w / 2 + r.cnt_poly_enc)
    if g1 - g0 <= 2 * half:
        return (g0 + g1) // 2, (g0 + g1) // 2
    return g0 + half, g1 - half


def euler_order(devs: list[Device]) -> list[list[str]]:
    """Device names in trails of the SD multigraph (each device an edge between its S and D):
    the fewest diffusion strips the devices can form, as a hint to the placer."""
    if not devs:
        return []
    g = nx.MultiGraph()
    for d in sorted(devs, key=lambda d: d.name):
        g.add_edge(d.s, d.d, key=d.name)
    out = []
    for comp in sorted(nx.connected_components(g), key=lambda c: sorted(c)):
        sub = nx.MultiGraph(g.subgraph(comp))
        odd = sorted(n for n, deg in sub.degree() if deg % 2)
        hub = "\0hub"
        for n in odd:
            sub.add_edge(hub, n, key=f"\0dummy:{n}")
        start = hub if odd else sorted(comp)[0]
        cur: list = []
        for u, v, k in nx.eulerian_circuit(sub, source=start, keys=True):
            if k.startswith("\0dummy"):
                if cur:
                    out.append(cur)
                cur = []
                continue
            cur.append(k)
        if cur:
            out.append(cur)
    return out
