"""area: generated cells against the kit's inverters, buffers and its own level shifter."""
from __future__ import annotations

import json
import re
from pathlib import Path

from . import PinchError
from .rules import pdk_root

KIT_REFS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_buf_1", "sg13g2_buf_2",
            "sg13g2_buf_4")


def kit_sizes(lib: str = "sg13g2_stdcell") -> dict:
    lef = pdk_root() / f"libs.ref/{lib}/lef/{lib}.lef"
    if not lef.is_file():
        raise PinchError(f"nokit: no LEF for library {lib} at {lef}")
    out = {}
    for m in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1", lef.read_text(), re.S | re.M):
        s = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(2))
        if s:
            out[m.group(1)] = (float(s.group(1)), float(s.group(2)))
    return out


def levelup_area() -> float:
    """Bounding box of the kit's own cross-coupled shifter (sg13g2_io, no LEF of its own)."""
    import klayout.db as kdb
    gds = pdk_root() / "libs.ref/sg13g2_io/gds/sg13g2_io.gds"
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell("sg13g2_LevelUp")
    if c is None:
        raise PinchError(f"nokit: sg13g2_LevelUp not in {gds}")
    b = c.dbbox()
    return round(b.width() * b.height(), 2)


def report(build: Path, lib: str = "sg13g2_stdcell") -> str:
    cells = sorted(build.glob("*/cell.json"))
    if not cells:
        raise PinchError(f"{build}: no synthesised cells (run pinch-shift synth first)")
    kit = kit_sizes(lib)
    site = 0.48
    lines = [f"| cell | sites | W x H um | area um2 | vs {lib} (sites x rows) |", "|---|---|---|---|---|"]
    refs = ", ".join(f"{n} {round(kit[n][0] / site)}x1" for n in KIT_REFS if n in kit)
    for p in cells:
        i = json.loads(p.read_text())
        rows = round(i["height_um"] / 3.78)
        lines.append(f"| {i['cell']} | {i['sites']} | {i['width_um']:.2f} x {i['height_um']:.2f} | "
                     f"{i['area_um2']:.2f} | {i['sites']}x{rows} against {refs} |")
    lines.append("")
    lines.append(f"Kit sg13g2_LevelUp (sg13g2_io, bounding box): {levelup_area()} um2.")
    return "\n".join(lines)
