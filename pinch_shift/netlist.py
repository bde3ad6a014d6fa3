"""Read and write transistor netlists in the kit's CDL style, and the cell spec in their header.

The CDL a user writes is the LVS schematic of the cell; the layout never feeds back into it.
Comment pragmas inside the ``.SUBCKT`` say what later stages must know about the cell
(docs/CONVENTIONS.md "Cells and pins")::

    *.PININFO A:I X:O VDD:B VDDH:B VSS:B     direction of every port
    *.POWER VDD:1.2 VDDH:3.3                 power pins and their nominal supply (V)
    *.GROUND VSS                             ground pin(s)
    *.RELATED A:VDD X:VDDH                   the power pin of each signal pin
    *.FUNCTION X=A                           one per output (pinch_shift.logic)
    *.KIND level_shifter LH                  or: level_shifter HL, isolation <EN>, plain
    *.DRIVE MN3 MP3                          devices whose W scales with drive

They become ``Netlist.spec`` (a CellSpec), None when the cell carries none of POWER, GROUND,
RELATED, FUNCTION, KIND (an old netlist still parses; what needs the spec asks for it with
``require_spec``).  Pragmas that disagree with the ports or with each other are an error naming
the file, line, pragma and pin.
"""
from __future__ import annotations

import dataclasses
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import PinchError
from . import logic
from .logic import FunctionError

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


# the pragmas of the cell spec (PININFO and DRIVE predate it: a netlist may carry them alone)
SPEC_PRAGMAS = ("POWER", "GROUND", "RELATED", "FUNCTION", "KIND")
PRAGMAS = ("PININFO",) + SPEC_PRAGMAS + ("DRIVE",)
KINDS = {"level_shifter": ("LH", "HL"), "isolation": None, "plain": ()}
_DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


@dataclass(frozen=True)
class CellSpec:
    """What a cell is, from its CDL header pragmas (dicts keep port / pragma order)."""
    directions: dict              # port -> "I" | "O" | "B"
    power: dict                   # power pin -> nominal supply, V; the first is the row rail
    ground: tuple[str, ...]
    related: dict                 # signal pin -> its power pin
    functions: dict               # output -> logic.Expr
    kind: str = "plain"           # level_shifter | isolation | plain
    kind_args: tuple[str, ...] = ()

    @property
    def ports(self) -> tuple[str, ...]:
        return tuple(self.directions)

    @property
    def inputs(self) -> tuple[str, ...]:
        return tuple(p for p, d in self.directions.items() if d == "I")

    @property
    def outputs(self) -> tuple[str, ...]:
        return tuple(p for p, d in self.directions.items() if d == "O")

    @property
    def rail(self) -> str:
        """The power pin on the row's Metal1 rail (std_cell_main_rail): the first POWER pin."""
        return next(iter(self.power))

    @property
    def related_ground(self) -> str:
        return self.ground[0]

    def supply_of(self, pin: str) -> str:
        """The power pin a signal pin belongs to (a power pin is its own)."""
        if pin in self.power:
            return pin
        if pin in self.related:
            return self.related[pin]
        raise PinchError(f"pin {pin} has no supply in the cell spec (ports: "
                         f"{' '.join(self.ports)})")

    def _one_supply(self, pins, what: str) -> str:
        sup = list(dict.fromkeys(self.related[p] for p in pins))
        if len(sup) != 1:
            raise PinchError(f"the cell's {what} are on {len(sup)} power pins "
                             f"({' '.join(sup) or 'none'}), not one")
        return sup[0]

    @property
    def input_supply(self) -> str:
        """The one power pin every input belongs to (PinchError if there are several)."""
        return self._one_supply(self.inputs, "inputs")

    @property
    def output_supply(self) -> str:
        return self._one_supply(self.outputs, "outputs")

    @property
    def enable(self) -> str | None:
        """The isolation enable pin (None for other kinds)."""
        return self.kind_args[0] if self.kind == "isolation" else None

    def depends(self, out: str, pin: str) -> bool:
        return logic.unateness(self.functions[out], self.inputs, pin) is not None

    def sense(self, pin: str, out: str) -> str:
        """Liberty timing_sense of the arc pin -> out."""
        u = logic.unateness(self.functions[out], self.inputs, pin)
        if u is None:
            raise PinchError(f"{out} does not depend on {pin}: no arc")
        return f"{u}_unate"

    def arcs(self) -> list[tuple[str, str]]:
        """(input, output) of every output that depends on the input, output by output."""
        return [(i, o) for o in self.outputs for i in self.inputs if self.depends(o, i)]

    def sensitizing(self, pin: str, out: str) -> dict:
        """Values of the other inputs under which ``out`` follows ``pin``."""
        s = logic.sensitizing(self.functions[out], self.inputs, pin)
        if s is None:
            raise PinchError(f"{out} does not depend on {pin}: nothing sensitizes it")
        return s

    def evaluate(self, state: dict) -> dict:
        """{output: 0/1} for an input state."""
        return {o: logic.evaluate(e, state) for o, e in self.functions.items()}

    def when(self, state: dict) -> str:
        return logic.when(state, self.inputs)

    def pin_use(self, pin: str) -> tuple[str, str]:
        """LEF (DIRECTION, USE) of a port."""
        use = ("POWER" if pin in self.power else "GROUND" if pin in self.ground else "SIGNAL")
        return _DIRECTIONS[self.directions[pin]], use

    def pragma_lines(self) -> list[str]:
        """The header pragmas of this spec, as parse_cdl reads them."""
        L = ["*.PININFO " + " ".join(f"{p}:{d}" for p, d in self.directions.items()),
             "*.POWER " + " ".join(f"{p}:{v:g}" for p, v in self.power.items()),
             "*.GROUND " + " ".join(self.ground)]
        if self.related:
            L.append("*.RELATED " + " ".join(f"{p}:{q}" for p, q in self.related.items()))
        L += [f"*.FUNCTION {o}={logic.to_text(e)}" for o, e in self.functions.items()]
        L.append("*.KIND " + " ".join((self.kind,) + tuple(self.kind_args)))
        return L


@dataclass(frozen=True)
class Netlist:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    pininfo: dict = field(default_factory=dict)
    drive_devices: tuple[str, ...] = ()
    spec: CellSpec | None = None
    source: str = ""              # the file it was read from (for messages)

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


def require_spec(nl: Netlist, what: str) -> CellSpec:
    """The cell spec, or a PinchError saying that ``what`` needs the pragmas the CDL lacks."""
    if nl.spec is None:
        raise PinchError(
            f"{nl.source or nl.name}: {what} needs the cell spec, and subckt {nl.name} carries "
            f"none of the pragmas {', '.join('*.' + p for p in SPEC_PRAGMAS)} (missing: all of "
            "them; see docs/CONVENTIONS.md 'Cells and pins')")
    return nl.spec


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
    subs = _scan(_logical_lines(text), origin, strict=True)
    sub = _pick(subs, origin, subckt)
    devs = []
    for no, s in sub.elements:
        where = f"{origin}:{no}"
        if s[0] in "Mm":
            devs.append(_device(s, where))
        else:
            raise PinchError(f"{where}: unsupported element '{s.split()[0]}' "
                             "(pinch-shift cells hold MOSFETs only)")
    where = f"{origin}:{sub.end}"
    drive = [t for _, rest in sub.pragmas.get("DRIVE", []) for t in rest.split()]
    pininfo, spec = _spec(sub, origin)
    _validate(sub.name, sub.ports, devs, drive, where)
    return Netlist(sub.name, sub.ports, tuple(devs), pininfo, tuple(drive), spec, origin)


def read_spec(netlist, subckt: str | None = None) -> tuple[str, tuple[str, ...], CellSpec | None]:
    """(subckt name, ports, spec) of a SPICE file or text of any style (kit CDL, Magic output
    with R, C and X cards): only the subckt header and its comment pragmas are read, and the
    pragmas are checked as parse_cdl checks them.  ``subckt`` None picks the last one."""
    if isinstance(netlist, str) and "\n" in netlist:
        text, origin = netlist, "<netlist text>"
    else:
        path = Path(netlist)
        if not path.is_file():
            raise PinchError(f"{path}: no such netlist")
        text, origin = path.read_text(), str(path)
    subs = _scan(list(enumerate(joined_lines(text), 1)), origin, strict=False)
    if subckt is None and subs:
        subckt = list(subs)[-1]
    sub = _pick(subs, origin, subckt)
    return sub.name, sub.ports, _spec(sub, origin)[1]


@dataclass
class _Sub:
    name: str
    ports: tuple[str, ...]
    line: int                                        # of the .SUBCKT card
    pragmas: dict = field(default_factory=dict)      # NAME -> [(line, text after it)]
    elements: list = field(default_factory=list)     # [(line, text)]
    end: int = 0                                     # line of .ENDS


_PRAGMA = re.compile(r"^\*\.([A-Za-z]+)\b\s*(.*)$")


def _scan(lines, origin: str, strict: bool) -> dict:
    """{name: _Sub} of the subcircuits in ``lines`` [(line number, text)].  ``strict`` (a CDL
    the user wrote) rejects element lines outside a subckt; SPICE from tools is read leniently."""
    subs: dict = {}
    cur: _Sub | None = None
    for no, line in lines:
        where = f"{origin}:{no}"
        s = line.strip()
        if not s:
            continue
        up = s.upper()
        if s.startswith("*"):
            m = _PRAGMA.match(s)
            if cur is not None and m and m.group(1).upper() in PRAGMAS:
                cur.pragmas.setdefault(m.group(1).upper(), []).append((no, m.group(2).strip()))
            continue
        if up.startswith(".SUBCKT"):
            if cur is not None:
                raise PinchError(f"{where}: .SUBCKT inside .SUBCKT {cur.name} (missing .ENDS)")
            toks = s.split()
            if len(toks) < 2:
                raise PinchError(f"{where}: .SUBCKT without a name")
            cur = _Sub(toks[1], tuple(t for t in toks[2:] if strict or "=" not in t), no)
            continue
        if up.startswith(".ENDS"):
            if cur is None:
                if strict:
                    raise PinchError(f"{where}: .ENDS without .SUBCKT")
                continue
            cur.end = no
            subs[cur.name] = cur
            cur = None
            continue
        if s.startswith(".") or s.startswith("$"):
            continue  # .GLOBAL, .PARAM and the like carry nothing for a cell
        if cur is None:
            if strict:
                raise PinchError(f"{where}: device line outside a .SUBCKT: '{s}'")
            continue
        cur.elements.append((no, s))
    if cur is not None:
        raise PinchError(f"{origin}: .SUBCKT {cur.name} has no .ENDS")
    if not subs:
        raise PinchError(f"{origin}: no .SUBCKT found")
    return subs


def _pick(subs: dict, origin: str, subckt: str | None) -> _Sub:
    if subckt is None:
        if len(subs) > 1:
            raise PinchError(f"{origin}: several subcircuits ({', '.join(subs)}); name one")
        return next(iter(subs.values()))
    if subckt not in subs:
        raise PinchError(f"{origin}: no subcircuit '{subckt}'")
    return subs[subckt]


# --------------------------------------------------------------------------- the cell spec

def _pairs(sub: _Sub, key: str, origin: str, need_value: bool = True) -> tuple[int, dict]:
    """(line, {pin: value}) of a one-line pragma of ``pin:value`` (or bare ``pin``) tokens;
    a pin that is no port of the cell, a malformed or a repeated entry is an error."""
    no, rest = sub.pragmas[key][0]
    where = f"{origin}:{no}: *.{key}"
    out: dict = {}
    if not rest:
        raise PinchError(f"{where} names no pin")
    for tok in rest.split():
        pin, colon, val = tok.partition(":")
        if need_value and (not colon or not val):
            raise PinchError(f"{where}: bad entry '{tok}' (want PIN:VALUE)")
        if not need_value and colon:
            raise PinchError(f"{where}: bad entry '{tok}' (want a pin name)")
        if pin not in sub.ports:
            raise PinchError(f"{where}: '{pin}' is not a port of {sub.name} "
                             f"(ports: {' '.join(sub.ports)})")
        if pin in out:
            raise PinchError(f"{where}: pin {pin} given twice")
        out[pin] = val
    return no, out


def _spec(sub: _Sub, origin: str) -> tuple[dict, CellSpec | None]:
    """(pininfo, spec) of a subckt; spec None when it carries no spec pragma."""
    prag = sub.pragmas
    for key, entries in prag.items():
        if key not in ("FUNCTION", "DRIVE") and len(entries) > 1:
            raise PinchError(f"{origin}:{entries[1][0]}: *.{key} given twice in {sub.name} "
                             f"(first at line {entries[0][0]})")
    pininfo = _pairs(sub, "PININFO", origin)[1] if "PININFO" in prag else {}
    if not any(k in prag for k in SPEC_PRAGMAS):
        return pininfo, None
    head = f"{origin}:{sub.line}"
    for key in ("PININFO", "POWER", "GROUND", "KIND"):
        if key not in prag:
            raise PinchError(f"{head}: {sub.name} carries cell-spec pragmas but no *.{key}")
    no, _ = prag["PININFO"][0]
    for pin, d in pininfo.items():
        if d not in _DIRECTIONS:
            raise PinchError(f"{origin}:{no}: *.PININFO: pin {pin} has direction '{d}' "
                             f"(want I, O or B)")
    for pin in sub.ports:
        if pin not in pininfo:
            raise PinchError(f"{origin}:{no}: *.PININFO: port {pin} of {sub.name} is missing")
    power = _power(sub, origin, pininfo)
    ground = _ground(sub, origin, pininfo, power)
    for pin, d in pininfo.items():
        if d == "B" and pin not in power and pin not in ground:
            raise PinchError(f"{origin}:{no}: *.PININFO: port {pin} is B (supply) but in "
                             "neither *.POWER nor *.GROUND")
    related = _related(sub, origin, pininfo, power)
    functions = _functions(sub, origin, pininfo)
    kind, args = _kind(sub, origin, pininfo, power, related, functions)
    directions = {p: pininfo[p] for p in sub.ports}       # header order
    return pininfo, CellSpec(directions, power, ground, related, functions, kind, args)


def _power(sub, origin, pininfo) -> dict:
    no, pairs = _pairs(sub, "POWER", origin)
    power = {}
    for pin, v in pairs.items():
        if pininfo[pin] != "B":
            raise PinchError(f"{origin}:{no}: *.POWER: pin {pin} is {pininfo[pin]} in "
                             "*.PININFO, a supply must be B")
        volts = _value(v, f"{origin}:{no}: *.POWER {pin}")
        if volts <= 0:
            raise PinchError(f"{origin}:{no}: *.POWER: pin {pin} has nominal {v} V")
        power[pin] = volts
    return power


def _ground(sub, origin, pininfo, power) -> tuple:
    no, pairs = _pairs(sub, "GROUND", origin, need_value=False)
    for pin in pairs:
        if pininfo[pin] != "B":
            raise PinchError(f"{origin}:{no}: *.GROUND: pin {pin} is {pininfo[pin]} in "
                             "*.PININFO, a supply must be B")
        if pin in power:
            raise PinchError(f"{origin}:{no}: *.GROUND: pin {pin} is in *.POWER too")
    return tuple(pairs)


def _related(sub, origin, pininfo, power) -> dict:
    signals = [p for p, d in pininfo.items() if d in "IO"]
    if not signals:
        return {}
    if "RELATED" not in sub.pragmas:
        raise PinchError(f"{origin}:{sub.line}: {sub.name} has no *.RELATED (signal pins "
                         f"{' '.join(signals)} need their power pin)")
    no, pairs = _pairs(sub, "RELATED", origin)
    where = f"{origin}:{no}: *.RELATED"
    for pin, sup in pairs.items():
        if pin not in signals:
            raise PinchError(f"{where}: {pin} is a supply pin, not a signal pin")
        if sup not in sub.ports:
            raise PinchError(f"{where}: {pin}:{sup}: '{sup}' is not a port of {sub.name}")
        if sup not in power:
            raise PinchError(f"{where}: {pin}:{sup}: '{sup}' is not a *.POWER pin "
                             f"(power pins: {' '.join(power)})")
    for pin in signals:
        if pin not in pairs:
            raise PinchError(f"{where}: signal pin {pin} has no power pin")
    return {p: pairs[p] for p in signals}


def _functions(sub, origin, pininfo) -> dict:
    outputs = [p for p, d in pininfo.items() if d == "O"]
    inputs = [p for p, d in pininfo.items() if d == "I"]
    found: dict = {}
    lines: dict = {}
    for no, rest in sub.pragmas.get("FUNCTION", []):
        where = f"{origin}:{no}: *.FUNCTION"
        out, eq, text = rest.partition("=")
        out = out.strip()
        if not eq or not out:
            raise PinchError(f"{where}: '{rest}' is not OUTPUT=EXPRESSION")
        if out not in sub.ports:
            raise PinchError(f"{where}: '{out}' is not a port of {sub.name}")
        if out not in outputs:
            raise PinchError(f"{where}: {out} is not an output (it is {pininfo[out]} in "
                             "*.PININFO)")
        if out in found:
            raise PinchError(f"{where}: a second function for {out} (first at line "
                             f"{lines[out]})")
        try:
            e = logic.parse_function(text)
        except FunctionError as err:
            raise PinchError(f"{where}: {out}: syntax error: {err}") from None
        for v in logic.variables(e):
            if v not in inputs:
                raise PinchError(f"{where}: {out}={text.strip()}: '{v}' is not an input of "
                                 f"{sub.name} (inputs: {' '.join(inputs) or 'none'})")
        found[out], lines[out] = e, no
    for out in outputs:
        if out not in found:
            raise PinchError(f"{origin}:{sub.line}: output {out} of {sub.name} has no "
                             "*.FUNCTION")
    return {o: found[o] for o in outputs}


def _kind(sub, origin, pininfo, power, related, functions) -> tuple[str, tuple]:
    no, rest = sub.pragmas["KIND"][0]
    where = f"{origin}:{no}: *.KIND"
    toks = rest.split()
    if not toks or toks[0] not in KINDS:
        raise PinchError(f"{where}: unknown kind '{rest}' (known: level_shifter LH|HL, "
                         "isolation <enable pin>, plain)")
    kind, args = toks[0], tuple(toks[1:])
    inputs = [p for p, d in pininfo.items() if d == "I"]
    outputs = [p for p, d in pininfo.items() if d == "O"]
    if kind == "plain":
        if args:
            raise PinchError(f"{where}: plain takes no argument, got '{' '.join(args)}'")
    elif kind == "level_shifter":
        if len(args) != 1 or args[0] not in KINDS[kind]:
            raise PinchError(f"{where}: level_shifter wants LH or HL, got '{' '.join(args)}'")
        _level_shifter(where, args[0], inputs, outputs, power, related)
    else:
        if len(args) != 1:
            raise PinchError(f"{where}: isolation wants its enable pin, got "
                             f"'{' '.join(args)}'")
        _isolation(where, sub, args[0], pininfo, inputs, functions)
    return kind, args


def _level_shifter(where, lh, inputs, outputs, power, related):
    sides = {}
    for what, pins in (("inputs", inputs), ("outputs", outputs)):
        sup = list(dict.fromkeys(related[p] for p in pins))
        if len(sup) != 1:
            raise PinchError(f"{where}: level_shifter {what} must share one power pin, found "
                             f"{' '.join(sup) or 'none'}")
        sides[what] = sup[0]
    a, b = sides["inputs"], sides["outputs"]
    if a == b:
        raise PinchError(f"{where}: level_shifter whose inputs and outputs share one power "
                         f"pin ({a}): nothing is shifted")
    up = power[b] >= power[a]
    if (lh == "LH") != up and power[a] != power[b]:
        raise PinchError(f"{where}: {lh}, but the inputs' {a} is {power[a]:g} V and the "
                         f"outputs' {b} {power[b]:g} V nominal")


def _isolation(where, sub, en, pininfo, inputs, functions):
    if en not in sub.ports:
        raise PinchError(f"{where}: enable '{en}' is not a port of {sub.name}")
    if en not in inputs:
        raise PinchError(f"{where}: enable {en} is not an input (it is {pininfo[en]} in "
                         "*.PININFO)")
    for out, e in functions.items():
        if logic.constant_under(e, inputs, {en: 0}) is None:
            raise PinchError(f"{where}: {en}=0 does not clamp {out}: {out}="
                             f"{logic.to_text(e)} still follows the other inputs")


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


def _validate(name, ports, devs, drive, where):
    if not devs:
        raise PinchError(f"{where}: subcircuit {name} has no devices")
    names = [d.name for d in devs]
    dup = {n for n in names if names.count(n) > 1}
    if dup:
        raise PinchError(f"{where}: {name}: device name used twice: {', '.join(sorted(dup))}")
    for dv in drive:
        if dv not in names:
            raise PinchError(f"{where}: *.DRIVE names '{dv}', not a device of {name}")
    used = {n for d in devs for n in (d.d, d.g, d.s, d.b)}
    for p in ports:
        if p not in used:
            raise PinchError(f"{where}: port {p} of {name} connects to no device")
    check_sizes(devs, f"{where}: {name}")


def size_problems(devices, minimums: dict) -> list[str]:
    """Each device whose gate (W of one finger, L) is below its model's minimum (pure):
    {model: rules.MinSize}.  One 5 nm grid step below a minimum is a problem; the minimum is
    not (a 1e-6 um allowance for the decimal text)."""
    out = []
    for d in devices:
        m = minimums[d.model]
        wf = d.w / d.ng
        if wf < m.w - 1e-6:
            out.append(f"{d.name} ({d.model}) W {wf:g} um{' a finger' if d.ng > 1 else ''} "
                       f"is below the minimum W {m.w:g} um ({m.w_source})")
        if d.l < m.l - 1e-6:
            out.append(f"{d.name} ({d.model}) L {d.l:g} um is below the minimum L {m.l:g} um "
                       f"({m.l_source})")
    return out


def check_sizes(devices, where: str):
    """Stop on a device smaller than the kit allows: no layout could draw it, and a schematic
    figure of it would not be a figure of any cell."""
    from .rules import kit_device_minimums
    problems = size_problems(devices, kit_device_minimums())
    if problems:
        raise PinchError(f"{where}: device below its model's minimum size:\n  "
                         + "\n  ".join(problems))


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
    if nl.spec is not None:
        lines += nl.spec.pragma_lines()
    elif nl.pininfo:
        lines.append("*.PININFO " + " ".join(f"{p}:{nl.pininfo[p]}" for p in nl.ports
                                             if p in nl.pininfo))
    if nl.drive_devices:
        lines.append("*.DRIVE " + " ".join(nl.drive_devices))
    for d in nl.devices:
        lines.append(f"{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} m={d.m} w={_fmt(d.w)} "
                     f"l={_fmt(d.l)} ng={d.ng}")
    lines += [".ENDS", ""]
    return "\n".join(lines)
