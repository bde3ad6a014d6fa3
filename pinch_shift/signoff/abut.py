"""Abutment test: our cell beside kit cells on every edge, and beside copies of itself; kit DRC.

Layout of the test array (rows of the kit row height h, row r spans y = r*h .. (r+1)*h; even rows
R0 (VSS at the bottom), odd rows MX (VSS at the top), so neighbouring rows share their rails):

    part A, kit cells against ours (x = 0 .. a), n even:
    row n   : kit cells over the full width                 (shares our top rail)
    rows 0..n-1: [kit][ours R0][kit][ours MY][kit][ours MX][kit][ours R180][kit]
    row -1  : kit cells over the full width                 (shares our VSS rail at y=0)

    part A, n odd (a flipped odd-height cell has VDD at its bottom, so it sits on a band of
    its own that starts on the VDD boundary at row n, as a kit MX row does):
    row 2n  : kit cells over the full width
    rows n..2n-1: [kit][ours MX][kit][ours R180][kit]
    rows 0..n-1 : [kit][ours R0][kit][ours MY][kit]
    row -1  : kit cells over the full width

    part B, ours against ours (x = a .. a + 4w), right of part A:
    row 4n  : kit cells over the block
    rows 0..4n-1: 4 x 4 copies of ours; block row i has vertical orientation V[i], block column
              j horizontal orientation C[j], the copy V[i] composed with C[j] (MX+MY = R180)
    row -1  : kit cells (part A's row -1 runs on)

n = our height / h (2 for the thick-oxide cells); every cell meets kit cells in all four
orientations. In part B, C = (R0, R0, MY, R0) puts R0 beside R0, right edge against right
edge and left against left; for even n V = (R0, R0, MX, R0) stacks R0 on R0 across the top
rail, then top against top and bottom against bottom (MX about a VSS rail); for odd n the
rails differ, so V alternates R0/MX (top against top, bottom against bottom). Every corner
where four copies meet is in the block too.
The kit groups between copies hold sg13g2_inv_1, sg13g2_buf_1 and sg13g2_fill_1 in an order that
changes with the row, so each row puts a different kit cell against our sides. Kit cells are read
from $PDK_ROOT at run time.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ..layers import ld
from ._kit import SignoffError, klayout_db, open_cell, stdcell_gds

KIT_CELLS = ("sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_fill_1")


@dataclass
class AbutArray:
    gds: Path
    topcell: str
    rows: int  # rows spanned by our cell
    orientations: list[str]  # part A: our copies among kit cells
    width_um: float
    height_um: float
    notes: list[str]
    self_rows: list[str] = field(default_factory=list)  # part B: V, bottom to top
    self_cols: list[str] = field(default_factory=list)  # part B: C, left to right
    self_grid: list[list[str]] = field(default_factory=list)  # composed, [row][col]


COMPOSE = {("r0", "r0"): "r0", ("r0", "my"): "my", ("mx", "r0"): "mx", ("mx", "my"): "r180"}


def self_pattern(n: int) -> tuple[list[str], list[str]]:
    """(V, C): vertical orientations of part B's block rows, bottom up, and horizontal ones of its
    columns, left to right, for a cell n kit rows tall."""
    v = ["r0", "r0", "mx", "r0"] if n % 2 == 0 else ["r0", "mx", "r0", "mx"]
    return v, ["r0", "r0", "my", "r0"]


def _rails(orient: str, n: int) -> tuple[str, str]:
    """(bottom, top) rail of a copy n rows tall: R0 has VSS at the bottom and VSS/VDD on top as n
    is even/odd; MX swaps them."""
    bottom, top = "VSS", ("VSS" if n % 2 == 0 else "VDD")
    return (top, bottom) if orient == "mx" else (bottom, top)


def check_stack(v: list[str], n: int) -> None:
    """Each block row of part B must start on a kit row of its own rail (row k*n: VSS at the
    bottom when even) and end under the kit row above with VSS on top."""
    for i, o in enumerate(v):
        want = "VSS" if (i * n) % 2 == 0 else "VDD"
        if _rails(o, n)[0] != want:
            raise SignoffError(f"self-abutment rows {v}: block row {i} ({o}) has "
                               f"{_rails(o, n)[0]} at the bottom where the row holds {want}")
    if _rails(v[-1], n)[1] != "VSS":
        raise SignoffError(f"self-abutment rows {v}: the top block row does not end on VSS")


def _frame(db, ly, cell):
    pb = ly.find_layer(*ld("prBoundary"))
    fr = cell.bbox_per_layer(pb) if pb is not None else db.Box()
    if fr.empty():
        raise SignoffError(f"{cell.name} has no prBoundary (189/4): cannot place it in a row")
    return fr


def build_abut_gds(gds, topcell: str | None, out_gds, kit_cells=KIT_CELLS) -> AbutArray:
    db = klayout_db()
    kit_gds = stdcell_gds()  # nokit before anything else
    src, src_top = open_cell(gds, topcell)
    topcell = src_top.name
    kit = db.Layout()
    kit.read(str(kit_gds))

    ly = db.Layout()
    ly.dbu = src.dbu
    if abs(kit.dbu - src.dbu) > 1e-12:
        raise SignoffError(f"{gds} dbu {src.dbu} differs from the kit's {kit.dbu}")
    ours = ly.create_cell(topcell)
    ours.copy_tree(src.cell(topcell))
    kc = {}
    for name in kit_cells:
        if not kit.has_cell(name):
            raise SignoffError(f"kit cell {name} missing from {stdcell_gds()}")
        # a clash with a cell of ours (e.g. a kit cell under test) gets a suffix
        c = ly.create_cell(name if not ly.has_cell(name) else f"{name}_kit")
        c.copy_tree(kit.cell(name))
        kc[name] = c
    notes = []
    inv = kc[kit_cells[0]]
    h = _frame(db, ly, inv).height()
    kfr = {n: _frame(db, ly, c) for n, c in kc.items()}
    fr = _frame(db, ly, ours)
    w = fr.width()
    if fr.height() % h:
        raise SignoffError(f"{topcell} height {fr.height() * ly.dbu} um is not a multiple of the row {h * ly.dbu} um")
    n = fr.height() // h
    site = min(f.width() for f in kfr.values())
    if w % site:
        notes.append(f"width {w * ly.dbu} um is not a multiple of the site {site * ly.dbu} um")

    top = ly.create_cell(f"abut_{topcell}")

    def place_kit(name, x, row):
        f = kfr[name]
        if row % 2 == 0:
            t = db.Trans(db.Trans.R0, x - f.left, row * h - f.bottom)
        else:  # MX: mirror about x axis, bottom at row*h
            t = db.Trans(db.Trans.M0, x - f.left, row * h + f.top)
        top.insert(db.CellInstArray(kc[name].cell_index(), t))
        return x + f.width()

    def group(row, x, k):
        """Three kit cells, ordered by (row, k) so a different one meets each of our sides."""
        names = list(kit_cells)
        s = (row + k) % len(names)
        order = names[s:] + names[:s]
        for name in order:
            x = place_kit(name, x, row)
        return x

    gw = sum(f.width() for f in kfr.values())  # one group of kit cells

    def fill_row(row, x, x_end):
        """Kit cells from x to x_end in one row: groups while they fit, then the narrowest."""
        k = 0
        while x_end - x >= gw:
            x = group(row, x, k)
            k += 1
        fill = min(kfr, key=lambda nm: kfr[nm].width())
        while x_end - x >= kfr[fill].width():
            x = place_kit(fill, x, row)
        if x != x_end:
            notes.append(f"row {row}: {(x_end - x) * ly.dbu} um left unfilled")

    def place_ours(orient, x, row=0):
        base = {"r0": db.Trans.R0, "my": db.Trans.M90, "mx": db.Trans.M0, "r180": db.Trans.R180}[orient]
        t = db.Trans(base, 0, 0)
        moved = fr.transformed(t)
        t = db.Trans(x - moved.left, row * h - moved.bottom) * t
        top.insert(db.CellInstArray(ours.cell_index(), t))
        return x + w

    # part A: bands of n rows, kit groups between our copies; all groups are one width, so the
    # rows of a band line up.  An odd-height cell flipped starts on VDD: its band is rows n..2n-1.
    bands = ([(0, ["r0", "my", "mx", "r180"])] if n % 2 == 0 else
             [(0, ["r0", "my"]), (n, ["mx", "r180"])])
    orients = [o for _, band in bands for o in band]
    # a band starts past the copies of the bands below (kit cells fill the way there), so that
    # the kit cells of each band, not another copy of ours, meet its copies' top and bottom
    starts, x0 = [], 0
    for _, band in bands:
        starts.append(x0)
        x0 += len(band) * (gw + w)
    a_end = x0 + gw
    for (first, band), start in zip(bands, starts):
        for row in range(first, first + n):
            fill_row(row, 0, start)
            x = start
            for k, o in enumerate(band):
                x = group(row, x, k)
                if row == first:
                    place_ours(o, x, first)
                x += w
            x = group(row, x, len(band))
            fill_row(row, x, a_end)
    a_top = bands[-1][0] + n
    # part B: 4 x 4 copies of ours right of part A
    v, c = self_pattern(n)
    check_stack(v, n)
    grid = [[COMPOSE[vo, co] for co in c] for vo in v]
    for i, line in enumerate(grid):
        for j, o in enumerate(line):
            place_ours(o, a_end + j * w, i * n)
    end = a_end + len(c) * w
    # kit rows: below both parts, above part A, above part B
    fill_row(-1, 0, end)
    fill_row(a_top, 0, a_end)
    fill_row(len(v) * n, a_end, end)
    out = Path(out_gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return AbutArray(gds=out, topcell=top.name, rows=n, orientations=orients, width_um=end * ly.dbu,
                     height_um=(max(len(v) * n, a_top) + 2) * h * ly.dbu, notes=notes, self_rows=v,
                     self_cols=c, self_grid=grid)


def run_abut_drc(gds, topcell: str | None, run_dir):
    """Build the array in run_dir and run the kit DRC on it; returns (AbutArray, DrcResult)."""
    from .drc import run_drc  # noqa: PLC0415

    run_dir = Path(run_dir)
    arr = build_abut_gds(gds, topcell, run_dir / f"abut_{topcell or Path(gds).stem}.gds")
    return arr, run_drc(arr.gds, arr.topcell, run_dir / "drc")
