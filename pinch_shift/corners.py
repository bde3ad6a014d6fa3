"""The characterisation corners: the one table of (model section, VDD, VDDH, temperature).

Values are the kit's own (its sg13g2_stdcell and sg13g2_io Liberty files): typ is mos_tt at
25 C with 1.2 V / 3.3 V, slow is mos_ss with 1.08 V / 3.0 V at 125 C and at -40 C (a
sub-threshold input is slowest cold, so slow is signed off at both), fast is mos_ff with
1.32 V / 3.6 V at -40 C.  docs/CONVENTIONS.md repeats this table; tests/test_corners.py holds
the two to each other.

A library is named by what was simulated, as the kit names its own
(``sg13g2_io_slow_1p08V_3p0V_125C.lib``): ``pinch_shift_slow_1p08V_3p0V_125C``.
"""
from __future__ import annotations

from dataclasses import dataclass

from . import PinchError


@dataclass(frozen=True)
class Corner:
    name: str        # key used on the command line and in char/<name>.json
    process: str     # typ / slow / fast: the first word of the library name
    section: str     # section of cornerMOSlv.lib / cornerMOShv.lib
    vdd: float       # core supply (the row's VDD; 1.2 V family)
    vddh: float      # I/O supply (3.3 V family)
    temp: float      # C

    def supply(self, nominal: float) -> float:
        """This corner's value of a supply whose typical value is ``nominal`` (1.2 or 3.3)."""
        for typ_value, attr in ((TYP.vdd, "vdd"), (TYP.vddh, "vddh")):
            if abs(nominal - typ_value) < 1e-9:
                return getattr(self, attr)
        raise PinchError(f"no kit corner has a supply of nominal {nominal:g} V "
                         f"(the kit's are {TYP.vdd:g} V and {TYP.vddh:g} V)")


CORNERS = {c.name: c for c in (
    Corner("typ", "typ", "mos_tt", 1.2, 3.3, 25.0),
    Corner("slow_125", "slow", "mos_ss", 1.08, 3.0, 125.0),
    Corner("slow_m40", "slow", "mos_ss", 1.08, 3.0, -40.0),
    Corner("fast_m40", "fast", "mos_ff", 1.32, 3.6, -40.0),
)}
TYP = CORNERS["typ"]
# what `--corner slow` and friends stand for
GROUPS = {"typ": ("typ",), "slow": ("slow_125", "slow_m40"), "fast": ("fast_m40",),
          "all": tuple(CORNERS)}


def corner(name) -> Corner:
    if isinstance(name, Corner):
        return name
    if name not in CORNERS:
        raise PinchError(f"unknown corner {name!r} (have {', '.join(CORNERS)})")
    return CORNERS[name]


def expand(names) -> list[str]:
    """Corner names from command-line words (typ, slow, fast, all, or a corner name)."""
    out = []
    for n in names:
        for c in GROUPS.get(n, (n,)):
            corner(c)
            if c not in out:
                out.append(c)
    return out


def volt(v: float) -> str:
    """1.08 -> 1p08, 3.0 -> 3p0, as the kit writes voltages in library names."""
    s = f"{v:.3f}".rstrip("0")
    if s.endswith("."):
        s += "0"
    return s.replace("-", "m").replace(".", "p")


def temp(t: float) -> str:
    return (f"m{-t:g}" if t < 0 else f"{t:g}") + "C"


def lib_name(process: str, vdd: float, vddh: float, t: float,
             prefix: str = "pinch_shift") -> str:
    """Library name of a simulated operating point: pinch_shift_slow_1p08V_3p0V_125C."""
    return f"{prefix}_{process}_{volt(vdd)}V_{volt(vddh)}V_{temp(t)}"


def order_key(name: str):
    """Libraries in table order (typ first), then by name."""
    for k, c in enumerate(CORNERS.values()):
        if f"_{c.process}_" in f"_{name}_" and name.endswith(temp(c.temp)):
            return (k, name)
    return (len(CORNERS), name)
