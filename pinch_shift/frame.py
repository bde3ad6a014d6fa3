"""The row frame of sg13g2_stdcell, measured from the kit's own GDS and LEF.

A cell that abuts kit cells must repeat their rails, taps, NWell and pSD edges exactly; typing
those numbers in would go stale silently, so they are read from the kit every run.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache

import klayout.db as kdb

from . import PinchError, kit
from .layers import ld


@dataclass(frozen=True)
class Frame:
    site_w: float        # CoreSite width
    row_h: float         # CoreSite height
    rail_w: float        # Metal1 rail width, centred on y=0 and y=row_h
    tap_act: tuple       # (y0, y1) of the rail tap Activ around y=0
    tap_psd: tuple       # (y0, y1) of the pSD tap strip around y=0
    psd_band: tuple      # (y0, y1) of the full-width pSD band
    psd_over: float      # how far pSD runs past the cell sides
    nwell: tuple         # (y0, y1) of NWell
    nwell_over: float    # how far NWell runs past the cell sides
    ntap_act: tuple      # (y0, y1) of the VDD rail tap Activ


def _um(v):
    return round(v / 1000.0, 4)


@lru_cache(maxsize=1)
def measure(probe: str = "sg13g2_inv_1") -> Frame:
    gds, lef = kit.stdcell_gds(), kit.stdcell_lef()
    m = re.search(r"^SITE\s+CoreSite\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(), re.S | re.M)
    if not m:
        raise PinchError(f"{lef}: no SITE CoreSite")
    site_w, row_h = float(m.group(1)), float(m.group(2))
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(probe)
    if cell is None:
        raise PinchError(f"nokit: {probe} not in {gds}")

    def boxes(name):
        li = ly.find_layer(*ld(name))
        if li is None:
            return []
        return [s.bbox() for s in cell.shapes(li).each()]

    bound = boxes("prBoundary")[0]
    w = bound.width()
    # The rail is what Metal1 holds along the cell's left edge (straps into the cell excluded).
    m1 = kdb.Region(cell.begin_shapes_rec(ly.find_layer(*ld("Metal1")))).merged()
    edge = m1 & kdb.Region(kdb.Box(bound.left, bound.bottom - 1000, bound.left + 10, bound.top + 1000))
    rail = min((p.bbox() for p in edge.each()), key=lambda b: abs(b.center().y))
    taps = [b for b in boxes("Activ") if b.width() >= w]
    tap = min(taps, key=lambda b: abs(b.center().y))
    ntap = max(taps, key=lambda b: b.center().y)
    psd = boxes("pSD")
    psd_tap = min(psd, key=lambda b: abs(b.center().y))
    psd_band = max(psd, key=lambda b: b.center().y)
    nw = boxes("NWell")[0]
    return Frame(
        site_w=site_w, row_h=row_h, rail_w=_um(rail.height()),
        tap_act=(_um(tap.bottom), _um(tap.top)), tap_psd=(_um(psd_tap.bottom), _um(psd_tap.top)),
        psd_band=(_um(psd_band.bottom), _um(psd_band.top)), psd_over=_um(bound.left - psd_band.left),
        nwell=(_um(nw.bottom), _um(nw.top)), nwell_over=_um(bound.left - nw.left),
        ntap_act=(_um(ntap.bottom), _um(ntap.top)))
