"""fold: the finger counts each device may be cut into, per region it may go to.

A finger keeps the device's L; the fingers' widths are equal and add up to the device's W
exactly on the 5 nm grid, so the kit LVS (which merges parallel devices, and takes a gate's W
from the source/drain edges beside it) sees the schematic's device again.
"""
from __future__ import annotations

from dataclasses import dataclass

from . import PinchError
from .floorplan import Floorplan, Region, regions_for
from .geom import nm
from .netlist import Device, Netlist
from .rules import Rules

GRID_NM = 5
MAX_FINGERS = 10
COLUMN_MAX_W = 4000     # a column's fingers: wider only adds width, never fits better


@dataclass(frozen=True)
class FoldOption:
    device: str
    region: str
    nf: int
    W: int          # finger width (gate depth), nm
    L: int
    ext: int        # Activ depth at a contacted SD: max(W, one contact with its enclosure)


def min_w(d: Device, r: Rules) -> int:
    """The smallest gate W of the device's model (c4m: thick oxide 0.3 um, thin Act.a)."""
    return nm(r.hv_w) if d.hv else nm(r.act_w)


def contact_depth(r: Rules) -> int:
    return nm(r.cnt_w + 2 * r.cnt_act_enc)


def tap_depth(r: Rules) -> int:
    """A tap block's Activ depth: one contact's, or more where 300 nm along u would leave it
    below Act.d."""
    import math
    d = contact_depth(r)
    return max(d, math.ceil(r.act_area * 1e6 / d / 5) * 5)


def capacity(g: Region) -> tuple[int, int]:
    """(largest W, largest ext) a row region can hold on its own; columns: (COLUMN_MAX_W, big)."""
    if g.axis == "col":
        return COLUMN_MAX_W, 10 ** 6
    if g.pad > 0:
        return g.near_hi - g.far_gate, g.near_hi - g.far_act
    return g.far_gate - g.near_lo, g.far_act - g.near_lo


def options(d: Device, regions: list, r: Rules) -> list[FoldOption]:
    w = round(d.total_w * 1000)
    L = round(d.l * 1000)
    out = []
    for g in regions:
        wmax, emax = capacity(g)
        for nf in range(1, MAX_FINGERS + 1):
            if w % (nf * GRID_NM):
                continue
            wf = w // nf
            ext = max(wf, contact_depth(r))
            if wf < min_w(d, r) or wf > wmax or ext > emax:
                continue
            if g.axis == "col" and L > g.gate_hi - g.gate_lo:
                continue
            out.append(FoldOption(d.name, g.name, nf, wf, L, ext))
    return out


def fold(nl: Netlist, fp: Floorplan, r: Rules) -> dict:
    """{device: [FoldOption]}; a device with none stops synthesis, saying why."""
    rail = nl.spec.rail if nl.spec is not None else "VDD"
    out = {}
    for d in nl.devices:
        regs = regions_for(fp, d, rail)
        opts = options(d, regs, r)
        if not opts:
            lim = ", ".join(f"{g.name} W <= {capacity(g)[0] / 1000:g} um" for g in regs[:3])
            raise PinchError(f"{nl.name}: {d.name} ({d.model}, W {d.total_w:g} um, L {d.l:g} um)"
                             f" has no legal folding at {fp.rows}-row height: equal fingers on "
                             f"the {GRID_NM} nm grid of at least {min_w(d, r) / 1000:g} um "
                             f"(the model's minimum W) and within the region ({lim})")
        out[d.name] = opts
    why = column_shortage(nl, fp, out, r)
    if why:
        raise PinchError(f"{nl.name}: no {fp.rows}-row floorplan: {why}")
    return out


def column_shortage(nl: Netlist, fp: Floorplan, folds: dict, r: Rules) -> str | None:
    """Why a strip's columns cannot hold its devices, found before any search (pure; None when
    this count finds nothing).  A device whose every block, less both end source/drains, is
    longer than half its column's Activ span cannot share a column with another such device:
    two of them, abutted and sharing, still overrun the span.  More of them in one strip than
    the strip has columns (K_COLUMNS) is no floorplan."""
    from .floorplan import K_COLUMNS
    from .order import sd_lengths
    regions = {g.name: g for g in fp.regions}
    alone: dict = {}
    for d in nl.devices:
        opts = folds[d.name]
        gs = [regions[o.region] for o in opts]
        if any(g.axis != "col" for g in gs) or len({g.strip for g in gs}) != 1:
            continue
        span = min(g.act_hi - g.act_lo for g in gs)

        def core(o):      # the block's length less both end SDs
            c = sd_lengths(o.W, r)[1]
            return o.nf * o.L + (o.nf - 1) * c
        shortest = min(core(o) for o in opts)
        if 2 * shortest > span:
            alone.setdefault(gs[0].strip, []).append((d.name, shortest, span))
    for k, devs in sorted(alone.items()):
        if len(devs) > K_COLUMNS:
            names = ", ".join(n for n, _, _ in devs)
            least, span = min(x for _, x, _ in devs), devs[0][2]
            return (f"{names} each need a column of strip s{k} to themselves (a block of at "
                    f"least {least / 1000:g} um between its end source/drains, more than half "
                    f"the column's {span / 1000:g} um Activ span): {len(devs)} columns, and a "
                    f"strip holds {K_COLUMNS} (docs/FLOORPLAN.md, section 3)")
    return None
