"""Layout extraction with Magic for pinch-shift cells.

``extract(gds, cell, out_dir)`` runs Magic with the IHP SG13G2 magicrc, extracts R and C
parasitics (extresist, ext2spice cthresh 0) and writes ``out_dir/<cell>.pex.spice`` holding one
``.subckt <cell> A X VDD VDDH VSS`` (port order of docs/CONVENTIONS.md).

``extract(..., mode="lvs")`` extracts with ``extract style ngspice(lvs)`` (M devices, no
parasitics) into ``out_dir/<cell>.lvs.spice`` for netgen.

Magic writes the top cell as flat top-level statements (no .subckt, since GDS labels are not
ports); we wrap those lines ourselves, so the port names and order are ours, and we check each
port names a net of the layout.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import PinchError

PORTS = ("A", "X", "VDD", "VDDH", "VSS")


class ExtractError(PinchError):
    """Magic failed, the kit is missing, or the result is not usable."""


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ExtractError("nokit: PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise ExtractError(f"nokit: {kit} does not exist")
    return kit


def magicrc() -> Path:
    rc = kit_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise ExtractError(f"nokit: Magic rc file {rc} missing")
    return rc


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

_SCRIPT_LVS = """\
gds read {gds}
load {cell}
select top cell
extract style ngspice(lvs)
extract all
ext2spice lvs
ext2spice -o {out}
quit -noprompt
"""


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


def extract(gds, cell: str, out_dir, mode: str = "rc", ports=PORTS) -> Path:
    """Extract ``cell`` from ``gds`` into ``out_dir``; return the SPICE netlist path.

    mode "rc": R and C parasitics, X sg13_* device calls (for ngspice) -> <cell>.pex.spice
    mode "lvs": ngspice(lvs) style, no parasitics -> <cell>.lvs.spice
    """
    rc = magicrc()
    exe = _magic_exe()
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ExtractError(f"GDS file {gds} not found")
    out_dir = Path(out_dir).resolve()
    work = out_dir / f"magic_{mode}"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    raw = work / f"{cell}.raw.spice"
    tmpl = {"rc": _SCRIPT_RC, "lvs": _SCRIPT_LVS}.get(mode)
    if tmpl is None:
        raise ValueError(f"mode must be 'rc' or 'lvs', not {mode!r}")
    (work / "extract.tcl").write_text(tmpl.format(gds=gds, cell=cell, out=raw.name))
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
    out = out_dir / f"{cell}.{'pex' if mode == 'rc' else 'lvs'}.spice"
    head = f"* {cell} extracted by Magic from {gds.name} (mode {mode})\n"
    out.write_text(head + _wrap(text, cell, list(ports)))
    return out


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="Magic extraction of a pinch-shift cell")
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("out_dir")
    ap.add_argument("--mode", choices=("rc", "lvs"), default="rc")
    ap.add_argument("--ports", default=" ".join(PORTS))
    a = ap.parse_args(argv)
    try:
        print(extract(a.gds, a.cell, a.out_dir, a.mode, a.ports.split()))
    except ExtractError as e:
        print(f"error: {e}")
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
