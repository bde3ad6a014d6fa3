"""Files inside the SG13G2 kit: the one table of where the kit keeps what we read.

rules.pdk_root() finds the kit; every path below it is named here, so that a kit release that
moves a file is fixed in one place.  Each function returns a path it has checked to exist, or
raises PinchError with a message starting "nokit:"; callers re-raise it as their own kind with
the message unchanged (as they do for pdk_root()).
"""
from __future__ import annotations

from pathlib import Path

from . import PinchError
from .rules import pdk_root

STDCELL = "sg13g2_stdcell"


def _need(rel: str, what: str, folder: bool = False) -> Path:
    path = pdk_root() / rel
    if not (path.is_dir() if folder else path.is_file()):
        raise PinchError(f"nokit: {what} not found at {path}")
    return path


def lib_lef(lib: str = STDCELL) -> Path:
    """The cell LEF of a kit library (sg13g2_stdcell, sg13g2_io, ...)."""
    return _need(f"libs.ref/{lib}/lef/{lib}.lef", f"{lib}.lef")


def stdcell_lef() -> Path:
    return lib_lef(STDCELL)


def stdcell_gds() -> Path:
    return _need(f"libs.ref/{STDCELL}/gds/{STDCELL}.gds", f"{STDCELL}.gds")


def stdcell_cdl() -> Path:
    return _need(f"libs.ref/{STDCELL}/cdl/{STDCELL}.cdl", f"{STDCELL}.cdl")


def io_gds() -> Path:
    """sg13g2_io.gds, which holds the kit's own level shifter (sg13g2_LevelUp)."""
    return _need("libs.ref/sg13g2_io/gds/sg13g2_io.gds", "sg13g2_io.gds")


def io_cdl() -> Path:
    """sg13g2_io.cdl, the LVS schematics of the kit's I/O cells (sg13g2_LevelUp among them)."""
    return _need("libs.ref/sg13g2_io/cdl/sg13g2_io.cdl", "sg13g2_io.cdl")


def run_drc_script() -> Path:
    return _need("libs.tech/klayout/tech/drc/run_drc.py", "kit run_drc.py")


def run_lvs_script() -> Path:
    return _need("libs.tech/klayout/tech/lvs/run_lvs.py", "kit run_lvs.py")


def drc_deck_json() -> Path:
    """The DRC deck's rule values (sg13g2_tech_default.json)."""
    return _need("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
                 "DRC deck values sg13g2_tech_default.json")


def lyp() -> Path:
    """The kit's KLayout layer properties (layer colours)."""
    return _need("libs.tech/klayout/tech/sg13g2.lyp", "layer properties sg13g2.lyp")


def magicrc() -> Path:
    return _need("libs.tech/magic/ihp-sg13g2.magicrc", "Magic rc file ihp-sg13g2.magicrc")


def spiceinit() -> Path:
    """ngspice's start-up file: the model search path and the OSDI device models, both found
    through $PDK_ROOT and $PDK, so a bench must run with PDK=ihp-sg13g2 set."""
    return _need("libs.tech/ngspice/.spiceinit", "ngspice .spiceinit")


def ngspice_models() -> Path:
    """The folder of the kit's ngspice model libraries (*_mod.lib, *_parm.lib)."""
    return _need("libs.tech/ngspice/models", "ngspice model folder", folder=True)
