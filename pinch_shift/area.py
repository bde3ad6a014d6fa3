"""area: each built cell's width in sites against the kit's nearest inverter, buffer and AND,
and its density beside the kit's, measured by the same code on both.

"Nearest" is the kit cell of the same drive strength, else the nearest drive the kit has; the
kit's own cross-coupled shifter (sg13g2_io's sg13g2_LevelUp, no LEF of its own) is reported by
its bounding box.  Density: MOS devices (instances of the CDL subcircuit) per CoreSite (0.48 x
3.78 um, so a double-height cell counts two rows of sites), Metal2 area (merged 10/0) and Via1
cuts (19/0) of the GDS; the kit's figures are the same functions over every sg13g2_stdcell cell
with devices.
"""
from __future__ import annotations

import json
import re
import statistics
from pathlib import Path

from . import PinchError
from . import kit

FAMILIES = (("inverter", "sg13g2_inv"), ("buffer", "sg13g2_buf"), ("AND", "sg13g2_and2"))
SITE, ROW = 0.48, 3.78      # the kit's CoreSite (um)


def kit_sizes(lib: str = "sg13g2_stdcell") -> dict:
    lef = kit.lib_lef(lib)
    out = {}
    for m in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1", lef.read_text(), re.S | re.M):
        s = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(2))
        if s:
            out[m.group(1)] = (float(s.group(1)), float(s.group(2)))
    return out


def nearest(kit: dict, prefix: str, drive: int) -> str | None:
    """The kit cell ``<prefix>_<n>`` with n nearest ``drive`` (the smaller on a tie)."""
    drives = sorted(int(m.group(1)) for n in kit
                    if (m := re.fullmatch(rf"{re.escape(prefix)}_(\d+)", n)))
    if not drives:
        return None
    return f"{prefix}_{min(drives, key=lambda d: (abs(d - drive), d))}"


def levelup_area() -> float:
    """Bounding box of the kit's own cross-coupled shifter (sg13g2_io, no LEF of its own)."""
    import klayout.db as kdb
    gds = kit.io_gds()
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell("sg13g2_LevelUp")
    if c is None:
        raise PinchError(f"nokit: sg13g2_LevelUp not in {gds}")
    b = c.dbbox()
    return round(b.width() * b.height(), 2)


def cdl_devices(cdl, cell: str) -> int:
    """MOS instances (lines naming an sg13_* model) in the subcircuit ``cell`` of a CDL file."""
    n, inside = 0, False
    for line in Path(cdl).read_text().splitlines():
        w = line.split()
        if not w:
            continue
        if w[0].upper() == ".SUBCKT":
            inside = len(w) > 1 and w[1] == cell
        elif w[0].upper() == ".ENDS":
            if inside:
                return n
        elif inside and w[0][0] in "MmXx" and any(t.startswith("sg13_") for t in w[1:]):
            n += 1
    raise PinchError(f"{cdl}: no subcircuit {cell}")


def metal2_via1(layout, cell) -> tuple[float, int]:
    """(Metal2 area in um2, Via1 cut count) of a cell of a loaded klayout.db Layout."""
    import klayout.db as kdb
    from .layers import LAYERS
    out = []
    for name in ("Metal2", "Via1"):
        li = layout.find_layer(*LAYERS[name])
        out.append(kdb.Region() if li is None else
                   kdb.Region(cell.begin_shapes_rec(li)).merged())
    return round(out[0].area() * layout.dbu ** 2, 4), out[1].count()


def density(devices: int, sites: int, rows: int, m2: float, via1: int) -> dict:
    return {"devices": devices, "per_site": devices / (sites * rows), "metal2_um2": m2,
            "via1": via1}


def kit_density(lib: str = "sg13g2_stdcell") -> dict:
    """{cell: density} of every kit cell with devices (CDL), from its GDS and LEF width."""
    import klayout.db as kdb
    sizes = kit_sizes(lib)
    ly = kdb.Layout()
    ly.read(str(kit.stdcell_gds()))
    cdl = kit.stdcell_cdl()
    out = {}
    for name in sorted(sizes):
        c = ly.cell(name)
        if c is None:
            continue
        try:
            n = cdl_devices(cdl, name)
        except PinchError:
            continue
        if n == 0:
            continue
        w, h = sizes[name]
        out[name] = density(n, round(w / SITE), round(h / ROW), *metal2_via1(ly, c))
    return out


def cell_density(cell_dir: Path, info: dict) -> dict:
    import klayout.db as kdb
    name = info["cell"]
    ly = kdb.Layout()
    ly.read(str(cell_dir / f"{name}.gds"))
    return density(cdl_devices(cell_dir / f"{name}.cdl", name), info["sites"],
                   info.get("rows", 1), *metal2_via1(ly, ly.cell(name)))


def report(build: Path, lib: str = "sg13g2_stdcell") -> str:
    cells = sorted(Path(build).glob("*/cell.json"))
    if not cells:
        raise PinchError(f"{build}: no synthesised cells (run pinch-shift synth first)")
    kit = kit_sizes(lib)
    site, row = SITE, ROW
    head = " | ".join(f"{what} ({lib}), sites" for what, _ in FAMILIES)
    lines = [f"| cell | sites | rows | W x H um | area um2 | devices / CoreSite | Metal2 um2 | "
             f"Via1 | {head} |",
             "|---|---|---|---|---|---|---|---|" + "---|" * len(FAMILIES)]
    for p in cells:
        i = json.loads(p.read_text())
        rows = i.get("rows", round(i["height_um"] / row))
        refs = []
        for _, prefix in FAMILIES:
            k = nearest(kit, prefix, int(i.get("drive", 1)))
            if k is None:
                refs.append("-")
                continue
            w, h = kit[k]
            refs.append(f"{k}: {round(w / site)} ({i['sites'] - round(w / site):+d})")
        d = cell_density(p.parent, i)
        lines.append(f"| {i['cell']} | {i['sites']} | {rows} | {i['width_um']:.2f} x "
                     f"{i['height_um']:.2f} | {i['area_um2']:.2f} | {d['per_site']:.2f} | "
                     f"{d['metal2_um2']:.2f} | {d['via1']} | " + " | ".join(refs) + " |")
    kd = kit_density(lib)
    m2 = [k for k, v in kd.items() if v["metal2_um2"] > 0]
    v1 = [k for k, v in kd.items() if v["via1"] > 0]
    lines.append("")
    lines.append(f"Kit ({lib}, the same code on its GDS and CDL, {len(kd)} cells with devices): "
                 f"median {statistics.median(v['per_site'] for v in kd.values()):.2f} devices per "
                 f"CoreSite; Metal2 in {len(m2)} ({', '.join(m2) or 'none'}), Via1 in {len(v1)} "
                 f"({', '.join(v1) or 'none'}).")
    lines.append("Kit cells are one row (3.78 um); a two-row cell takes two rows of sites. Kit "
                 f"sg13g2_LevelUp (sg13g2_io, bounding box): {levelup_area()} um2.")
    return "\n".join(lines)
