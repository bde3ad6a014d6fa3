"""Compare committed views with regenerated ones (CI: lib/ against build/views/).

* LEF: byte-equal (the writer is deterministic); a difference lists the first differing lines.
* Liberty: the same structure (groups, attribute names, non-numeric values, table shapes) and
  every numeric figure within 1 % of the regenerated one or 0.5 ps (0.0005 ns) absolute,
  whichever is larger.  The absolute allowance is applied only to figures in ns (timing
  tables and their index_1, max_transition); other figures (capacitance, power, area,
  voltages) get the 1 % alone.
* Verilog: the same text but for the specify delays, each within 1 % of the regenerated one or
  1 ps (the `timescale resolution it is rounded to).  That the committed delays are the
  committed Liberty's own is checked by views.verilog.check_verilog_delays.
"""
from __future__ import annotations

import difflib
import re
from pathlib import Path

from pinch_shift.views.liberty import Group, parse_liberty

REL_TOL = 0.01
ABS_TOL_NS = 0.0005
_TIME_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                "rise_constraint", "fall_constraint"}


def _read(p) -> str:
    return Path(p).read_text()


def compare_text(committed, regenerated, what: str = "file", max_lines: int = 6) -> list[str]:
    a, b = _read(committed), _read(regenerated)
    if a == b:
        return []
    diff = [d for d in difflib.unified_diff(a.splitlines(), b.splitlines(), str(committed),
                                            str(regenerated), n=0, lineterm="")
            if not d.startswith(("---", "+++", "@@"))]
    return [f"{what} {committed} differs from the regenerated {regenerated}: "
            + " | ".join(diff[:max_lines])]


def compare_lef(committed, regenerated) -> list[str]:
    return compare_text(committed, regenerated, "LEF")


_DELAY = re.compile(r"(\(\s*\w+\s*=>\s*\w+\s*\)\s*=\s*\()([^)]*)\)")
VERILOG_ABS_NS = 0.001


def compare_verilog(committed, regenerated) -> list[str]:
    a, b = _read(committed), _read(regenerated)
    if _DELAY.sub(r"\1#)", a) != _DELAY.sub(r"\1#)", b):
        return compare_text(committed, regenerated, "Verilog")
    problems = []
    for ma, mb in zip(_DELAY.finditer(a), _DELAY.finditer(b)):
        for x, y in zip(ma.group(2).split(","), mb.group(2).split(",")):
            fx, fy = float(x), float(y)
            tol = max(REL_TOL * abs(fy), VERILOG_ABS_NS)
            if abs(fx - fy) > tol + 1e-12:
                problems.append(f"Verilog {committed} {ma.group(1).strip()}...: {fx} committed, "
                                f"{fy} regenerated (allowed {tol:.4g})")
    return problems


def _flt(s: str):
    try:
        return float(s)
    except ValueError:
        return None


def _split(vals) -> list[str]:
    out = []
    for v in vals:
        parts = [p.strip() for p in str(v).split(",")]
        if len(parts) > 1 and all(_flt(p) is not None for p in parts if p):
            out += [p for p in parts if p]
        else:
            out.append(str(v))
    return out


def _cmp_values(where: str, a: list, b: list, time_valued: bool, problems: list):
    a, b = _split(a), _split(b)
    if len(a) != len(b):
        problems.append(f"{where}: {len(a)} values committed, {len(b)} regenerated")
        return
    for k, (x, y) in enumerate(zip(a, b)):
        fx, fy = _flt(x), _flt(y)
        if fx is None or fy is None:
            if x != y:
                problems.append(f"{where}: {x!r} committed, {y!r} regenerated")
            continue
        tol = REL_TOL * abs(fy)
        if time_valued:
            tol = max(tol, ABS_TOL_NS)
        if abs(fx - fy) > tol + 1e-12:
            problems.append(f"{where}[{k}]: {x} committed, {y} regenerated "
                            f"(off by {abs(fx - fy):.4g}, allowed {tol:.4g})")


def _walk(path: str, ga: Group, gb: Group, problems: list, in_time: bool = False):
    if ga.kind != gb.kind or ga.args != gb.args:
        problems.append(f"{path}: group {ga.kind}({','.join(ga.args)}) committed, "
                        f"{gb.kind}({','.join(gb.args)}) regenerated")
        return
    here = f"{path}/{ga.kind}({','.join(ga.args)})" if path else f"{ga.kind}({','.join(ga.args)})"
    time_group = in_time or ga.kind in _TIME_TABLES
    ia, ib = ga.items, gb.items
    if len(ia) != len(ib):
        problems.append(f"{here}: {len(ia)} statements committed, {len(ib)} regenerated")
    for xa, xb in zip(ia, ib):
        if isinstance(xa, Group) != isinstance(xb, Group):
            problems.append(f"{here}: structure differs ({xa!r} vs {xb!r})")
            continue
        if isinstance(xa, Group):
            _walk(here, xa, xb, problems, time_group)
            continue
        (na, va), (nb, vb) = xa, xb
        if na != nb:
            problems.append(f"{here}: attribute {na} committed, {nb} regenerated")
            continue
        tv = (time_group and na in ("values", "index_1")) or na == "max_transition"
        _cmp_values(f"{here}/{na}", va, vb, tv, problems)


def compare_liberty(committed, regenerated) -> list[str]:
    """Problems between a committed Liberty file and a regenerated one (empty list = equal)."""
    problems: list[str] = []
    _walk("", parse_liberty(committed), parse_liberty(regenerated), problems)
    return problems


def compare_views(committed_dir, regenerated_dir) -> list[str]:
    """Compare a committed views tree (lib/) with a regenerated one (build/views/).

    Layout of both: lef/*.lef, liberty/*.lib, verilog/*.v.  Files on one side only are problems.
    """
    cd, rd = Path(committed_dir), Path(regenerated_dir)
    problems: list[str] = []
    for sub, pat, fn in (("lef", "*.lef", compare_lef), ("liberty", "*.lib", compare_liberty),
                         ("verilog", "*.v", compare_verilog)):
        a = {p.name for p in (cd / sub).glob(pat)}
        b = {p.name for p in (rd / sub).glob(pat)}
        for n in sorted(a - b):
            problems.append(f"{cd / sub / n}: committed but not regenerated")
        for n in sorted(b - a):
            problems.append(f"{rd / sub / n}: regenerated but not committed")
        for n in sorted(a & b):
            problems += fn(cd / sub / n, rd / sub / n)
    return problems
