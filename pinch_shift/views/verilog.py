"""Behavioural Verilog of the level shifters, with specify delays taken from the Liberty file.

Delay choice: each (A => X) path gets (rise, fall) = the typ library's cell_rise / cell_fall at
the middle table point, index_1[n1 // 2] (input transition) and index_2[n2 // 2] (load), no
interpolation, rounded to 1 ps (`timescale 1ns/1ps).  check_verilog_delays() recomputes them
from a Liberty file and compares within 0.5 ps.
"""
from __future__ import annotations

import re
from pathlib import Path

from pinch_shift import PinchError
from pinch_shift.views.liberty import Group, arc_tables, parse_liberty

TOL_NS = 0.0005
POWER_PINS = ("VDD", "VDDH", "VSS")


def middle_delays(lib: Group, cell: str, pin: str = "X", related: str = "A"):
    """(rise, fall, index_1 value, index_2 value) at the middle table point of one arc."""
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
                res.append(((t.attr("related_pin") or ["A"])[0], p.args[0],
                            (t.attr("timing_sense") or ["positive_unate"])[0]))
    return sorted(res)


def module_text(lib: Group, cell: str) -> str:
    c = lib.find("cell", cell)
    if c is None:
        raise PinchError(f"Liberty {lib.args} has no cell {cell}")
    arcs = _arcs(lib, cell)
    ins = sorted(p.args[0] for p in c.groups
                 if p.kind == "pin" and (p.attr("direction") or [""])[0] == "input")
    outs = sorted({a[1] for a in arcs})
    if len(ins) != 1 or len(outs) != 1:
        raise PinchError(f"{cell}: Verilog writer handles one input and one output, "
                         f"found {ins} -> {outs}")
    a, x = ins[0], outs[0]
    sense = arcs[0][2]
    r, f, s, l = middle_delays(lib, cell, x, a)
    prim = "buf" if sense == "positive_unate" else "not"
    L = ["`celldefine",
         f"module {cell} (",
         f"    input  {a},",
         f"    output {x}",
         "`ifdef USE_POWER_PINS",
         "    ,",
         "    inout  VDD,",
         "    inout  VDDH,",
         "    inout  VSS",
         "`endif",
         ");",
         f"    {prim} ({x}, {a});",
         "    // delays: typ Liberty cell_rise/cell_fall at input transition "
         f"{s:g} ns, load {l:g} pF",
         "    specify",
         f"        ({a} => {x}) = ({r:.3f}, {f:.3f});",
         "    endspecify",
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


def verilog_text(lib_paths) -> str:
    """Verilog of every cell in lib_paths (one path or a list; the first holding a cell wins)."""
    src = _cell_sources(_libs(lib_paths))
    names = sorted({p.name for p, _ in src.values()})
    head = ["// pinch-shift level shifters: behavioural models.",
            f"// specify delays from {', '.join(names)}:",
            "// cell_rise/cell_fall at the middle table point.",
            "`timescale 1ns/1ps",
            ""]
    return "\n".join(head) + "\n".join(module_text(src[c][1], c) for c in sorted(src))


def write_verilog(lib_paths, out_path) -> Path:
    """Write one Verilog file with a module per cell of the (typ) Liberty file(s) lib_paths."""
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(verilog_text(lib_paths))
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
