"""XOR our cell against the kit's cells: our cells must not be copies of kit cells.

Compared layers: Activ 1/0, GatPoly 5/0, Metal1 8/0.

* Whole cell: every cell of sg13g2_stdcell.gds and the LevelUp cells of sg13g2_io.gds whose
  frame (prBoundary 189/4, or bbox when a cell has none) or bbox has the same width and height
  as ours, compared as drawn and mirrored (MX, MY, R180), aligned on the lower-left corner.
* Windows: a double-height cell is never the size of a kit cell, but a kit cell could still be
  pasted into it.  So every sg13g2_stdcell frame is also slid over ours, on every site and row,
  in all four orientations, and both sides are clipped to the window before the XOR.

"equal" means all three XORs are empty for some placement.
"""

from __future__ import annotations

import time
from dataclasses import dataclass, field

from ..layers import ld
from ._kit import io_gds, klayout_db, open_cell, stdcell_gds

COMPARED = ("Activ", "GatPoly", "Metal1")
ORIENTATIONS = ("r0", "mx", "my", "r180")


@dataclass
class XorResult:
    cell: str
    compared: list[str] = field(default_factory=list)  # kit cells of the same size
    equal: list[tuple[str, str]] = field(default_factory=list)  # (kit cell, orientation) with empty XOR
    inside: list[tuple[str, str, float, float]] = field(default_factory=list)  # (kit, orient, x, y um) windows equal to a kit cell
    windows: int = 0  # window placements compared
    diff: dict[str, dict[str, int]] = field(default_factory=dict)  # kit cell -> best orientation's XOR area per layer (dbu^2)
    seconds: float = 0.0

    @property
    def ok(self) -> bool:
        return not self.equal and not self.inside

    def summary(self) -> str:
        if self.equal:
            return "XOR equal to kit cell(s): " + ", ".join(f"{c} ({o})" for c, o in self.equal)
        if self.inside:
            return "XOR: kit cell(s) inside: " + ", ".join(
                f"{c} ({o}) at {x:g},{y:g} um" for c, o, x, y in self.inside)
        whole = (f"differs from all {len(self.compared)} same-size kit cell(s)" if self.compared
                 else "no kit cell has this size")
        return f"XOR: {whole}; no kit cell inside ({self.windows} windows)"


def _frames(db, ly, cell):
    """(frame, bbox) of a cell; frame = prBoundary, else bbox."""
    bb = cell.bbox()
    pb = ly.find_layer(*ld("prBoundary"))
    fr = cell.bbox_per_layer(pb) if pb is not None else db.Box()
    return (bb if fr.empty() else fr), bb


def _regions(db, ly, cell, scale):
    out = {}
    for name in COMPARED:
        idx = ly.find_layer(*ld(name))
        r = db.Region(cell.begin_shapes_rec(idx)) if idx is not None else db.Region()
        if scale != 1.0:
            r = r.transformed(db.ICplxTrans(scale))
        out[name] = r.merged()
    return out


def _orient(db, name):
    return {"r0": db.Trans(db.Trans.R0), "mx": db.Trans(db.Trans.M0), "my": db.Trans(db.Trans.M90),
            "r180": db.Trans(db.Trans.R180)}[name]


def _same(a, b):
    return abs(a.width() - b.width()) <= 1 and abs(a.height() - b.height()) <= 1


def kit_candidates(db):
    """Yield (layout, cell) for every stdcell and every io LevelUp cell."""
    ly = db.Layout()
    ly.read(str(stdcell_gds()))
    for c in ly.each_cell():
        yield ly, c
    io = db.Layout()
    io.read(str(io_gds()))
    for c in io.each_cell():
        if "levelup" in c.name.lower():
            yield io, c


def xor_against_kit(gds, topcell: str | None = None) -> XorResult:
    db = klayout_db()
    t0 = time.monotonic()
    stdcell_gds(), io_gds()  # nokit before anything else
    ours_ly, ours = open_cell(gds, topcell)
    res = XorResult(cell=ours.name)
    cache = {}
    for ly, kc in kit_candidates(db):
        scale = ly.dbu / ours_ly.dbu
        kfr, kbb = _frames(db, ly, kc)
        kfr, kbb = kfr.transformed(db.ICplxTrans(scale)), kbb.transformed(db.ICplxTrans(scale))
        ofr, obb = _frames(db, ours_ly, ours)
        pairs = []
        if _same(ofr, kfr):
            pairs.append((ofr, kfr))
        if _same(obb, kbb):
            pairs.append((obb, kbb))
        if not pairs:
            continue
        res.compared.append(kc.name)
        kreg = _regions(db, ly, kc, scale)
        if "ours" not in cache:
            cache["ours"] = _regions(db, ours_ly, ours, 1.0)
        oreg = cache["ours"]
        best = None
        for ofrm, kfrm in pairs:
            for o in ORIENTATIONS:
                t = _orient(db, o)
                moved = ofrm.transformed(t)
                shift = db.Trans(kfrm.left - moved.left, kfrm.bottom - moved.bottom)
                tt = shift * t
                areas = {n: (oreg[n].transformed(tt) ^ kreg[n]).area() for n in COMPARED}
                if all(a == 0 for a in areas.values()):
                    if (kc.name, o) not in res.equal:
                        res.equal.append((kc.name, o))
                if best is None or sum(areas.values()) < sum(best.values()):
                    best = areas
        res.diff[kc.name] = best
    _windows(db, ours_ly, ours, res)
    res.seconds = time.monotonic() - t0
    return res


def _windows(db, ours_ly, ours, res, site_um=0.48):
    """Slide every sg13g2_stdcell frame over our cell (sites x rows, four orientations)."""
    ofr, _ = _frames(db, ours_ly, ours)
    oreg = _regions(db, ours_ly, ours, 1.0)
    kit = db.Layout()
    kit.read(str(stdcell_gds()))
    scale = kit.dbu / ours_ly.dbu
    site = int(round(site_um / ours_ly.dbu))
    shapes = {}  # (width, height) -> [(kit cell, orientation, {layer: region at origin})]
    for kc in kit.each_cell():
        kfr, _ = _frames(db, kit, kc)
        kfr = kfr.transformed(db.ICplxTrans(scale))
        if kfr.width() > ofr.width() or kfr.height() > ofr.height() or kfr.empty():
            continue
        kreg = _regions(db, kit, kc, scale)
        for o in ORIENTATIONS:
            t = _orient(db, o)
            moved = kfr.transformed(t)
            tt = db.Trans(-moved.left, -moved.bottom) * t
            frame = db.Region(db.Box(0, 0, kfr.width(), kfr.height()))
            regs = {n: (kreg[n].transformed(tt) & frame).merged() for n in COMPARED}
            shapes.setdefault((kfr.width(), kfr.height()), []).append((kc.name, o, regs))
    for (w, h), cands in sorted(shapes.items()):
        for y in range(ofr.bottom, ofr.top - h + 1, h):
            for x in range(ofr.left, ofr.right - w + 1, site):
                win = db.Region(db.Box(x, y, x + w, y + h))
                back = db.Trans(-x, -y)
                ours_here = {n: (oreg[n] & win).transformed(back).merged() for n in COMPARED}
                area = {n: r.area() for n, r in ours_here.items()}
                res.windows += 1
                for name, o, regs in cands:
                    if any(regs[n].area() != area[n] for n in COMPARED):
                        continue   # cheap reject: an equal window has equal areas
                    if all((regs[n] ^ ours_here[n]).is_empty() for n in COMPARED):
                        res.inside.append((name, o, round(x * ours_ly.dbu, 3),
                                           round(y * ours_ly.dbu, 3)))
