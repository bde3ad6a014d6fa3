"""Pin access: can a block's router reach every signal pin of the cell?

OpenROAD's pin access analysis (FlexPA, the first step of its detailed router), set up as
OpenROAD-flow-scripts sets it up for ihp-sg13g2: the platform's technology and cell LEF, its
track plan (``make_tracks.tcl``) and its signal routing layers (``MIN_ROUTING_LAYER`` ..
``MAX_ROUTING_LAYER`` of its ``config.mk``).  The cell is placed, apart from the others, at every
x-phase of the Metal2 track grid against the site (pitch 0.42 um against the 0.48 um site: 7
phases) in each of R0, MX, MY and R180, each orientation in a row of its own (R0 and MY where
the rows start with VSS at the bottom, MX and R180 where they are flipped; a double-height cell
on the even rows of its own height).

FlexPA analyses only pins that carry a net, and at an instance it cannot reach it names only the
first pin that failed (DRT-0073) and stops.  So each signal pin gets runs of its own, with only
that pin connected: a run that names failing placements is run again without them, until a
run ends clean (at most one run more than there are placements); the clean run reports every
remaining placement's preferred access points.  A placement with none, one that no run
accounts for, a line of ours that does not parse, any other OpenROAD error, a crash or a
missing tool fails the step.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ._kit import NoKitError, SignoffError

ORIENTS = ("R0", "MX", "MY", "R180")
FLOW_HOME = "/opt/orfs/flow"           # where OpenROAD-flow-scripts is installed here
PLATFORM = "ihp-sg13g2"
TAG = "PINCH-PA"                       # our lines in the OpenROAD log
_NO_AP = re.compile(r"\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)")


@dataclass(frozen=True)
class Platform:
    """What ORFS's ihp-sg13g2 platform gives a router (lengths in nm)."""
    tech_lef: Path
    cell_lef: Path             # the kit cells (and the CoreSite) as the platform has them
    tracks: Path
    layers: tuple              # (lowest, highest) signal routing layer
    m2_pitch: int              # Metal2 track pitch along x
    m2_offset: int


def platform(flow_home: str | None = None) -> Platform:
    """The platform's files and values, read from its config.mk and make_tracks.tcl."""
    root = Path(flow_home or os.environ.get("FLOW_HOME") or FLOW_HOME) / "platforms" / PLATFORM
    files = {"tech": root / "lef" / "sg13g2_tech.lef", "cells": root / "lef" / "sg13g2_stdcell.lef",
             "tracks": root / "make_tracks.tcl", "config": root / "config.mk"}
    for what, p in files.items():
        if not p.is_file():
            raise NoKitError(f"OpenROAD-flow-scripts {PLATFORM} platform: {p} not found")
    cfg = files["config"].read_text()
    layers = []
    for key in ("MIN_ROUTING_LAYER", "MAX_ROUTING_LAYER"):
        m = re.search(rf"^export\s+{key}\s*\??=\s*(\S+)", cfg, re.M)
        if not m:
            raise SignoffError(f"{files['config']}: no {key}")
        layers.append(m.group(1))
    m = re.search(r"^make_tracks\s+Metal2\s+.*-x_offset\s+([\d.]+)\s+-x_pitch\s+([\d.]+)",
                  files["tracks"].read_text(), re.M)
    if not m:
        raise SignoffError(f"{files['tracks']}: no Metal2 x offset and pitch")
    return Platform(files["tech"], files["cells"], files["tracks"], tuple(layers),
                    m2_pitch=round(float(m.group(2)) * 1000),
                    m2_offset=round(float(m.group(1)) * 1000))


def openroad_exe() -> str:
    exe = shutil.which("openroad")
    if not exe:
        raise NoKitError("openroad not found on PATH (pin access runs OpenROAD's FlexPA)")
    return exe


# ------------------------------------------------------------------------------ the placements

def phase_count(site: int, pitch: int) -> int:
    """How many x-phases of a track grid a cell meets on sites: pitch / gcd(site, pitch)."""
    return pitch // math.gcd(site, pitch)


@dataclass(frozen=True)
class Spot:
    """One placement of the cell: orientation, phase index k (x = k sites past a point on the
    track grid) and its lower-left corner in nm."""
    orient: str
    k: int
    x: int
    y: int

    @property
    def name(self) -> str:
        return f"u_{self.orient}_{self.k}"


def spots(width: int, height: int, site: int, pitch: int, offset: int = 0) -> list[Spot]:
    """Every phase in every orientation: orientation i in row band i (R0 and MY on rows that
    start with VSS, MX and R180 on flipped rows when the cell is one kit row high), phase k at
    k sites past a multiple of the grid period, the cells a period and more apart."""
    n = phase_count(site, pitch)
    period = site * n                              # the lcm: the phase repeats
    slot = period * (-(-(width + 2 * period) // period))
    out = []
    for i, orient in enumerate(ORIENTS):
        for k in range(n):
            out.append(Spot(orient, k, offset + period + k * (slot + site), i * height))
    return out


# ------------------------------------------------------------------------------ one run

def deck(cell: str, pin: str, todo: list, lefs: list, pf: Platform,
         die: tuple) -> tuple[str, str]:
    """(Verilog, Tcl) of one run: every placement in ``todo`` with only ``pin`` connected."""
    lines = ["module pa_top ();"]
    for s in todo:
        lines.append(f"  wire n_{s.name};")
        lines.append(f"  {cell} {s.name} (.{pin}(n_{s.name}));")
    lines.append("endmodule")
    verilog = "\n".join(lines) + "\n"
    W, H = (v / 1000 for v in die)
    place = "\n".join(f"  {s.name} {s.x} {s.y} {s.orient}" for s in todo)
    tcl = f"""# pin access of {cell}/{pin} (pinch_shift.signoff.access; generated)
read_lef {{{pf.tech_lef}}}
{chr(10).join(f'read_lef {{{p}}}' for p in lefs)}
read_verilog pa.v
link_design pa_top
initialize_floorplan -site CoreSite -die_area {{0 0 {W} {H}}} -core_area {{0 0 {W} {H}}}
source {{{pf.tracks}}}
set_routing_layers -signal {pf.layers[0]}-{pf.layers[1]}
set block [ord::get_db_block]
foreach {{name x y orient}} {{
{place}
}} {{
  set inst [$block findInst $name]
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  set bb [$inst getBBox]
  puts "{TAG} placed $name [$bb xMin] [$bb yMin] [$inst getOrient]"
}}
if {{[catch {{pin_access}} err]}} {{
  puts "{TAG} stopped $err"
  exit 0
}}
foreach inst [$block getInsts] {{
  set it [$inst findITerm {pin}]
  puts "{TAG} reached [$inst getName] {pin} [llength [$it getPrefAccessPoints]]"
}}
puts "{TAG} end"
exit 0
"""
    return verilog, tcl


@dataclass
class RunLog:
    """What one OpenROAD run said: placements it named as unreachable (DRT-0073), access point
    counts of a clean run, where each instance went, and what stopped it."""
    failed: set = field(default_factory=set)
    reached: dict = field(default_factory=dict)
    placed: dict = field(default_factory=dict)
    stopped: str | None = None
    end: bool = False
    errors: list = field(default_factory=list)     # other OpenROAD errors
    bad: list = field(default_factory=list)        # lines of ours that do not parse


def parse_log(text: str, pin: str) -> RunLog:
    out = RunLog()
    for line in text.splitlines():
        m = _NO_AP.search(line)
        if m:
            if m.group(2) != pin:
                out.bad.append(line)
            out.failed.add(m.group(1))
            continue
        if "[ERROR" in line:
            out.errors.append(line.strip())
            continue
        if not line.startswith(TAG):
            continue
        w = line.split()
        if len(w) == 6 and w[1] == "placed" and all(re.fullmatch(r"-?\d+", v) for v in w[3:5]):
            out.placed[w[2]] = (int(w[3]), int(w[4]), w[5])
        elif len(w) == 5 and w[1] == "reached" and w[3] == pin and w[4].isdigit():
            out.reached[w[2]] = int(w[4])
        elif len(w) >= 2 and w[1] == "stopped":
            out.stopped = " ".join(w[2:]) or "(no message)"
        elif w == [TAG, "end"]:
            out.end = True
        else:
            out.bad.append(line)
    return out


def _run(run_dir: Path, verilog: str, tcl: str) -> tuple[int, str]:
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "pa.v").write_text(verilog)
    (run_dir / "pa.tcl").write_text(tcl)
    proc = subprocess.run([openroad_exe(), "-no_init", "-no_splash", "-exit", "pa.tcl"],
                          cwd=run_dir, capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    (run_dir / "openroad.log").write_text(text)
    return proc.returncode, text


# ------------------------------------------------------------------------------ verdict

@dataclass
class AccessResult:
    cell: str
    pins: list
    phases: int
    results: dict                    # (pin, orient, k) -> access points (0: none)
    problems: list                   # why the step could not decide (each one fails it)
    runs: int = 0
    run_dir: Path | None = None

    @property
    def missing(self) -> list:
        return sorted(k for k, n in self.results.items() if n == 0)

    @property
    def total(self) -> int:
        return len(self.pins) * self.phases * len(ORIENTS)

    @property
    def ok(self) -> bool:
        return (not self.problems and not self.missing and bool(self.pins)
                and len(self.results) == self.total)

    def summary(self) -> str:
        reached = sum(1 for n in self.results.values() if n > 0)
        head = (f"pin access: {reached}/{self.total} reached ({len(self.pins)} pins x "
                f"{self.phases} phases x {len(ORIENTS)} orientations, {self.runs} OpenROAD runs)")
        if self.ok:
            return head
        parts = []
        by_pin: dict = {}
        for pin, orient, k in self.missing:
            by_pin.setdefault(pin, []).append(f"{orient}/{k}")
        for pin, where in sorted(by_pin.items()):
            parts.append(f"{pin} unreached at {len(where)} ({' '.join(where)})")
        if not self.pins:
            parts.append("no signal pin to reach")
        parts += self.problems
        return f"{head}; FAIL: " + "; ".join(parts)


def verdict(cell: str, pins: list, n_phase: int, logs: dict) -> AccessResult:
    """Every (pin, orientation, phase) from the runs of each pin: ``logs`` {pin: [(returncode,
    RunLog, [Spot...]), ...]} in run order; the last run of a pin must have ended clean."""
    results, problems = {}, []
    for pin in pins:
        runs = logs.get(pin, [])
        if not runs:
            problems.append(f"{pin}: never run")
            continue
        for rc, log, todo in runs:
            names = {s.name for s in todo}
            for s in todo:
                if s.name in log.failed:
                    results[(pin, s.orient, s.k)] = 0
            if rc != 0:
                problems.append(f"{pin}: OpenROAD exited {rc}")
            if log.bad:
                problems.append(f"{pin}: unparsed line {log.bad[0]!r}")
            if log.errors:
                problems.append(f"{pin}: {log.errors[0]}")
            if log.failed - names:
                problems.append(f"{pin}: DRT-0073 names {sorted(log.failed - names)[0]}, "
                                f"not placed in that run")
            for s in todo:
                got = log.placed.get(s.name)
                if got is not None and got[:2] != (s.x, s.y):
                    problems.append(f"{pin}: {s.name} landed at {got[:2]}, not {(s.x, s.y)}")
        rc, log, todo = runs[-1]
        if log.stopped is not None and todo and {s.name for s in todo} <= log.failed:
            continue                    # every placement left was named: all decided, failed
        if log.stopped is not None or not log.end:
            problems.append(f"{pin}: the last run did not end clean "
                            f"({log.stopped or 'no end line: a crash?'})")
            continue
        for s in todo:
            if s.name not in log.reached:
                problems.append(f"{pin}: {s.name} not reported")
                continue
            results[(pin, s.orient, s.k)] = log.reached[s.name]
    return AccessResult(cell, list(pins), n_phase, results, problems)


# ------------------------------------------------------------------------------ the step

def signal_pins(lef: Path, cell: str) -> tuple[list, tuple]:
    """(signal pins, (width, height) in nm) of ``cell`` in a LEF."""
    from ..views.lef import parse_lef  # noqa: PLC0415

    macros = parse_lef(lef)
    if cell not in macros:
        raise SignoffError(f"{lef}: no MACRO {cell}")
    m = macros[cell]
    if m.size is None:
        raise SignoffError(f"{lef}: {cell} has no SIZE")
    pins = sorted(p for p, d in m.pins.items() if (d["use"] or "SIGNAL") == "SIGNAL")
    return pins, (round(m.size[0] * 1000), round(m.size[1] * 1000))


def check_access(cell: str, lefs: list, run_dir, site: int = 480,
                 flow_home: str | None = None, progress=None) -> AccessResult:
    """Pin access of ``cell`` (a MACRO in the last of ``lefs``, read after the platform's
    technology and cell LEF)."""
    pf = platform(flow_home)
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    pins, (W, H) = signal_pins(lefs[-1], cell)
    places = spots(W, H, site, pf.m2_pitch, pf.m2_offset)
    die = (max(s.x for s in places) + W + 2 * site * phase_count(site, pf.m2_pitch),
           len(ORIENTS) * H + H)
    lef_list = [pf.cell_lef] + [Path(p).resolve() for p in lefs if Path(p) != pf.cell_lef]
    logs: dict = {}
    runs = 0
    for pin in pins:
        todo = list(places)
        logs[pin] = []
        for attempt in range(len(places) + 1):          # each repeat drops one at least
            v, t = deck(cell, pin, todo, lef_list, pf, die)
            rc, text = _run(run_dir / f"{pin}_{attempt}", v, t)
            runs += 1
            log = parse_log(text, pin)
            logs[pin].append((rc, log, list(todo)))
            named = {s.name for s in todo} & log.failed
            # rerun only a clean stop that named some, not all, of the placements left
            if (rc != 0 or log.bad or log.errors or log.stopped is None or not named
                    or len(named) == len(todo)):
                break
            todo = [s for s in todo if s.name not in named]
        if progress:
            progress(f"  access {cell}/{pin}: {len(logs[pin])} run(s)")
    res = verdict(cell, pins, phase_count(site, pf.m2_pitch), logs)
    res.runs, res.run_dir = runs, run_dir
    return res


def run_access(gds, top: str, run_dir, progress=None) -> AccessResult:
    """Pin access of a built cell: its LEF written afresh from the GDS being signed off (so a
    change to the layout is what is checked) beside the pinchSite2H site."""
    from ..views.lef import write_lef, write_site_lef  # noqa: PLC0415

    run_dir = Path(run_dir)
    lefs = run_dir / "lef"
    site = write_site_lef(lefs / "pinch_shift_sites.lef")
    cell = write_lef(gds, top, lefs / f"{top}.lef")
    return check_access(top, [site, cell], run_dir / "runs", progress=progress)
