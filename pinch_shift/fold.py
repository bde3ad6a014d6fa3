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
    return out
