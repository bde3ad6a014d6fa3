"""Locating the SG13G2 kit and the tools that sign-off needs.

Every function here raises NoKitError (message starts with ``nokit:``) when the kit or a tool is
missing, so that callers and tests can tell "no kit on this machine" from "check failed".
"""

from __future__ import annotations

import os
import shutil
from pathlib import Path

from .. import PinchError, kit
from ..rules import pdk_root

KIT_NAME = "ihp-sg13g2"
DEFAULT_PYTHON_EXE = "/opt/eda/bin/python3"


class NoKitError(PinchError):
    """The PDK or a sign-off tool is not installed; the message contains ``nokit``."""

    def __init__(self, what: str):
        super().__init__(f"nokit: {what}")


class SignoffError(PinchError):
    """A sign-off input is missing or malformed (not a kit problem)."""


def _in_kit(where):
    """``where()`` (a pinch_shift.kit lookup), its nokit PinchError as a NoKitError."""
    try:
        return where()
    except PinchError as e:
        raise NoKitError(str(e).removeprefix("nokit: ")) from None


def kit_root() -> Path:
    """``$PDK_ROOT/ihp-sg13g2``, checked to exist (rules.pdk_root, as a NoKitError)."""
    return _in_kit(pdk_root)


def run_drc_script() -> Path:
    return _in_kit(kit.run_drc_script)


def run_lvs_script() -> Path:
    return _in_kit(kit.run_lvs_script)


def stdcell_gds() -> Path:
    return _in_kit(kit.stdcell_gds)


def stdcell_cdl() -> Path:
    return _in_kit(kit.stdcell_cdl)


def io_gds() -> Path:
    return _in_kit(kit.io_gds)


def python_exe() -> str:
    """The interpreter the kit scripts must run with ($PYTHON_EXE, else /opt/eda/bin/python3)."""
    exe = os.environ.get("PYTHON_EXE") or DEFAULT_PYTHON_EXE
    found = shutil.which(exe)
    if not found:
        raise NoKitError(f"PYTHON_EXE interpreter {exe!r} for the kit's run_drc.py/run_lvs.py not found")
    return found


def kit_env() -> dict:
    """Environment for kit subprocesses: the IHP kit named explicitly ($PDK may point elsewhere)."""
    env = dict(os.environ)
    env["PDK"] = KIT_NAME
    return env


def klayout_db():
    """The klayout.db module, or NoKitError."""
    try:
        import klayout.db as db  # noqa: PLC0415
    except ImportError as exc:  # pragma: no cover - depends on the environment
        raise NoKitError(f"python module klayout is not importable ({exc})") from exc
    return db


def extract_cell(src_gds: Path | str, cell: str, dst_gds: Path | str) -> Path:
    """Copy one cell (with its hierarchy) from a library GDS into its own GDS file."""
    db = klayout_db()
    src = db.Layout()
    src.read(str(src_gds))
    if not src.has_cell(cell):
        raise SignoffError(f"cell {cell} not in {src_gds}")
    out = db.Layout()
    out.dbu = src.dbu
    top = out.create_cell(cell)
    top.copy_tree(src.cell(cell))
    dst = Path(dst_gds)
    dst.parent.mkdir(parents=True, exist_ok=True)
    out.write(str(dst))
    return dst


def extract_subckt(src_cdl: Path | str, cell: str, dst_cdl: Path | str) -> Path:
    """Copy one .SUBCKT ... .ENDS block from a library CDL."""
    lines = Path(src_cdl).read_text().splitlines()
    out, inside = [], False
    for line in lines:
        head = line.split()
        if not inside and len(head) >= 2 and head[0].upper() == ".SUBCKT" and head[1] == cell:
            inside = True
        if inside:
            out.append(line)
            if head and head[0].upper() == ".ENDS":
                break
    if not out:
        raise SignoffError(f"subckt {cell} not in {src_cdl}")
    dst = Path(dst_cdl)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(out) + "\n")
    return dst


def kit_cell_copy(cell: str, run_dir: Path | str) -> tuple[Path, Path]:
    """Copy a kit standard cell's GDS and CDL into run_dir (at run time, never into the repo)."""
    run_dir = Path(run_dir)
    gds = extract_cell(stdcell_gds(), cell, run_dir / f"{cell}.gds")
    cdl = extract_subckt(stdcell_cdl(), cell, run_dir / f"{cell}.cdl")
    return gds, cdl


def open_cell(gds: Path | str, topcell: str | None = None):
    """(layout, cell) of a GDS: the cell named ``topcell``, else its only top cell."""
    ly = klayout_db().Layout()
    ly.read(str(gds))
    if not topcell:
        tops = ly.top_cells()
        if len(tops) != 1:
            raise SignoffError(f"{gds}: {len(tops)} top cells, give topcell")
        return ly, tops[0]
    cell = ly.cell(topcell)
    if cell is None:
        raise SignoffError(f"cell {topcell} not in {gds}")
    return ly, cell


def deck_rule(key: str) -> float:
    """A value of the kit DRC deck (sg13g2_tech_default.json), e.g. deck_rule("M1_b") -> 0.18."""
    import json  # noqa: PLC0415

    path = _in_kit(kit.drc_deck_json)
    rules = json.loads(path.read_text()).get("drc_rules", {})
    if key not in rules:
        raise SignoffError(f"deck has no rule {key}")
    return float(rules[key])
