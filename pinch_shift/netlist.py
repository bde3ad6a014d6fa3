"""Read and write transistor netlists in the kit's CDL style.

The CDL a user writes is the LVS schematic of the cell; the layout never feeds back into it.
"""
from __future__ import annotations

import dataclasses
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import PinchError

# Kit device name -> (channel type, thick oxide)
DEVICES = {
    "sg13_lv_nmos": ("n", False),
    "sg13_lv_pmos": ("p", False),
    "sg13_hv_nmos": ("n", True),
    "sg13_hv_pmos": ("p", True),
}

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
_NUM = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fpnum]?)$")


@dataclass(frozen=True)
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float  # um, total width of one instance (all fingers)
    l: float  # um
    ng: int = 1
    m: int = 1

    @property
    def kind(self) -> str:
        return DEVICES[self.model][0]

    @property
    def hv(self) -> bool:
        return DEVICES[self.model][1]

    @property
    def total_w(self) -> float:
        return self.w * self.m


@dataclass(frozen=True)
class Netlist:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    pininfo: dict = field(default_factory=dict)
    drive_devices: tuple[str, ...] = ()

    @property
    def nets(self) -> list[str]:
        seen = dict.fromkeys(self.ports)
        for d in self.devices:
            for n in (d.d, d.g, d.s, d.b):
                seen.setdefault(n, None)
        return list(seen)

    def device(self, name: str) -> Device:
        for d in self.devices:
            if d.name == name:
                return d
        raise KeyError(name)


def _value(text: str, where: str) -> float:
    m = _NUM.match(text.strip())
    if not m:
        raise PinchError(f"{where}: cannot read the number '{text}'")
    return float(m.group(1)) * _SCALE[m.group(2)]


def joined_lines(text: str) -> list[str]:
    """SPICE text as lines with '+' continuations joined (leading blanks allowed before the
    '+', as in the kit's model files); lenient where _logical_lines reports errors."""
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.lstrip()
        if s.startswith("+") and out:
            out[-1] = out[-1].rstrip() + " " + s[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def _logical_lines(text: str):
    """Join '+' continuation lines, keep the line number of the first physical line."""
    out: list[tuple[int, str]] = []
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not out:
                raise PinchError(f"line {no}: continuation line with nothing to continue")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((no, line))
    return out


def parse_cdl(path: str | Path, subckt: str | None = None) -> Netlist:
    path = Path(path)
    if not path.is_file():
        raise PinchError(f"{path}: no such netlist")
    return parse_cdl_text(path.read_text(), str(path), subckt)


def parse_cdl_text(text: str, origin: str = "<cdl>", subckt: str | None = None) -> Netlist:
    cells: dict[str, Netlist] = {}
    cur = None  # (name, ports, devices, pininfo, drive)
    for no, line in _logical_lines(text):
        where = f"{origin}:{no}"
        s = line.strip()
        if not s:
            continue
        up = s.upper()
        if s.startswith("*"):
            if cur is not None and up.startswith("*.PININFO"):
                for tok in s.split()[1:]:
                    if ":" not in tok:
                        raise PinchError(f"{where}: bad *.PININFO entry '{tok}'")
                    pin, d = tok.split(":", 1)
                    cur[3][pin] = d
            elif cur is not None and up.startswith("*.DRIVE"):
                cur[4].extend(s.split()[1:])
            continue
        if up.startswith(".SUBCKT"):
            if cur is not None:
                raise PinchError(f"{where}: .SUBCKT inside .SUBCKT {cur[0]} (missing .ENDS)")
            toks = s.split()
            if len(toks) < 2:
                raise PinchError(f"{where}: .SUBCKT without a name")
            cur = (toks[1], tuple(toks[2:]), [], {}, [])
            continue
        if up.startswith(".ENDS"):
            if cur is None:
                raise PinchError(f"{where}: .ENDS without .SUBCKT")
            name, ports, devs, pininfo, drive = cur
            _validate(name, ports, devs, pininfo, drive, where)
            cells[name] = Netlist(name, ports, tuple(devs), dict(pininfo), tuple(drive))
            cur = None
            continue
        if s.startswith("."):
            continue  # .GLOBAL, .PARAM and the like carry nothing for a cell
        if cur is None:
            raise PinchError(f"{where}: device line outside a .SUBCKT: '{s}'")
        if s[0] in "Mm":
            cur[2].append(_device(s, where))
        else:
            raise PinchError(f"{where}: unsupported element '{s.split()[0]}' "
                             "(pinch-shift cells hold MOSFETs only)")
    if cur is not None:
        raise PinchError(f"{origin}: .SUBCKT {cur[0]} has no .ENDS")
    if not cells:
        raise PinchError(f"{origin}: no .SUBCKT found")
    if subckt is None:
        if len(cells) > 1:
            raise PinchError(f"{origin}: several subcircuits ({', '.join(cells)}); name one")
        return next(iter(cells.values()))
    if subckt not in cells:
        raise PinchError(f"{origin}: no subcircuit '{subckt}'")
    return cells[subckt]


def _device(s: str, where: str) -> Device:
    toks = s.split()
    if len(toks) < 6:
        raise PinchError(f"{where}: a MOSFET needs 'name d g s b model w= l=': '{s}'")
    name, d, g, src, b, model = toks[:6]
    if model not in DEVICES:
        raise PinchError(f"{where}: unknown device '{model}' (known: {', '.join(DEVICES)})")
    params = {}
    for tok in toks[6:]:
        if "=" not in tok:
            raise PinchError(f"{where}: bad parameter '{tok}'")
        k, v = tok.split("=", 1)
        params[k.lower()] = v
    for key in ("w", "l"):
        if key not in params:
            raise PinchError(f"{where}: {name} has no {key}=")
    unknown = set(params) - {"w", "l", "ng", "m"}
    if unknown:
        raise PinchError(f"{where}: {name}: unknown parameter(s) {', '.join(sorted(unknown))}")
    w = _value(params["w"], where) * 1e6
    l = _value(params["l"], where) * 1e6
    ng = int(params.get("ng", "1"))
    m = int(params.get("m", "1"))
    if w <= 0 or l <= 0 or ng < 1 or m < 1:
        raise PinchError(f"{where}: {name}: sizes must be positive")
    return Device(name, d, g, src, b, model, round(w, 4), round(l, 4), ng, m)


def _validate(name, ports, devs, pininfo, drive, where):
    if not devs:
        raise PinchError(f"{where}: subcircuit {name} has no devices")
    names = [d.name for d in devs]
    dup = {n for n in names if names.count(n) > 1}
    if dup:
        raise PinchError(f"{where}: {name}: device name used twice: {', '.join(sorted(dup))}")
    for p in pininfo:
        if p not in ports:
            raise PinchError(f"{where}: *.PININFO names '{p}', not a port of {name}")
    for dv in drive:
        if dv not in names:
            raise PinchError(f"{where}: *.DRIVE names '{dv}', not a device of {name}")
    used = {n for d in devs for n in (d.d, d.g, d.s, d.b)}
    for p in ports:
        if p not in used:
            raise PinchError(f"{where}: port {p} of {name} connects to no device")


def scale(nl: Netlist, drive: int) -> Netlist:
    """The netlist of drive strength `drive`: *.DRIVE devices get `drive` times the width."""
    if drive < 1:
        raise PinchError(f"drive must be 1 or more, not {drive}")
    devs = tuple(
        dataclasses.replace(d, w=round(d.w * drive, 4)) if d.name in nl.drive_devices else d
        for d in nl.devices)
    return dataclasses.replace(nl, name=f"{nl.name}_{drive}", devices=devs)


def _fmt(um: float) -> str:
    if um >= 1.0:
        return f"{um:.2f}u"
    return f"{um * 1000:.2f}n"


def write_cdl(nl: Netlist, header: str = "") -> str:
    lines = ["*" * 72, "* Library Name: pinch_shift", f"* Cell Name:    {nl.name}",
             "* View Name:    schematic"]
    if header:
        lines += [f"* {h}" for h in header.splitlines()]
    lines += ["*" * 72, "", f".SUBCKT {nl.name} {' '.join(nl.ports)}"]
    if nl.pininfo:
        lines.append("*.PININFO " + " ".join(f"{p}:{nl.pininfo[p]}" for p in nl.ports
                                             if p in nl.pininfo))
    for d in nl.devices:
        lines.append(f"{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} m={d.m} w={_fmt(d.w)} "
                     f"l={_fmt(d.l)} ng={d.ng}")
    lines += [".ENDS", ""]
    return "\n".join(lines)
