"""The kit's own level shifter, sg13g2_LevelUp, as a reference in our benches.

The kit ships sg13g2_LevelUp (thin-oxide input inverter, thick-oxide cross-coupled latch and
output inverter) inside sg13g2_io, with an LVS schematic but no Liberty.  Its thick-oxide
overshoot while the latch flips is the yardstick beside ours (docs/CONVENTIONS.md, "Safe
operating area"): the bench that measures ours runs it too, at each corner (the study's, with
its minimum-inverter load; char's, with its 5 fF load).

Its schematic is read from the kit at run time, never copied: the MOSFET lines of the subckt,
with the body net ``sub!`` (the substrate, tied to vss by the ptap XR0, which only LVS needs)
taken as vss, and the pragmas our benches read added (pins i -> o, vdd and iovdd)."""
from __future__ import annotations

from . import PinchError
from .netlist import Netlist, joined_lines, parse_cdl_text

LEVELUP = "sg13g2_LevelUp"
PORTS = ("i", "iovdd", "o", "vdd", "vss")
PRAGMAS = ("*.PININFO i:I o:O iovdd:B vdd:B vss:B", "*.POWER vdd:1.2 iovdd:3.3",
           "*.GROUND vss", "*.RELATED i:vdd o:iovdd", "*.FUNCTION o=i",
           "*.KIND level_shifter LH")
BENCH_VDDL = 1.2      # V: the kit's io library characterises the cell at its 1.2 V core supply


def levelup_cdl(kit_cdl: str, origin: str = "sg13g2_io.cdl") -> str:
    """The CDL (with our pragmas) of sg13g2_LevelUp out of the text of the kit's sg13g2_io.cdl
    (pure).  Stops if the subckt is missing, has other ports, or holds an element other than
    its MOSFETs and the one substrate tap."""
    lines = joined_lines(kit_cdl)
    head = next((i for i, s in enumerate(lines)
                 if s.split()[:2] == [".SUBCKT", LEVELUP]), None)
    if head is None:
        raise PinchError(f"{origin}: no .SUBCKT {LEVELUP}")
    ports = tuple(lines[head].split()[2:])
    if ports != PORTS:
        raise PinchError(f"{origin}: {LEVELUP} has ports {' '.join(ports)}, "
                         f"the bench expects {' '.join(PORTS)}")
    body, end = [], None
    for s in lines[head + 1:]:
        t = s.strip()
        if t.upper().startswith(".ENDS"):
            end = True
            break
        if not t or t.startswith("*"):
            continue
        if t[0] in "Mm":
            body.append(" ".join("vss" if f == "sub!" else f for f in t.split()))
        elif t[0] in "Xx" and "ptap1" in t.split():
            continue
        else:
            raise PinchError(f"{origin}: {LEVELUP}: unexpected element '{t.split()[0]}'")
    if not end:
        raise PinchError(f"{origin}: {LEVELUP} has no .ENDS")
    if not body:
        raise PinchError(f"{origin}: {LEVELUP} has no MOSFETs")
    return "\n".join([f".SUBCKT {LEVELUP} {' '.join(PORTS)}", *PRAGMAS, *body, ".ENDS"]) + "\n"


def levelup() -> Netlist:
    from .kit import io_cdl
    path = io_cdl()
    return parse_cdl_text(levelup_cdl(path.read_text(), str(path)), f"{path} ({LEVELUP})")
