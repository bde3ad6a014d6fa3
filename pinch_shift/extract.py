"""Layout extraction with Magic for pinch-shift cells.

``extract(gds, cell, out_dir)`` writes ``out_dir/<cell>.pex.spice`` holding one
``.subckt <cell> <ports>``, the ports of the cell spec in the order of the cell's CDL
(``<cell>.cdl`` beside the GDS, e.g. ``A X VDD VDDH VSS`` for lsup_xc): Magic's extresist
resistor network and devices, with the capacitors of a plain C-only extraction of the same GDS.
Magic's own R+C netlist cannot be used as it comes: extresist drops the substrate C of every net
it splits and grounds the couplings between split nets (Magic issue #550; 35 % off A's pin C on
lsup_xc_1). So the R+C netlist's capacitors are replaced by the C-only ones, spread over each
net's split nodes, and every extraction is checked net by net against the C-only totals
(``compare_caps``, limit 2 %); the table goes to ``out_dir/<cell>.cap.txt``.

``extract(..., mode="lvs")`` extracts with ``extract style ngspice(lvs)`` (M devices, no
parasitics) into ``out_dir/<cell>.lvs.spice`` for netgen.

Magic writes the top cell as flat top-level statements (no .subckt, since GDS labels are not
ports); we wrap those lines ourselves, so the port names and order are ours, and we check each
port names a net of the layout.
"""
from __future__ import annotations

import math
import re
import shutil
import subprocess
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from . import PinchError, kit
from .netlist import joined_lines, read_spec
from .rules import pdk_root


class ExtractError(PinchError):
    """Magic failed, the kit is missing, or the result is not usable."""


def _in_kit(where) -> Path:
    """``where()`` (a kit lookup), its nokit PinchError as an ExtractError."""
    try:
        return where()
    except PinchError as e:
        raise ExtractError(str(e)) from None


def kit_root() -> Path:
    return _in_kit(pdk_root)


def magicrc() -> Path:
    return _in_kit(kit.magicrc)


def _magic_exe() -> str:
    exe = shutil.which("magic")
    if not exe:
        raise ExtractError("nokit: 'magic' not found on PATH")
    return exe


_SCRIPT_RC = """\
gds read {gds}
load {cell}
select top cell
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice extresist on
ext2spice cthresh 0
ext2spice -o {out}
quit -noprompt
"""

# The plain extraction whose capacitors are complete (no extresist): the reference.
_SCRIPT_C = """\
gds read {gds}
load {cell}
select top cell
extract all
ext2spice cthresh 0
ext2spice -o {out}
quit -noprompt
"""

# "port makeall": without it Magic kept only VDD, VDDH and VSS as ports of a generated cell,
# and the subckt it then writes lacks A and X.
_SCRIPT_LVS = """\
gds read {gds}
load {cell}
select top cell
port makeall
extract style ngspice(lvs)
extract all
ext2spice lvs
ext2spice -o {out}
quit -noprompt
"""


# --------------------------------------------------------------------------- capacitance

CAP_LIMIT_PCT = 2.0          # a net's total C may differ from the C-only extraction by this much

# extresist names the nodes of a net it splits <net>.n<k> (inner), <net>.t<k> (device
# terminals) and <net>.r<k> (resistor ends), after cutting a trailing '#' or '!' off the net
# (resis/ResPrint.c); the C-only netlist keeps the '#' of generated names (a_54_166#).
_SPLIT = re.compile(r"\.[ntr]\d+$")
_TO_FF = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12}


def fold(node: str) -> str:
    """The net an extracted node belongs to: 'a_54_166.t3', 'a_54_166#' -> 'a_54_166'."""
    return _SPLIT.sub("", node).rstrip("#!")


def _femto(tok: str) -> float:
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", tok)
    if not m:
        raise ExtractError(f"capacitor value {tok!r} not understood")
    unit = m[2].lower()
    if unit.startswith("meg"):
        scale = 1e21
    elif not unit:
        scale = 1e15
    elif unit[0] in _TO_FF:
        scale = _TO_FF[unit[0]]
    else:
        raise ExtractError(f"capacitor value {tok!r} not understood")
    return float(m[1]) * scale


def _lines(text: str) -> list:
    """Lines with continuations joined and Magic's trailing comments ('**FLOATING') cut."""
    return [re.sub(r"\s(\*\*|\$).*$", "", ln).strip() for ln in joined_lines(text)]


def _top_cards(text: str, cell: str | None = None) -> list:
    """Field lists of the element cards of the top cell: top-level statements, or the body of
    ``.subckt cell`` if Magic wrote one (sub-cell subckts are not the top cell's)."""
    cards, inside = [], None
    for ln in _lines(text):
        f = ln.split()
        if not f or f[0].startswith("*"):
            continue
        key = f[0].lower()
        if key == ".subckt":
            inside = f[1] if len(f) > 1 else ""
        elif key == ".ends":
            inside = None
        elif not key.startswith(".") and (inside is None or inside == cell):
            cards.append(f)
    return cards


def parse_caps(text: str, cell: str | None = None) -> list:
    """Capacitors of an extracted netlist as (node, node, fF)."""
    caps = []
    for f in _top_cards(text, cell):
        if f[0][0] in "Cc":
            if len(f) < 4:
                raise ExtractError(f"capacitor card {' '.join(f)!r} has no value")
            caps.append((f[1], f[2], _femto(f[3])))
    return caps


def net_caps(caps) -> tuple:
    """(total C per net, C per net pair) in fF, split nodes folded onto their net. A net's total
    is its C to ground plus every coupling it takes part in."""
    totals, pairs = defaultdict(float), defaultdict(float)
    for a, b, c in caps:
        na, nb = fold(a), fold(b)
        totals[na] += c
        if nb != na:
            totals[nb] += c
        pairs[tuple(sorted((na, nb)))] += c
    return dict(totals), dict(pairs)


@dataclass
class CapCheck:
    """Per-net C of an R+C netlist against the C-only extraction of the same layout."""
    rows: list                                   # (net, C-only fF, RC fF, diff %)
    problems: list = field(default_factory=list)
    limit_pct: float = CAP_LIMIT_PCT

    @property
    def ok(self) -> bool:
        return not self.problems

    @property
    def worst(self) -> tuple:
        """(net, diff %) of the net furthest off."""
        if not self.rows:
            return ("", 0.0)
        net, _, _, pct = max(self.rows, key=lambda r: (abs(r[3]), r[0]))
        return net, pct


def _pct(rc: float, ref: float) -> float:
    if ref > 0:
        return 100.0 * (rc - ref) / ref
    return 0.0 if rc == 0 else math.inf


def compare_caps(rc_caps, ref_caps, limit_pct: float = CAP_LIMIT_PCT) -> CapCheck:
    """Compare two parsed netlists' capacitors (lists of (node, node, fF)).

    A net fails if its total C in ``rc_caps`` is more than ``limit_pct`` off its total in
    ``ref_caps`` (the C-only extraction). A net pair fails if the C between them moved by more
    than ``limit_pct`` of the smaller of the two nets' totals: that catches a coupling dropped
    or turned into grounded C, which keeps each net's total."""
    rc_tot, rc_pair = net_caps(rc_caps)
    ref_tot, ref_pair = net_caps(ref_caps)
    rows, problems = [], []
    for net in sorted(set(rc_tot) | set(ref_tot)):
        ref, rc = ref_tot.get(net, 0.0), rc_tot.get(net, 0.0)
        pct = _pct(rc, ref)
        rows.append((net, ref, rc, pct))
        if abs(pct) > limit_pct:
            what = "not in the C-only extraction" if ref == 0 else f"{pct:+.2f} %"
            problems.append(f"net {net}: C-only {ref:.4f} fF, RC {rc:.4f} fF ({what})")
    for pair in sorted(set(rc_pair) | set(ref_pair)):
        ref, rc = ref_pair.get(pair, 0.0), rc_pair.get(pair, 0.0)
        scale = min(ref_tot.get(n, 0.0) for n in pair)
        if scale <= 0:
            continue                              # its net is reported above
        moved = 100.0 * (rc - ref) / scale
        if abs(moved) > limit_pct:
            a, b = pair
            problems.append(f"C {a}-{b}: C-only {ref:.4f} fF, RC {rc:.4f} fF ({moved:+.2f} % "
                            f"of the smaller net's {scale:.4f} fF)")
    return CapCheck(rows, problems, limit_pct)


def write_cap_report(path, chk: CapCheck, cell: str, netlist: str, ground: str,
                     notes=()) -> Path:
    """The per-net table beside the netlist; the last line 'worst <net> <pct>' is for views."""
    path = Path(path)
    out = [f"* {cell}: per-net C of {netlist} against a C-only Magic extraction of the same GDS",
           f"* total C = C to ground ({ground}) + every coupling; limit {chk.limit_pct:g} %"]
    out += [f"* {n}" for n in notes]
    out.append(f"{'net':<16} {'C-only_fF':>10} {'RC_fF':>10} {'diff_%':>8}")
    # round, then + 0.0, so a net a rounding error under prints 0.00, not -0.00
    out += [f"{n:<16} {ref:10.4f} {rc:10.4f} {round(pct, 2) + 0.0:8.2f}"
            for n, ref, rc, pct in chk.rows]
    out += [f"* FAIL {p}" for p in chk.problems]
    net, pct = chk.worst
    out.append(f"worst {net} {round(pct, 2) + 0.0:.2f}")
    path.write_text("\n".join(out) + "\n")
    return path


def read_cap_report(path) -> tuple:
    """(net, diff %) of the worst net in a report written by ``write_cap_report``."""
    for line in reversed(Path(path).read_text().splitlines()):
        f = line.split()
        if len(f) == 3 and f[0] == "worst":
            return f[1], float(f[2])
    raise ExtractError(f"{path}: no 'worst' line")


def _card_nodes(f) -> list:
    k = f[0][0].upper()
    if k in "RCDL":
        return f[1:3]
    if k in "XM":                                 # nodes, then the model, then parameters
        return [t for t in f[1:] if "=" not in t][:-1]
    return []


def _spread(rc_cards, ground: str) -> dict:
    """Per net: [(node, share)], shares in proportion to the C extresist left on each node.

    The ground (substrate) net gets its main node only, as in Magic's own R+C netlist; a net
    whose nodes carry no C at all gets its main node (named as the net, else the node on most
    cards)."""
    nodes, weight, degree = defaultdict(set), defaultdict(float), defaultdict(int)
    for f in rc_cards:
        for n in _card_nodes(f):
            nodes[fold(n)].add(n)
            degree[n] += 1
        if f[0][0] in "Cc":
            c = _femto(f[3])
            weight[f[1]] += c
            weight[f[2]] += c
    spread = {}
    for net, ns in nodes.items():
        ns = sorted(ns)
        main = net if net in ns else max(ns, key=lambda n: (degree[n], n))
        total = sum(weight[n] for n in ns)
        if net == fold(ground) or total <= 0:
            spread[net] = [(main, 1.0)]
        else:
            spread[net] = [(n, weight[n] / total) for n in ns if weight[n] > 0]
    return spread


def _pieces(da, db, c: float) -> list:
    """Cut capacitor ``c`` between two nets into pieces so each node of ``da`` and of ``db``
    carries its share of it: both share lists laid on [0, 1], one piece per overlap."""
    def cuts(d):
        acc, out = 0.0, []
        for _, s in d:
            acc += s
            out.append(acc)
        out[-1] = 1.0
        return out
    ca, cb = cuts(da), cuts(db)
    out, i, j, lo = [], 0, 0, 0.0
    while i < len(da) and j < len(db):
        hi = min(ca[i], cb[j])
        if hi - lo > 1e-12:
            out.append((da[i][0], db[j][0], c * (hi - lo)))
        lo = hi
        if ca[i] <= hi:
            i += 1
        if cb[j] <= hi:
            j += 1
    return out


def merge_caps(rc_text: str, ref_caps, ground: str, cell: str | None = None) -> str:
    """``rc_text`` (Magic's R+C netlist) with its capacitors replaced by ``ref_caps`` (the
    C-only extraction's, as (node, node, fF)): devices and resistors kept as they are; each
    net's C spread over its split nodes by ``_spread``; couplings stay couplings between the
    two nets' nodes. Which node of one net meets which of the other is arbitrary (name order):
    the signal nets' resistors are tens of ohms on these cells, so that moves delays by far less
    than a picosecond."""
    spread = _spread(_top_cards(rc_text, cell), ground)
    new = []
    # Magic writes the C-only capacitors in a different order from run to run, and either net
    # of a coupling first: each pair in name order, then sorted, the netlist (and every figure
    # simulated on it) is the same for the same GDS (a pA leakage moved 9 % with the order)
    for a, b, c in sorted(tuple(sorted((a, b))) + (c,) for a, b, c in ref_caps):
        na, nb = fold(a), fold(b)
        for n, orig in ((na, a), (nb, b)):
            if n not in spread:
                raise ExtractError(f"net {orig} of the C-only extraction has no node in the "
                                   f"R+C netlist")
        for x, y, v in _pieces(spread[na], spread[nb], c):
            if x != y:
                new.append(f"C{len(new)} {x} {y} {v:.6g}f")
    # drop the R+C netlist's own capacitors (top cell only); the new ones go at its end
    out, inside, at = [], None, None
    for line in _lines(rc_text):
        f = line.split()
        key = f[0].lower() if f else ""
        if key == ".subckt":
            inside = f[1] if len(f) > 1 else ""
        elif key == ".ends":
            if inside == cell and cell is not None:
                at = len(out)
            inside = None
        elif key[:1] == "c" and (inside is None or inside == cell):
            continue
        if key in (".end",) and at is None:
            at = len(out)
        out.append(line)
    at = len(out) if at is None else at
    return "\n".join(out[:at] + new + out[at:]) + "\n"


def _substrate(ext: Path) -> str:
    """The substrate node Magic named in a .ext file (the C-only netlist's ground)."""
    m = re.search(r'^substrate\s+"([^"]+)"', ext.read_text() if ext.is_file() else "", re.M)
    if not m:
        raise ExtractError(f"no substrate node in {ext}")
    return m[1]


def _wrap(text: str, cell: str, ports) -> str:
    """Wrap Magic's top-level statements in ``.subckt cell ports``; keep sub-cell subckts."""
    subckts, top, inside = [], [], False
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            inside = True
        if inside:
            subckts.append(line)
            if low.startswith(".ends"):
                inside = False
            continue
        if low in (".end",) or low.startswith(".end "):
            continue
        if not low or low.startswith("*"):
            continue
        top.append(re.sub(r"\s+\*\*.*$", "", line))   # "**FLOATING" breaks ngspice
    # Magic may already have emitted the top cell as a subckt (if labels were ports).
    for i, line in enumerate(subckts):
        f = line.split()
        if f[0].lower() == ".subckt" and f[1] == cell:
            have = f[2:]
            missing = [p for p in ports if p not in have]
            if missing:
                raise ExtractError(f"extracted subckt {cell} lacks ports {missing} (has {have})")
            # re-order the header to the convention; the body refers to names, not positions
            subckts[i] = f".subckt {cell} " + " ".join(ports)
            extra = [p for p in have if p not in ports]
            if extra:
                raise ExtractError(f"extracted subckt {cell} has extra ports {extra}")
            return "\n".join(subckts) + "\n"
    nets = set()
    for line in top:
        for tok in line.split()[1:]:
            if "=" in tok:
                break
            nets.add(tok)
    missing = [p for p in ports if p not in nets]
    if missing:
        raise ExtractError(
            f"ports {missing} are not nets of the extracted {cell} (labels missing or on "
            f"an unconnected shape?)")
    body = "\n".join(top)
    return ("\n".join(subckts) + "\n" if subckts else "") + (
        f".subckt {cell} {' '.join(ports)}\n{body}\n.ends {cell}\n")


def _run_magic(script: str, work: Path, gds: Path, cell: str) -> str:
    """Run one Magic script in a fresh ``work`` folder; return the netlist text it wrote."""
    rc = magicrc()
    exe = _magic_exe()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    raw = work / f"{cell}.raw.spice"
    (work / "extract.tcl").write_text(script.format(gds=gds, cell=cell, out=raw.name))
    try:
        res = subprocess.run([exe, "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"],
                             cwd=work, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as e:
        raise ExtractError(f"could not run magic: {e}") from None
    log = res.stdout + res.stderr
    (work / "magic.log").write_text(log)
    if res.returncode != 0:
        raise ExtractError(f"magic exited {res.returncode}; see {work / 'magic.log'}:\n"
                           + "\n".join(log.splitlines()[-15:]))
    if not raw.is_file():
        raise ExtractError(f"magic wrote no netlist; see {work / 'magic.log'}:\n"
                           + "\n".join(log.splitlines()[-15:]))
    text = raw.read_text()
    if not re.search(r"^[XxMm]\S*\s.*sg13_", text, re.M):
        raise ExtractError(f"no sg13 devices extracted from cell {cell!r} of {gds} "
                           f"(cell missing from the GDS?); see {work / 'magic.log'}")
    return text


def cell_ports(gds, cell: str, cdl=None) -> tuple[str, ...]:
    """The ports of ``cell`` from its cell spec: ``cdl``, by default ``<cell>.cdl`` beside the
    GDS (build/<cell>/ holds both), in the order of its subckt header."""
    cdl = Path(cdl) if cdl else Path(gds).with_name(f"{cell}.cdl")
    if not cdl.is_file():
        raise ExtractError(f"no ports for {cell}: its CDL {cdl} is missing (give ports= or cdl=)")
    _, ports, spec = read_spec(cdl, cell)
    if spec is None:
        raise ExtractError(f"no ports for {cell}: {cdl} carries no cell spec (*.POWER, "
                           "*.GROUND, *.RELATED, *.FUNCTION, *.KIND)")
    return ports


def extract(gds, cell: str, out_dir, mode: str = "rc", ports=None, cdl=None) -> Path:
    """Extract ``cell`` from ``gds`` into ``out_dir``; return the SPICE netlist path.

    ``ports``: the subckt's ports, by default those of the cell spec (``cell_ports``).

    mode "rc": extresist R, C-only extraction's C, X sg13_* device calls (for ngspice)
    -> <cell>.pex.spice, and the per-net C check -> <cell>.cap.txt (ExtractError beyond 2 %)
    mode "lvs": ngspice(lvs) style, no parasitics -> <cell>.lvs.spice
    """
    if mode not in ("rc", "lvs"):
        raise ValueError(f"mode must be 'rc' or 'lvs', not {mode!r}")
    magicrc()
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ExtractError(f"GDS file {gds} not found")
    ports = tuple(ports) if ports else cell_ports(gds, cell, cdl)
    out_dir = Path(out_dir).resolve()
    out = out_dir / f"{cell}.{'pex' if mode == 'rc' else 'lvs'}.spice"
    report = out_dir / f"{cell}.cap.txt"
    for old in (out, report) if mode == "rc" else (out,):
        if old.exists():
            old.unlink()                          # never leave a stale netlist behind a failure
    head = f"* {cell} extracted by Magic from {gds.name} (mode {mode})\n"
    if mode == "lvs":
        text = _run_magic(_SCRIPT_LVS, out_dir / "magic_lvs", gds, cell)
        out.write_text(head + _wrap(text, cell, list(ports)))
        return out
    rc_text = _run_magic(_SCRIPT_RC, out_dir / "magic_rc", gds, cell)
    c_work = out_dir / "magic_c"
    ref_caps = parse_caps(_run_magic(_SCRIPT_C, c_work, gds, cell), cell)
    ground = _substrate(c_work / f"{cell}.ext")
    before = compare_caps(parse_caps(rc_text, cell), ref_caps)
    text = merge_caps(rc_text, ref_caps, ground, cell)
    (out_dir / "magic_rc" / f"{cell}.merged.spice").write_text(text)
    chk = compare_caps(parse_caps(text, cell), ref_caps)
    net, pct = before.worst
    note = f"Magic's extresist netlist before its C was replaced: worst {net} {pct:+.2f} %"
    write_cap_report(report, chk, cell, out.name, ground, notes=[note])
    if not chk.ok:
        raise ExtractError(f"{cell}: R+C netlist C is off the C-only extraction by more than "
                           f"{chk.limit_pct:g} % (see {report}):\n  "
                           + "\n  ".join(chk.problems))
    head += "* R from extresist, C from a C-only extraction of the same GDS (see .cap.txt)\n"
    out.write_text(head + _wrap(text, cell, list(ports)))
    return out


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="Magic extraction of a pinch-shift cell")
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("out_dir")
    ap.add_argument("--mode", choices=("rc", "lvs"), default="rc")
    ap.add_argument("--ports", help="subckt ports (default: the cell spec of <cell>.cdl beside "
                                     "the GDS, or of --cdl)")
    ap.add_argument("--cdl")
    a = ap.parse_args(argv)
    try:
        print(extract(a.gds, a.cell, a.out_dir, a.mode,
                      a.ports.split() if a.ports else None, a.cdl))
    except ExtractError as e:
        print(f"error: {e}")
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
