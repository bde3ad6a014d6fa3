"""area: each built cell's width in sites against the kit's nearest inverter, buffer and AND.

"Nearest" is the kit cell of the same drive strength, else the nearest drive the kit has; the
kit's own cross-coupled shifter (sg13g2_io's sg13g2_LevelUp, no LEF of its own) is reported by
its bounding box.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

from . import PinchError
from . import kit

FAMILIES = (("inverter", "sg13g2_inv"), ("buffer", "sg13g2_buf"), ("AND", "sg13g2_and2"))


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


def report(build: Path, lib: str = "sg13g2_stdcell") -> str:
    cells = sorted(Path(build).glob("*/cell.json"))
    if not cells:
        raise PinchError(f"{build}: no synthesised cells (run pinch-shift synth first)")
    kit = kit_sizes(lib)
    site, row = 0.48, 3.78
    head = " | ".join(f"{what} ({lib}), sites" for what, _ in FAMILIES)
    lines = [f"| cell | sites | rows | W x H um | area um2 | {head} |",
             "|---|---|---|---|---|" + "---|" * len(FAMILIES)]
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
        lines.append(f"| {i['cell']} | {i['sites']} | {rows} | {i['width_um']:.2f} x "
                     f"{i['height_um']:.2f} | {i['area_um2']:.2f} | " + " | ".join(refs) + " |")
    lines.append("")
    lines.append("Kit cells are one row (3.78 um); a two-row cell takes two rows of sites. Kit "
                 f"sg13g2_LevelUp (sg13g2_io, bounding box): {levelup_area()} um2.")
    return "\n".join(lines)
