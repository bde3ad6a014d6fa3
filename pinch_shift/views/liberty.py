"""Liberty (NLDM) libraries of the level shifters, one library per corner, from char JSON.

Input: `build/<cell>/char/<corner>.json` (schema in docs/CONVENTIONS.md).  One library
`pinch_shift_<corner>.lib` holds every cell characterised at that corner.

Choices (documented here, checked by tests/test_views.py):
  * units: time 1ns, capacitance 1pF, voltage 1V, current 1uA, leakage 1nW (the JSON's nW),
    pulling resistance 1kohm; internal energy therefore in pJ (pF x V^2).
  * nom_voltage / operating_conditions voltage = VDDL, the row rail the cell shares with
    sg13g2_stdcell (VDD); VDDH is given by voltage_map and the pg_pin VDDH.
  * nom_process 1 for every corner (as the kit libraries do); temperature from the JSON.
  * pg_pins: VDD primary_power (std_cell_main_rail, the row rail), VDDH primary_power,
    VSS primary_ground.
  * input_voltage_range / output_voltage_range: the JSON corner may carry
    "input_voltage_range"/"output_voltage_range" [lo, hi]; otherwise +-10 % around the
    characterised VDDL / VDDH.  That default is a declared supply tolerance, NOT characterised.
  * internal_power: scalar rise_power/fall_power = energy_per_transition (pJ) of the JSON,
    which was measured with the char load, so it includes that load's switching energy.
  * numbers: '%.6g'; no date or tool version, so a regenerated file is byte-equal.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

from pinch_shift import PinchError

CORNERS = ("typ", "slow_m40", "slow_125")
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
    need = ("cell", "corner", "index_1", "index_2", "pins", "arcs", "leakage_power")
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
    return d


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

def _vrange(corner: dict, key: str, nominal: float) -> tuple[float, float]:
    r = corner.get(key)
    if r:
        return float(r[0]), float(r[1])
    return round(0.9 * nominal, 4), round(1.1 * nominal, 4)


def _tmpl_name(n1: int, n2: int) -> str:
    return f"pinch_delay_{n1}x{n2}"


def _table(ind: str, name: str, tmpl: str, i1, i2, vals) -> list[str]:
    L = [f"{ind}{name} ({tmpl}) {{",
         f'{ind}  index_1 ("{", ".join(fnum(x) for x in i1)}");',
         f'{ind}  index_2 ("{", ".join(fnum(x) for x in i2)}");',
         f"{ind}  values ( \\"]
    rows = [f'{ind}    "{", ".join(fnum(x) for x in r)}"' for r in vals]
    L += [r + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)]
    L += [f"{ind}  );", f"{ind}}}"]
    return L


def liberty_text(corner: str, cells: list) -> str:
    """Text of library pinch_shift_<corner>; cells = [(cell name, area um^2, char dict)]."""
    if not cells:
        raise PinchError(f"no characterised cell for corner {corner}")
    cells = sorted(cells, key=lambda c: c[0])
    c0 = cells[0][2]["corner"]
    vddl, vddh, temp = float(c0["vddl"]), float(c0["vddh"]), float(c0["temp"])
    for name, _, ch in cells:
        cc = ch["corner"]
        if (float(cc["vddl"]), float(cc["vddh"]), float(cc["temp"])) != (vddl, vddh, temp):
            raise PinchError(f"corner {corner}: {name} was characterised at VDDL {cc['vddl']} "
                             f"VDDH {cc['vddh']} {cc['temp']} C, others at {vddl}/{vddh}/{temp}: "
                             f"one library holds one operating point")
    lib = f"pinch_shift_{corner}"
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
         f"  nom_voltage : {fnum(vddl)};",
         f"  voltage_map (VDD, {fnum(vddl)});",
         f"  voltage_map (VDDH, {fnum(vddh)});",
         "  voltage_map (VSS, 0);",
         f"  operating_conditions ({lib}) {{",
         "    process : 1;",
         f"    temperature : {fnum(temp)};",
         f"    voltage : {fnum(vddl)};",
         "  }",
         f"  default_operating_conditions : {lib};"]
    tmpls = sorted({(len(ch["index_1"]), len(ch["index_2"])) for _, _, ch in cells})
    first = {}
    for _, _, ch in cells:
        first.setdefault((len(ch["index_1"]), len(ch["index_2"])), ch)
    for n1, n2 in tmpls:
        ch = first[(n1, n2)]
        L += [f"  lu_table_template ({_tmpl_name(n1, n2)}) {{",
              "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{", ".join(fnum(x) for x in ch["index_1"])}");',
              f'    index_2 ("{", ".join(fnum(x) for x in ch["index_2"])}");',
              "  }"]
    for name, area, ch in cells:
        L += _cell_lines(name, area, ch)
    L.append("}")
    return "\n".join(L) + "\n"


def _cell_lines(name: str, area: float, ch: dict) -> list[str]:
    cc = ch["corner"]
    vddl, vddh = float(cc["vddl"]), float(cc["vddh"])
    i1, i2 = ch["index_1"], ch["index_2"]
    tmpl = _tmpl_name(len(i1), len(i2))
    ivr = _vrange(cc, "input_voltage_range", vddl)
    ovr = _vrange(cc, "output_voltage_range", vddh)
    leak = float(ch["leakage_power"])
    L = [f"  cell ({name}) {{",
         f"    area : {fnum(area)};",
         "    is_level_shifter : true;",
         "    level_shifter_type : LH;",
         f"    cell_leakage_power : {fnum(leak)};",
         "    leakage_power () {",
         f"      value : {fnum(leak)};",
         "    }",
         "    pg_pin (VDD) {",
         "      pg_type : primary_power;",
         "      voltage_name : VDD;",
         "      std_cell_main_rail : true;",
         "    }",
         "    pg_pin (VDDH) {",
         "      pg_type : primary_power;",
         "      voltage_name : VDDH;",
         "    }",
         "    pg_pin (VSS) {",
         "      pg_type : primary_ground;",
         "      voltage_name : VSS;",
         "    }"]
    outs = sorted({a["pin"] for a in ch["arcs"]})
    ins = sorted(set(ch["pins"]) | {a["related_pin"] for a in ch["arcs"]})
    for pin in ins:
        cap = float(ch["pins"].get(pin, {}).get("capacitance", 0.0))
        L += [f"    pin ({pin}) {{",
              "      direction : input;",
              f"      capacitance : {fnum(cap)};",
              f"      max_transition : {fnum(max(i1))};",
              "      related_power_pin : VDD;",
              "      related_ground_pin : VSS;",
              "      input_signal_level : VDD;",
              f"      input_voltage_range ({fnum(ivr[0])}, {fnum(ivr[1])});",
              "      level_shifter_data_pin : true;",
              "    }"]
    for pin in outs:
        arcs = sorted((a for a in ch["arcs"] if a["pin"] == pin), key=lambda a: a["related_pin"])
        func = arcs[0]["related_pin"] if arcs[0].get("timing_sense") == "positive_unate" \
            else f"!{arcs[0]['related_pin']}"
        L += [f"    pin ({pin}) {{",
              "      direction : output;",
              f'      function : "{func}";',
              f"      max_capacitance : {fnum(max(i2))};",
              "      related_power_pin : VDDH;",
              "      related_ground_pin : VSS;",
              "      output_signal_level : VDDH;",
              f"      output_voltage_range ({fnum(ovr[0])}, {fnum(ovr[1])});"]
        for a in arcs:
            L += ["      timing () {",
                  f'        related_pin : "{a["related_pin"]}";',
                  f"        timing_sense : {a.get('timing_sense', 'positive_unate')};",
                  "        timing_type : combinational;"]
            for t in TABLES:
                L += _table("        ", t, tmpl, i1, i2, a[t])
            L.append("      }")
        if "energy_per_transition" in ch:
            e = fnum(ch["energy_per_transition"])
            for a in arcs:
                L += ["      internal_power () {",
                      f'        related_pin : "{a["related_pin"]}";',
                      "        related_pg_pin : VDDH;",
                      f'        rise_power (scalar) {{ values ("{e}"); }}',
                      f'        fall_power (scalar) {{ values ("{e}"); }}',
                      "      }"]
        L.append("    }")
    L.append("  }")
    return L


def write_liberty(out_path, corner: str, cells: list) -> Path:
    """Write pinch_shift_<corner> to out_path; cells = [(name, area um^2, char dict)]."""
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(liberty_text(corner, cells))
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


def arc_tables(lib: Group, cell: str, pin: str = "X", related: str = "A") -> dict:
    """{table kind: (index_1, index_2, rows)} of one timing arc of `cell`."""
    c = lib.find("cell", cell)
    if c is None:
        raise PinchError(f"Liberty has no cell {cell}")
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
