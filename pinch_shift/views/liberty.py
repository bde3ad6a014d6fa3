"""Liberty (NLDM) libraries of the level shifters, one library per simulated operating point.

Input: `build/<cell>/char/<corner>.json` (schema in docs/CONVENTIONS.md) and the cell spec of
`build/<cell>/<cell>.cdl` (pin directions, supplies, functions, kind).  A library holds the
cells characterised at one (process corner, VDD, VDDH, temperature) and is named by it, as the
kit names its own (`sg13g2_io_slow_1p08V_3p0V_125C.lib`): `pinch_shift_slow_1p08V_3p0V_125C`.

Choices (documented here, checked by tests/test_views.py):
  * units: time 1ns, capacitance 1pF, voltage 1V, current 1uA, leakage 1nW (the JSON's nW),
    pulling resistance 1kohm; internal energy therefore in pJ (pF x V^2).
  * nom_voltage / operating_conditions voltage = VDDL, the row rail the cell shares with
    sg13g2_stdcell (VDD); VDDH is given by voltage_map and the pg_pin VDDH.  Every voltage
    and the temperature are the ones the tables were simulated at: VDDL on the inputs' power
    pin, VDDH on the outputs' (a one-supply cell has VDDL == VDDH), any other power pin at the
    corner's value of its nominal.
  * input_voltage_range / output_voltage_range (level shifters): exactly the simulated VDDL /
    VDDH (a range must not cover a voltage no corner simulated; each library is one
    operating point).
  * nom_process 1 for every corner (as the kit libraries do).
  * pg_pins from *.POWER and *.GROUND: each power pin primary_power (the first, the row rail,
    std_cell_main_rail), each ground pin primary_ground; related_power_pin and
    input/output_signal_level from *.RELATED; function from *.FUNCTION.
  * kind: level_shifter -> is_level_shifter, level_shifter_type LH/HL, level_shifter_data_pin
    on the inputs; isolation -> is_isolation_cell, isolation_cell_enable_pin on the enable,
    isolation_cell_data_pin on the other inputs; plain -> neither.
  * leakage: cell_leakage_power is the mean over the input states; one leakage_power group per
    state with its `when`.
  * internal_power: one group per supply pin (related_pg_pin VDD and VDDH), rise_power and
    fall_power tables over input transition x load, in pJ, the energy each supply delivers per
    output edge less what the load takes (C V^2 from VDDH on a rise): the tools add that
    switching energy themselves.
  * numbers: '%.6g'; no date or tool version, so a regenerated file is byte-equal.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

from pinch_shift import PinchError
from pinch_shift.logic import to_text

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def fnum(v: float) -> str:
    s = "%.6g" % float(v)
    return "0" if s == "-0" else s


# ----------------------------------------------------------------------------- char JSON

def load_char(path) -> dict:
    """Read and validate one char JSON file; raises PinchError on a schema problem."""
    p = Path(path)
    try:
        d = json.loads(p.read_text())
    except (OSError, ValueError) as e:
        raise PinchError(f"{p}: cannot read char JSON: {e}") from e
    need = ("cell", "corner", "index_1", "index_2", "pins", "arcs", "leakage_power", "leakage",
            "internal_power")
    miss = [k for k in need if k not in d]
    if miss:
        raise PinchError(f"{p}: char JSON lacks {miss}")
    for k in ("name", "temp", "vddl", "vddh"):
        if k not in d["corner"]:
            raise PinchError(f"{p}: corner lacks {k!r}")
    n1, n2 = len(d["index_1"]), len(d["index_2"])
    for arc in d["arcs"]:
        for t in TABLES:
            tab = arc.get(t)
            if tab is None or len(tab) != n1 or any(len(r) != n2 for r in tab):
                raise PinchError(f"{p}: arc {arc.get('related_pin')}->{arc.get('pin')} table {t} "
                                 f"is not {n1}x{n2}")
    for ip in d["internal_power"]:
        for t in ("rise_power", "fall_power"):
            tab = ip.get(t)
            if tab is None or len(tab) != n1 or any(len(r) != n2 for r in tab):
                raise PinchError(f"{p}: internal_power {ip.get('related_pg_pin')} {t} is not "
                                 f"{n1}x{n2}")
    if not d["leakage"] or any("when" not in s or "value" not in s for s in d["leakage"]):
        raise PinchError(f"{p}: leakage needs one {{when, value}} entry per input state")
    return d


def library_name(ch: dict) -> str:
    """pinch_shift_<process>_<VDDL>V_<VDDH>V_<temp>C of a char dict: what was simulated."""
    from pinch_shift.corners import lib_name
    c = ch["corner"]
    process = c.get("process") or c["name"].split("_")[0]
    return lib_name(process, float(c["vddl"]), float(c["vddh"]), float(c["temp"]))


def find_chars(build_dir) -> dict:
    """{corner: {cell: char dict}} for every build/<cell>/char/<corner>.json."""
    out: dict = {}
    for f in sorted(Path(build_dir).glob("*/char/*.json")):
        if f.name == "summary.json":        # char's run summary, not a corner
            continue
        d = load_char(f)
        out.setdefault(f.stem, {})[f.parent.parent.name] = d
    return out


# ----------------------------------------------------------------------------- writing

def _tmpl_name(n1: int, n2: int, kind: str = "delay") -> str:
    return f"pinch_{kind}_{n1}x{n2}"


def _table(ind: str, name: str, tmpl: str, i1, i2, vals) -> list[str]:
    L = [f"{ind}{name} ({tmpl}) {{",
         f'{ind}  index_1 ("{", ".join(fnum(x) for x in i1)}");',
         f'{ind}  index_2 ("{", ".join(fnum(x) for x in i2)}");',
         f"{ind}  values ( \\"]
    rows = [f'{ind}    "{", ".join(fnum(x) for x in r)}"' for r in vals]
    L += [r + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)]
    L += [f"{ind}  );", f"{ind}}}"]
    return L


def pin_voltages(spec, ch: dict) -> dict:
    """{power or ground pin: V} a char dict was simulated at (the inputs' power pin at its
    VDDL, the outputs' at its VDDH, any other power pin at the corner's value of its nominal,
    ground 0)."""
    from pinch_shift.char import bench_supplies, corner_from_json
    from pinch_shift.corners import CORNERS
    c = ch["corner"]
    table = CORNERS.get(c["name"]) or corner_from_json(c)     # a third supply's corner value
    sup = bench_supplies(spec, table, float(c["vddl"]), float(c["vddh"]))
    return {**sup, **{g: 0.0 for g in spec.ground}}


def _need_spec(name: str, spec):
    if spec is None:
        raise PinchError(f"{name}: the Liberty writer needs the cell spec (the pragmas *.POWER, "
                         "*.GROUND, *.RELATED, *.FUNCTION, *.KIND of its CDL), and it has none")
    return spec


def _check_char(name: str, spec, ch: dict):
    """The char dict's pins and arcs are the spec's."""
    arcs = {(a["related_pin"], a["pin"]): a for a in ch["arcs"]}
    if set(arcs) != set(spec.arcs()):
        raise PinchError(f"{name}: char arcs {sorted(arcs)} are not the arcs of the cell spec "
                         f"{sorted(spec.arcs())}")
    for (i, o), a in arcs.items():
        if a.get("timing_sense", "positive_unate") != spec.sense(i, o):
            raise PinchError(f"{name}: arc {i} -> {o} is {a.get('timing_sense')} in the char "
                             f"data, {spec.sense(i, o)} by its *.FUNCTION")
    extra = set(ch["pins"]) - set(spec.inputs)
    if extra:
        raise PinchError(f"{name}: char pins {sorted(extra)} are no inputs of the cell spec")


def liberty_text(lib: str, cells: list) -> str:
    """Text of library ``lib``; cells = [(cell name, area um^2, char dict, CellSpec)], all
    simulated at one operating point (the one the name states)."""
    if not cells:
        raise PinchError(f"no characterised cell for library {lib}")
    cells = sorted(cells, key=lambda c: c[0])
    for c in cells:
        if len(c) < 4:
            raise PinchError(f"{c[0]}: the Liberty writer needs the cell spec beside the char "
                             "data: (name, area, char, spec)")
        _check_char(c[0], _need_spec(c[0], c[3]), c[2])
    c0 = cells[0][2]["corner"]
    vddl, vddh, temp = float(c0["vddl"]), float(c0["vddh"]), float(c0["temp"])
    vmap: dict = {}
    for name, _, ch, spec in cells:
        for pin, v in pin_voltages(spec, ch).items():
            if vmap.setdefault(pin, v) != v:
                raise PinchError(f"library {lib}: {name} puts {pin} at {v:g} V, another cell "
                                 f"at {vmap[pin]:g} V: one voltage_map per library")
    grounds = {g for *_, spec in cells for g in spec.ground}
    vmap = {**{p: v for p, v in vmap.items() if p not in grounds},
            **{p: v for p, v in vmap.items() if p in grounds}}
    for name, _, ch, _ in cells:
        cc = ch["corner"]
        if (float(cc["vddl"]), float(cc["vddh"]), float(cc["temp"])) != (vddl, vddh, temp):
            raise PinchError(f"library {lib}: {name} was characterised at VDDL {cc['vddl']} "
                             f"VDDH {cc['vddh']} {cc['temp']} C, others at {vddl}/{vddh}/{temp}: "
                             f"one library holds one operating point")
    L = [f"library ({lib}) {{",
         '  comment : "pinch-shift level shifters; generated from char JSON by pinch_shift.views";',
         "  delay_model : table_lookup;",
         "  time_unit : \"1ns\";",
         "  voltage_unit : \"1V\";",
         "  current_unit : \"1uA\";",
         "  pulling_resistance_unit : \"1kohm\";",
         "  leakage_power_unit : \"1nW\";",
         "  capacitive_load_unit (1, pf);",
         "  input_threshold_pct_rise : 50;",
         "  input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;",
         "  output_threshold_pct_fall : 50;",
         "  slew_lower_threshold_pct_rise : 20;",
         "  slew_lower_threshold_pct_fall : 20;",
         "  slew_upper_threshold_pct_rise : 80;",
         "  slew_upper_threshold_pct_fall : 80;",
         "  slew_derate_from_library : 1;",
         "  default_cell_leakage_power : 0;",
         "  default_fanout_load : 1;",
         "  default_inout_pin_cap : 0.006;",
         "  default_input_pin_cap : 0.006;",
         "  default_output_pin_cap : 0;",
         "  default_leakage_power_density : 0;",
         "  nom_process : 1;",
         f"  nom_temperature : {fnum(temp)};",
         f"  nom_voltage : {fnum(vddl)};"]
    L += [f"  voltage_map ({p}, {fnum(v)});" for p, v in vmap.items()]
    L += [f"  operating_conditions ({lib}) {{",
         "    process : 1;",
         f"    temperature : {fnum(temp)};",
         f"    voltage : {fnum(vddl)};",
         "  }",
         f"  default_operating_conditions : {lib};"]
    first = {}
    for _, _, ch, _ in cells:
        first.setdefault((len(ch["index_1"]), len(ch["index_2"])), ch)
    for (n1, n2), ch in sorted(first.items()):
        for kind, group, v1 in (("delay", "lu_table_template", "input_net_transition"),
                                ("energy", "power_lut_template", "input_transition_time")):
            L += [f"  {group} ({_tmpl_name(n1, n2, kind)}) {{",
                  f"    variable_1 : {v1};",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{", ".join(fnum(x) for x in ch["index_1"])}");',
                  f'    index_2 ("{", ".join(fnum(x) for x in ch["index_2"])}");',
                  "  }"]
    for name, area, ch, spec in cells:
        L += _cell_lines(name, area, ch, spec)
    L.append("}")
    return "\n".join(L) + "\n"


def _kind_lines(spec) -> list[str]:
    if spec.kind == "level_shifter":
        return ["    is_level_shifter : true;",
                f"    level_shifter_type : {spec.kind_args[0]};"]
    if spec.kind == "isolation":
        return ["    is_isolation_cell : true;"]
    return []


def _pin_kind_lines(spec, pin: str) -> list[str]:
    if spec.kind == "level_shifter":
        return ["      level_shifter_data_pin : true;"]
    if spec.kind == "isolation":
        what = "enable" if pin == spec.enable else "data"
        return [f"      isolation_cell_{what}_pin : true;"]
    return []


def _cell_lines(name: str, area: float, ch: dict, spec) -> list[str]:
    volts = pin_voltages(spec, ch)
    i1, i2 = ch["index_1"], ch["index_2"]
    tmpl = _tmpl_name(len(i1), len(i2))
    etmpl = _tmpl_name(len(i1), len(i2), "energy")
    shifter = spec.kind == "level_shifter"
    L = [f"  cell ({name}) {{",
         f"    area : {fnum(area)};",
         *_kind_lines(spec),
         f"    cell_leakage_power : {fnum(ch['leakage_power'])};"]
    for st in ch["leakage"]:
        L += ["    leakage_power () {",
              f'      when : "{st["when"]}";',
              f"      value : {fnum(st['value'])};",
              "    }"]
    for pg in spec.power:
        L += [f"    pg_pin ({pg}) {{",
              "      pg_type : primary_power;",
              f"      voltage_name : {pg};"]
        if pg == spec.rail:
            L.append("      std_cell_main_rail : true;")
        L.append("    }")
    for pg in spec.ground:
        L += [f"    pg_pin ({pg}) {{",
              "      pg_type : primary_ground;",
              f"      voltage_name : {pg};",
              "    }"]
    for pin in sorted(spec.inputs):
        cap = float(ch["pins"].get(pin, {}).get("capacitance", 0.0))
        pwr = spec.related[pin]
        L += [f"    pin ({pin}) {{",
              "      direction : input;",
              f"      capacitance : {fnum(cap)};",
              f"      max_transition : {fnum(max(i1))};",
              f"      related_power_pin : {pwr};",
              f"      related_ground_pin : {spec.related_ground};",
              f"      input_signal_level : {pwr};"]
        if shifter:
            L.append(f"      input_voltage_range ({fnum(volts[pwr])}, {fnum(volts[pwr])});")
        L += _pin_kind_lines(spec, pin)
        L.append("    }")
    for pin in sorted(spec.outputs):
        arcs = sorted((a for a in ch["arcs"] if a["pin"] == pin), key=lambda a: a["related_pin"])
        pwr = spec.related[pin]
        L += [f"    pin ({pin}) {{",
              "      direction : output;",
              f'      function : "{to_text(spec.functions[pin])}";',
              f"      max_capacitance : {fnum(max(i2))};",
              f"      related_power_pin : {pwr};",
              f"      related_ground_pin : {spec.related_ground};",
              f"      output_signal_level : {pwr};"]
        if shifter:
            L.append(f"      output_voltage_range ({fnum(volts[pwr])}, {fnum(volts[pwr])});")
        for a in arcs:
            L += ["      timing () {",
                  f'        related_pin : "{a["related_pin"]}";',
                  f"        timing_sense : {a.get('timing_sense', 'positive_unate')};",
                  "        timing_type : combinational;"]
            for t in TABLES:
                L += _table("        ", t, tmpl, i1, i2, a[t])
            L.append("      }")
        for ip in sorted((p for p in ch["internal_power"] if p["pin"] == pin),
                         key=lambda p: (p["related_pin"], p["related_pg_pin"])):
            L += ["      internal_power () {",
                  f'        related_pin : "{ip["related_pin"]}";',
                  f"        related_pg_pin : {ip['related_pg_pin']};"]
            for t in ("rise_power", "fall_power"):
                L += _table("        ", t, etmpl, i1, i2, ip[t])
            L.append("      }")
        L.append("    }")
    L.append("  }")
    return L


def write_liberty(out_path, lib: str, cells: list) -> Path:
    """Write library ``lib`` to out_path; cells = [(name, area um^2, char dict)]."""
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(liberty_text(lib, cells))
    return out


# ----------------------------------------------------------------------------- reading

_TOK = re.compile(r'"(?:[^"\\]|\\.)*"|[A-Za-z0-9_.+\-!&|^*\[\]\']+|[(){}:;,]')


def _tokens(text: str) -> list[str]:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = text.replace("\\\n", " ")
    return _TOK.findall(text)


class Group:
    """A Liberty group: kind (name), args, attrs [(name, values)], groups [Group]."""

    def __init__(self, kind, args):
        self.kind, self.args, self.items = kind, args, []

    @property
    def groups(self):
        return [x for x in self.items if isinstance(x, Group)]

    def attr(self, name, default=None):
        for x in self.items:
            if not isinstance(x, Group) and x[0] == name:
                return x[1]
        return default

    def find(self, kind, arg=None):
        for g in self.groups:
            if g.kind == kind and (arg is None or (g.args and g.args[0] == arg)):
                return g
        return None

    def __repr__(self):
        return f"Group({self.kind}, {self.args})"


def _unq(s: str) -> str:
    return s[1:-1] if len(s) >= 2 and s[0] == '"' else s


def parse_liberty(path_or_text) -> Group:
    """Parse Liberty text into a Group tree (root kind 'library'). Raises PinchError."""
    text = str(path_or_text)
    if "\n" not in text and Path(text).exists():
        text = Path(text).read_text()
    toks = _tokens(text)
    pos = 0

    def args_until_close():
        nonlocal pos
        vals = []
        while toks[pos] != ")":
            if toks[pos] != ",":
                vals.append(_unq(toks[pos]))
            pos += 1
        pos += 1
        return vals

    def body(g):
        nonlocal pos
        while pos < len(toks) and toks[pos] != "}":
            name = toks[pos]
            pos += 1
            if toks[pos] == ":":
                pos += 1
                vals = []
                while toks[pos] != ";":
                    vals.append(_unq(toks[pos]))
                    pos += 1
                pos += 1
                g.items.append((name, vals))
            elif toks[pos] == "(":
                pos += 1
                vals = args_until_close()
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    sub = Group(name, vals)
                    body(sub)
                    pos += 1       # '}'
                    g.items.append(sub)
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g.items.append((name, vals))
            else:
                raise PinchError(f"Liberty syntax error near token {pos}: {toks[pos - 1:pos + 3]}")

    try:
        if toks[0] != "library":
            raise PinchError("Liberty text does not start with library (...)")
        pos = 2
        root = Group("library", args_until_close())
        if toks[pos] != "{":
            raise PinchError("Liberty: library has no body")
        pos += 1
        body(root)
    except IndexError as e:
        raise PinchError("Liberty text ends inside a group") from e
    return root


def numbers(vals: list[str]) -> list[float]:
    """Floats of Liberty values ('0.1, 0.2' strings split)."""
    out = []
    for v in vals:
        for p in str(v).split(","):
            p = p.strip()
            if p:
                out.append(float(p))
    return out


def timing_arcs(lib: Group, cell: str) -> list[tuple[str, str]]:
    """(related pin, output pin) of every timing arc of ``cell``, in file order."""
    c = lib.find("cell", cell)
    if c is None:
        raise PinchError(f"Liberty has no cell {cell}")
    return [((t.attr("related_pin") or [""])[0], p.args[0])
            for p in c.groups if p.kind == "pin" for t in p.groups if t.kind == "timing"]


def arc_tables(lib: Group, cell: str, pin: str | None = None, related: str | None = None) -> dict:
    """{table kind: (index_1, index_2, rows)} of one timing arc of `cell` (None: the cell's
    first arc)."""
    c = lib.find("cell", cell)
    if c is None:
        raise PinchError(f"Liberty has no cell {cell}")
    if pin is None or related is None:
        arcs = timing_arcs(lib, cell)
        if not arcs:
            raise PinchError(f"Liberty cell {cell} has no timing arc")
        related, pin = arcs[0]
    p = c.find("pin", pin)
    if p is None:
        raise PinchError(f"Liberty cell {cell} has no pin {pin}")
    for t in p.groups:
        if t.kind == "timing" and (t.attr("related_pin") or [None])[0] == related:
            out = {}
            for g in t.groups:
                if g.kind in TABLES:
                    i1 = numbers(g.attr("index_1", []))
                    i2 = numbers(g.attr("index_2", []))
                    rows = [numbers([r]) for r in g.attr("values", [])]
                    out[g.kind] = (i1, i2, rows)
            return out
    raise PinchError(f"Liberty cell {cell}: no timing arc {related} -> {pin}")


def compare_liberty(committed, regenerated) -> list[str]:
    from pinch_shift.views.compare import compare_liberty as _c
    return _c(committed, regenerated)
