"""Behavioural Verilog of the cells, with specify delays taken from the Liberty file.

Module ports and logic come from the cell spec (the CDL pragmas): inputs then outputs in port
order, the supplies under `ifdef USE_POWER_PINS; an output whose *.FUNCTION is one input is a
`buf` (or, inverted, a `not`) primitive, any other function an `assign`.  One specify path per
Liberty timing arc, and the arcs must be the spec's.

Delay choice: each (A => X) path gets (rise, fall) = the typ library's cell_rise / cell_fall at
the middle table point, index_1[n1 // 2] (input transition) and index_2[n2 // 2] (load), no
interpolation, rounded to 1 ps (`timescale 1ns/1ps).  check_verilog_delays() recomputes them
from a Liberty file and compares within 0.5 ps.
"""
from __future__ import annotations

import re
from pathlib import Path

from pinch_shift import PinchError
from pinch_shift.logic import Expr
from pinch_shift.views.liberty import Group, arc_tables, parse_liberty

TOL_NS = 0.0005


def middle_delays(lib: Group, cell: str, pin: str | None = None, related: str | None = None):
    """(rise, fall, index_1 value, index_2 value) at the middle table point of one arc (None:
    the cell's first)."""
    t = arc_tables(lib, cell, pin, related)
    out = []
    for kind in ("cell_rise", "cell_fall"):
        i1, i2, rows = t[kind]
        a, b = len(i1) // 2, len(i2) // 2
        out.append(rows[a][b])
    i1, i2, _ = t["cell_rise"]
    return out[0], out[1], i1[len(i1) // 2], i2[len(i2) // 2]


def _arcs(lib: Group, cell: str):
    """[(related, pin, sense)] of every output timing arc of a Liberty cell."""
    c = lib.find("cell", cell)
    res = []
    for p in c.groups:
        if p.kind != "pin" or (p.attr("direction") or [""])[0] != "output":
            continue
        for t in p.groups:
            if t.kind == "timing":
                res.append(((t.attr("related_pin") or [""])[0], p.args[0],
                            (t.attr("timing_sense") or ["positive_unate"])[0]))
    return sorted(res)


def verilog_expr(e: Expr, top: bool = True) -> str:
    """Verilog of a function (Verilog ranks & above ^, Liberty the other way: every operation
    below the top is bracketed)."""
    if e.op == "var":
        return e.name
    if e.op == "const":
        return f"1'b{e.value}"
    if e.op == "!":
        return "~" + verilog_expr(e.args[0], top=False)
    inner = f" {e.op} ".join(verilog_expr(a, top=False) for a in e.args)
    return inner if top else f"({inner})"


def _logic_line(out: str, e: Expr) -> str:
    if e.op == "var":
        return f"    buf ({out}, {e.name});"
    if e.op == "!" and e.args[0].op == "var":
        return f"    not ({out}, {e.args[0].name});"
    return f"    assign {out} = {verilog_expr(e)};"


def module_text(lib: Group, cell: str, spec) -> str:
    c = lib.find("cell", cell)
    if c is None:
        raise PinchError(f"Liberty {lib.args} has no cell {cell}")
    if spec is None:
        raise PinchError(f"{cell}: the Verilog writer needs the cell spec (the pragmas *.POWER, "
                         "*.GROUND, *.RELATED, *.FUNCTION, *.KIND of its CDL), and it has none")
    arcs = _arcs(lib, cell)
    if sorted((r, p) for r, p, _ in arcs) != sorted(spec.arcs()):
        raise PinchError(f"{cell}: Liberty arcs {[(r, p) for r, p, _ in arcs]} are not the "
                         f"arcs of the cell spec {spec.arcs()}")
    signals = [f"    input  {p}" for p in spec.inputs] + [f"    output {p}" for p in spec.outputs]
    supplies = [p for p in spec.ports if p in spec.power or p in spec.ground]
    rel, pin, _ = arcs[0]
    _, _, s, l = middle_delays(lib, cell, pin, rel)
    L = ["`celldefine",
         f"module {cell} (",
         *[x + ("," if k < len(signals) - 1 else "") for k, x in enumerate(signals)],
         "`ifdef USE_POWER_PINS",
         "    ,",
         *[f"    inout  {p}" + ("," if k < len(supplies) - 1 else "")
           for k, p in enumerate(supplies)],
         "`endif",
         ");",
         *[_logic_line(o, spec.functions[o]) for o in spec.outputs],
         "    // delays: typ Liberty cell_rise/cell_fall at input transition "
         f"{s:g} ns, load {l:g} pF",
         "    specify"]
    for rel, pin, _ in arcs:
        r, f, _, _ = middle_delays(lib, cell, pin, rel)
        L.append(f"        ({rel} => {pin}) = ({r:.3f}, {f:.3f});")
    L += ["    endspecify",
          "endmodule",
          "`endcelldefine",
          ""]
    return "\n".join(L)


def _libs(lib_paths) -> list:
    if isinstance(lib_paths, (str, Path)):
        lib_paths = [lib_paths]
    return [(Path(str(p)), parse_liberty(p)) for p in lib_paths]


def _cell_sources(libs) -> dict:
    """{cell: (path, Group)}: each cell from the first library (in the given order) holding it."""
    out = {}
    for p, lib in libs:
        for g in lib.groups:
            if g.kind == "cell":
                out.setdefault(g.args[0], (p, lib))
    return out


def verilog_text(lib_paths, specs: dict) -> str:
    """Verilog of every cell in lib_paths (one path or a list; the first holding a cell wins);
    specs: {cell: CellSpec}."""
    src = _cell_sources(_libs(lib_paths))
    names = sorted({p.name for p, _ in src.values()})
    head = ["// pinch-shift level shifters: behavioural models.",
            f"// specify delays from {', '.join(names)}:",
            "// cell_rise/cell_fall at the middle table point.",
            "`timescale 1ns/1ps",
            ""]
    return "\n".join(head) + "\n".join(module_text(src[c][1], c, specs.get(c))
                                         for c in sorted(src))


def write_verilog(lib_paths, out_path, specs: dict) -> Path:
    """Write one Verilog file with a module per cell of the (typ) Liberty file(s) lib_paths;
    specs: {cell: CellSpec} (the cells' CDL pragmas)."""
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(verilog_text(lib_paths, specs))
    return out


_MOD = re.compile(r"\bmodule\s+(\w+)(.*?)\bendmodule", re.S)
_PATH = re.compile(r"\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*([-\d.eE+]+)\s*,\s*([-\d.eE+]+)\s*\)")


def read_specify(v) -> dict:
    """{module: {(from, to): (rise, fall)}} from the specify blocks of a Verilog file."""
    text = Path(v).read_text() if "\n" not in str(v) else str(v)
    text = re.sub(r"//[^\n]*", "", text)
    out = {}
    for m in _MOD.finditer(text):
        paths = {}
        for sp in re.findall(r"specify(.*?)endspecify", m.group(2), re.S):
            for p in _PATH.finditer(sp):
                paths[(p.group(1), p.group(2))] = (float(p.group(3)), float(p.group(4)))
        out[m.group(1)] = paths
    return out


def check_verilog_delays(v, lib) -> list[str]:
    """Problems where the Verilog specify delays differ from the Liberty file(s) (> 0.5 ps).

    lib: one path or a list (as given to write_verilog).
    """
    problems = []
    src = _cell_sources(_libs(lib))
    spec = read_specify(v)
    lib_cells = sorted(src)
    for cell in lib_cells:
        lg = src[cell][1]
        if cell not in spec:
            problems.append(f"{v}: no module {cell}")
            continue
        for rel, pin, _ in _arcs(lg, cell):
            got = spec[cell].get((rel, pin))
            if got is None:
                problems.append(f"{cell}: no specify path ({rel} => {pin})")
                continue
            r, f, _, _ = middle_delays(lg, cell, pin, rel)
            for what, a, b in (("rise", got[0], r), ("fall", got[1], f)):
                if abs(a - b) > TOL_NS:
                    problems.append(f"{cell} ({rel} => {pin}) {what}: Verilog {a:g} ns, "
                                    f"Liberty {b:g} ns")
    for cell in sorted(set(spec) - set(lib_cells)):
        problems.append(f"{v}: module {cell} is not in the Liberty file")
    return problems
