"""Fold wide devices into fingers.

A finger keeps the device's L; the fingers' widths add up to the device's W exactly, each on the
5 nm grid, so the kit LVS (which merges parallel devices) sees the schematic's device again.
"""
from __future__ import annotations

from dataclasses import dataclass

from .netlist import Device

GRID_NM = 5


@dataclass(frozen=True)
class Finger:
    device: str
    index: int
    d: str
    g: str
    s: str
    model: str
    w_nm: int
    l_nm: int

    @property
    def kind(self):
        return "p" if "pmos" in self.model else "n"

    @property
    def hv(self):
        return "_hv_" in self.model

    @property
    def name(self):
        return f"{self.device}.{self.index}"


def device_w_nm(dev: Device) -> int:
    return round(dev.total_w * 1000)


def split(w_nm: int, nf: int) -> list[int]:
    """nf widths on the 5 nm grid adding up to w_nm, the wider ones first."""
    units = w_nm // GRID_NM
    base, extra = divmod(units, nf)
    return [(base + (1 if i < extra else 0)) * GRID_NM for i in range(nf)]


def finger_counts(dev: Device, min_w_nm: int, max_w_nm: int, limit: int = 8) -> list[int]:
    """Finger counts that cut the device into equal fingers on the grid, each within limits.

    Equal fingers only: a diffusion strip must keep one width, since the kit LVS takes a gate's
    W from the source/drain edges beside it."""
    w = device_w_nm(dev)
    out = []
    for nf in range(1, limit + 1):
        if w % (nf * GRID_NM):
            continue
        if min_w_nm <= w // nf <= max_w_nm:
            out.append(nf)
    return out


def fold(dev: Device, nf: int) -> list[Finger]:
    return [Finger(dev.name, i, dev.d, dev.g, dev.s, dev.model, wf, round(dev.l * 1000))
            for i, wf in enumerate(split(device_w_nm(dev), nf))]
