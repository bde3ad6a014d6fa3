"""ngspice characterisation of pinch-shift level shifters (IHP SG13G2 kit models).

Benches start from the DC operating point with no ``.nodeset`` or ``.ic``: that is power-up,
and a latch that only works from a chosen start state would pass unseen (the first half period
of the conversion bench, A low, is the power-up check).

Benches (every run: ngspice batch, one thread, kit ``.spiceinit`` beside the deck,
``PDK=ihp-sg13g2``, gear integration, reltol 1e-4, a fixed maximum time step given as a
fraction of the bench length, so a run is bounded by a step count, never by seconds).  Every
bench also records the peak terminal voltages of each MOSFET and fails on a safe-operating-area
violation (pinch_shift.soa): a cell that switches only by overstressing a device does not
convert.

* ``converts(netlist, corner, vddl, vddh)`` -> (ok, details): A is 0, VDDL, 0, VDDL, 0 for
  five half periods (default 5 us each, i.e. 100 kHz); at the end of every half period X must
  be within 10 % of the rail that the Verilog model ``assign X = A`` asks for
  (``full_swing``), and the SOA check must be clean.
* ``min_vddl(netlist, corner, vddh)``: fixed-count bisection (12 steps in 0.1..1.2 V).
* ``nldm(netlist, corner, vddl, vddh)``: cell_rise/cell_fall/rise_transition/fall_transition
  and internal energy per supply pin over index_1 (input transition, ns, 20-80 %) x index_2
  (load, pF), A pin capacitance, leakage per input state (long hold transient).
* ``resim_arc(netlist, char_json, i, j)``: re-simulate one table point and compare
  (``agrees``: 5 % or 2 ps).
* ``run_char(cell_dir, corners, vddl_list, vddh, netlist=...)``: what the CLI calls; writes
  ``<cell_dir>/char/<corner>.json`` (docs/CONVENTIONS.md schema) and ``summary.json``.

Corners are the table of pinch_shift.corners: the model section, temperature, and the supplies
the corner runs at.  VDDH follows the corner (``vddh`` is the nominal, 3.3 or 1.2 V, that picks
the supply family); the conversion VDDLs are applied as stated (sub-threshold supplies are not
kit corners); the NLDM tables are taken at the corner's VDD, the row rail A is driven from.

``netlist`` everywhere is a path to a CDL/SPICE file (kit CDL with M cards, or Magic output with
X cards), or a ``Dut`` from ``load_dut``. Ports are matched by name (A X VDD VDDH VSS).
"""
from __future__ import annotations

import json
import os
import queue
import re
import shutil
import subprocess
import threading
from bisect import bisect_left
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import PinchError, cores, soa
from .corners import Corner, corner as _corner
from .netlist import joined_lines
from .rules import pdk_root

REPO = Path(__file__).resolve().parents[1]

PORTS = ("A", "X", "VDD", "VDDH", "VSS")
BENCH_NODES = {"A": "a", "X": "x", "VDD": "vddl", "VDDH": "vddh", "VSS": "0"}

# NLDM grid for a drive-1 cell with a 3.3 V output (hv devices, L 0.45 um)
INDEX_1 = [0.02, 0.06, 0.15, 0.4, 1.0]        # input transition 20-80 %, ns
INDEX_2 = [0.001, 0.004, 0.012, 0.03, 0.08]   # load, pF

CONVERT_LOAD = 5e-15      # F, about one hv inverter input plus wire
CONVERT_HALF = 5e-6       # s, half period of the conversion bench (100 kHz)
CONVERT_STEPS = 1000      # max steps per half period (tmax = half / steps)
HOLD_TIME = 20e-6         # s, each input state in the leakage bench
TIMING_STEPS = 4000      # max steps per timing half period (tmax = half / steps); on lsup_xc_1
                         # 4000 agree with 20000 within 0.3 ps and run 5x faster
PRE = 0.2                # first (settling) segment of the timing bench, x half period
SWING = 0.10             # X must be within 10 % of its rail
TOL_REL, TOL_ABS = 0.05, 2e-3   # resim tolerance: 5 % or 2 ps (ns units)
BISECT = (0.1, 1.2, 12)  # min-VDDL search interval (V) and step count
BISECT_ROUND = 1e-6      # V: bisection midpoints are rounded to this (stable history, reports)


class CharError(PinchError):
    """Simulation set-up or run failed (message starts with 'nokit:' if the kit is missing)."""


def sig(x: float, digits: int = 6) -> float:
    """x to ``digits`` significant digits: a fW leakage or a sub-fJ energy keeps its digits
    where a fixed count of decimals would leave one or two."""
    return float(f"{x:.{digits}g}")


# --------------------------------------------------------------------------- gates (pure)

def full_swing(x: float, high: bool, rail: float, frac: float = SWING) -> bool:
    """X within ``frac`` of the rail the input asks for (of VSS when ``high`` is False)."""
    return x >= (1 - frac) * rail if high else x <= frac * rail


def agrees(table: float, sim: float, rel: float = TOL_REL, abs_: float = TOL_ABS) -> bool:
    """A table figure against a re-simulation: within ``rel`` of it or ``abs_``."""
    return abs(sim - table) <= max(rel * abs(table), abs_)


def bisect(pred, lo: float, hi: float, iterations: int):
    """Fixed-count bisection for the smallest x in [lo, hi] with pred(x) (assumed monotone).

    Returns (x or None, history [(x, ok)]): None if ``hi`` fails, ``lo`` if ``lo`` passes,
    else the lowest passing x seen, within (hi - lo) / 2**iterations of the threshold."""
    hist = [(hi, bool(pred(hi)))]
    if not hist[0][1]:
        return None, hist
    hist.append((lo, bool(pred(lo))))
    if hist[1][1]:
        return lo, hist
    a, b = lo, hi
    for _ in range(iterations):
        m = round((a + b) / 2 / BISECT_ROUND) * BISECT_ROUND
        m = round(m, 6)
        ok = bool(pred(m))
        hist.append((m, ok))
        if ok:
            b = m
        else:
            a = m
    return b, hist


def bracket_ok(hist, resolution: float) -> bool:
    """A bisection result is only as good as its bracket: the lowest pass and the highest fail
    below it must lie within ``resolution``, with nothing contradicting monotonicity."""
    passing = [v for v, ok in hist if ok]
    failing = [v for v, ok in hist if not ok]
    if not passing or not failing:
        return bool(passing)        # lo converts (no bracket needed) or nothing converts
    lo_pass, hi_fail = min(passing), max(failing)
    return hi_fail < lo_pass and lo_pass - hi_fail <= resolution + BISECT_ROUND


# --------------------------------------------------------------------------- kit / tools

def kit_dir() -> Path:
    try:
        kit = pdk_root()
    except PinchError as e:
        raise CharError(str(e)) from None
    init = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise CharError(f"nokit: {init} not found")
    return kit


def ngspice_exe() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise CharError("nokit: 'ngspice' not found on PATH")
    return exe


# --------------------------------------------------------------------------- netlists

@dataclass
class Dut:
    name: str
    ports: list          # header order, as written
    text: str            # all subckt definitions, ngspice-ready
    source: str = ""
    mosfets: list = field(default_factory=list)   # [soa.Mosfet] of the top subckt

    def instance(self) -> str:
        nodes = [BENCH_NODES[p.upper()] for p in self.ports]
        return f"XDUT {' '.join(nodes)} {self.name}"

    def probes(self) -> list:
        """Internal nets the SOA check must see (ports are the bench's own nodes)."""
        up = {p.upper() for p in self.ports}
        nets = {n for m in self.mosfets for n in (m.d, m.g, m.s, m.b)}
        return sorted(n for n in nets if n.upper() not in up)


_MOS = re.compile(r"\bsg13_(lv|hv)_[np]mos\b", re.I)


def load_dut(netlist, name: str | None = None) -> Dut:
    """Read a CDL / SPICE file (or text), pick subckt ``name`` (default: the last one) and make
    it ngspice-ready: M cards of sg13_* models become X calls (the kit models are subckts)."""
    if isinstance(netlist, Dut):
        return netlist
    p = Path(netlist) if not (isinstance(netlist, str) and "\n" in netlist) else None
    if p is not None:
        if not p.is_file():
            raise CharError(f"netlist {p} not found")
        text = p.read_text()
    else:
        text = netlist
    lines, subs, keep, inside = joined_lines(text), [], [], False
    mos: dict = {}
    cur = None
    for line in lines:
        s = line.strip()
        low = s.lower()
        if not s or s.startswith("*") or s.startswith("$"):
            continue
        if low.startswith(".subckt"):
            f = s.split()
            subs.append((f[1], [t for t in f[2:] if "=" not in t]))
            cur = f[1]
            mos[cur] = []
            inside = True
        elif low.startswith(".ends"):
            inside = False
        elif low.startswith(".end") or low.startswith(".include") or low.startswith(".lib"):
            continue
        elif not inside:
            continue
        elif low[0] in "mx" and _MOS.search(low):
            if low[0] == "m":
                s = "X" + s
            f = s.split()
            model = next(t for t in f[5:] if _MOS.fullmatch(t))
            mos[cur].append(soa.Mosfet(f[0], model.lower(), f[1], f[2], f[3], f[4]))
        keep.append(s)
    if not subs:
        raise CharError(f"no .subckt in {p or 'netlist text'}")
    if name is None:
        name, ports = subs[-1]
    else:
        hits = [sb for sb in subs if sb[0].lower() == name.lower()]
        if not hits:
            raise CharError(f"subckt {name} not in {p} (has {[s[0] for s in subs]})")
        name, ports = hits[0]
    up = [q.upper() for q in ports]
    if sorted(up) != sorted(PORTS):
        raise CharError(f"subckt {name} ports {ports}: expected {' '.join(PORTS)}")
    if not mos.get(name):
        raise CharError(f"subckt {name} holds no sg13 MOSFET")
    return Dut(name, ports, "\n".join(keep) + "\n", str(p or ""), mos[name])


# --------------------------------------------------------------------------- running

class Runner:
    """At most ``workers`` ngspice processes at a time, each in its own folder."""

    def __init__(self, workers: int | None = None, work: Path | None = None):
        self.workers = max(1, min(workers or cores(), cores()))
        base = Path(work) if work else REPO / "runs" / "char"
        self.base = base / f"pool-{os.getpid()}-{id(self) & 0xffff:04x}"
        self.free = queue.Queue()
        kit = kit_dir()
        self.exe = ngspice_exe()
        for i in range(self.workers):
            d = self.base / f"w{i}"
            d.mkdir(parents=True, exist_ok=True)
            shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", d / ".spiceinit")
            self.free.put(d)
        self.env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        self.count = 0
        self._lock = threading.Lock()

    def run(self, deck: str, columns: list) -> dict:
        d = self.free.get()
        try:
            with self._lock:
                self.count += 1
            (d / "deck.sp").write_text(deck)
            out = d / "out.txt"
            if out.exists():
                out.unlink()
            r = subprocess.run([self.exe, "-b", "deck.sp"], cwd=d, env=self.env,
                               capture_output=True, text=True, stdin=subprocess.DEVNULL)
            log = r.stdout + r.stderr
            (d / "log.txt").write_text(log)
            if r.returncode != 0 or not out.is_file():
                bad = [ln for ln in log.splitlines() if re.search(r"error|fail", ln, re.I)]
                raise CharError(f"ngspice failed in {d} (rc {r.returncode}): "
                                + "; ".join(bad[-6:] or log.splitlines()[-6:]))
            return _read_wrdata(out, columns)
        finally:
            self.free.put(d)

    def map(self, fn, items):
        with ThreadPoolExecutor(max_workers=self.workers) as ex:
            return list(ex.map(fn, items))


def _read_wrdata(path: Path, columns: list) -> dict:
    rows = path.read_text().splitlines()
    data = {c: [] for c in ["time"] + columns}
    keys = list(data)
    for ln in rows[1:]:
        f = ln.split()
        if len(f) != len(keys):
            continue
        for k, v in zip(keys, f):
            data[k].append(float(v))
    if len(data["time"]) < 3:
        raise CharError(f"ngspice wrote no data to {path}")
    return data


_RUNNER: Runner | None = None


def default_runner() -> Runner:
    """Shared runner (a worker per usable core, under runs/char/); its folders are removed at
    exit unless PINCH_KEEP_RUNS is set."""
    global _RUNNER
    if _RUNNER is None:
        _RUNNER = Runner()
        if not os.environ.get("PINCH_KEEP_RUNS"):
            import atexit
            atexit.register(shutil.rmtree, _RUNNER.base, True)
    return _RUNNER


# --------------------------------------------------------------------------- deck

def corner_from_json(c: dict) -> Corner:
    """The Corner a char JSON was simulated at (its own supplies, not the table's)."""
    return Corner(c["name"], c.get("process", c["name"].split("_")[0]), c["lib"],
                  float(c["vddl"]), float(c["vddh"]), float(c["temp"]))


COLS = ["a", "x", "il", "ih", "ia"]


def _deck(dut: Dut, corner, vddl, vddh, a_pwl, cload, tstop, tmax,
          extra="") -> tuple[str, list]:
    """Bench text and its output columns: the COLS, then every internal net of the DUT's
    MOSFETs (for the SOA check)."""
    c = _corner(corner)
    pwl = " ".join(f"{t:.6e} {v:.6g}" for t, v in a_pwl)
    probes = dut.probes()
    pv = " ".join(f"v(xdut.{n})" for n in probes)
    deck = f"""* pinch-shift bench {dut.name} {c.name}
.lib cornerMOSlv.lib {c.section}
.lib cornerMOShv.lib {c.section}
{dut.text}
{dut.instance()}
VL vddl 0 {vddl:.6g}
VH vddh 0 {vddh:.6g}
VA a 0 PWL({pwl})
CL x 0 {cload:.6e}
{extra}.options method=gear reltol=1e-4
.temp {c.temp:g}
.control
set num_threads=1
save a x vl#branch vh#branch va#branch {pv}
tran {tmax:.6e} {tstop:.6e} 0 {tmax:.6e}
set wr_singlescale
set wr_vecnames
wrdata out.txt v(a) v(x) i(vl) i(vh) i(va) {pv}
quit
.endc
.end
"""
    return deck, COLS + [f"n:{n}" for n in probes]


def _soa(dut: Dut, d: dict, vddl: float, vddh: float, settled=()) -> soa.SoaResult:
    T = d["time"]
    n = len(T)
    port = {"A": d["a"], "X": d["x"], "VDD": [vddl] * n, "VDDH": [vddh] * n, "VSS": [0.0] * n}
    waves = {}
    for m in dut.mosfets:
        for net in (m.d, m.g, m.s, m.b):
            if net not in waves:
                waves[net] = port[net.upper()] if net.upper() in port else d[f"n:{net}"]
    # the last sample at or before each settled instant
    idx = [max(0, min(n - 1, bisect_left(T, t + 1e-15) - 1)) for t in settled]
    return soa.check(dut.mosfets, waves, vddh, idx)


def _run(runner, dut, bench, vddl, vddh, settled):
    """Run one bench; returns (waveforms, SoaResult).  ``settled``: the bench's instants at
    which every node has come to rest (thick oxide is judged there, see pinch_shift.soa)."""
    deck, cols = bench
    d = runner.run(deck, cols)
    return d, _soa(dut, d, vddl, vddh, settled)


def _interp(t, v, tq):
    i = bisect_left(t, tq)
    if i <= 0:
        return v[0]
    if i >= len(t):
        return v[-1]
    t0, t1 = t[i - 1], t[i]
    return v[i - 1] + (v[i] - v[i - 1]) * (tq - t0) / (t1 - t0) if t1 > t0 else v[i]


def _cross(t, v, level, t0, t1, rising):
    """First crossing of ``level`` in direction ``rising`` within [t0, t1], or None."""
    i = max(bisect_left(t, t0), 1)
    while i < len(t) and t[i] <= t1:
        a, b = v[i - 1], v[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a)
        i += 1
    return None


def _integral(t, y, t0, t1):
    s = 0.0
    i = max(bisect_left(t, t0), 1)
    prev_t, prev_y = t0, _interp(t, y, t0)
    while i < len(t) and t[i] < t1:
        s += 0.5 * (y[i] + prev_y) * (t[i] - prev_t)
        prev_t, prev_y = t[i], y[i]
        i += 1
    s += 0.5 * (_interp(t, y, t1) + prev_y) * (t1 - prev_t)
    return s


def _supply_power(d, vddl, vddh):
    """Power drawn from VDD (VDDL) and from VDDH, W, per sample."""
    return ([-vddl * i for i in d["il"]], [-vddh * i for i in d["ih"]])


def _log(soa_log, r):
    if soa_log is not None:
        soa_log.append(r)


# --------------------------------------------------------------------------- conversion

def converts(netlist, corner="typ", vddl=1.2, vddh=3.3, half_period=CONVERT_HALF,
             cload=CONVERT_LOAD, steps=CONVERT_STEPS, runner: Runner | None = None,
             soa_log: list | None = None):
    """Does the cell convert A (0..vddl) into X (0..vddh) following A, inside its SOA?

    Returns (ok, details); details has per half period the expected and measured X, the
    delays (50 % A to 50 % X) of the rises and falls, the SOA result and the reason for a
    failure."""
    dut = load_dut(netlist)
    runner = runner or default_runner()
    H = half_period
    e = H / 1000.0
    pts, t = [(0.0, 0.0)], 0.0
    seq = [0, 1, 0, 1, 0]
    for k, s in enumerate(seq):
        if k:
            pts.append((t + e, s * vddl))
            t += e
        t += H
        pts.append((t, s * vddl))
    ends = [(k + 1) * H + k * e - e for k in range(len(seq))]      # the swing check instants
    d, sr = _run(runner, dut, _deck(dut, corner, vddl, vddh, pts, cload, t, H / steps),
                 vddl, vddh, ends)
    T, X = d["time"], d["x"]
    checks, ok, reasons = [], True, []
    delays = {"rise": [], "fall": []}
    t = 0.0
    for k, s in enumerate(seq):
        start = t
        if k:
            t += e
        t += H
        xs = _interp(T, X, t - e)
        good = full_swing(xs, bool(s), vddh)
        checks.append({"t": t, "A": s, "X": round(xs, 4), "ok": bool(good)})
        if not good:
            ok = False
            reasons.append(f"X={xs:.3f} V at t={t * 1e6:.2f} us with A={s} (want "
                           f"{'>= %.2f' % ((1 - SWING) * vddh) if s else '<= %.2f' % (SWING * vddh)})")
        if k:
            ta = start + e / 2
            tx = _cross(T, X, vddh / 2, start, t, rising=bool(s))
            delays["rise" if s else "fall"].append(None if tx is None else (tx - ta) * 1e9)
    if ok:
        # the SOA of an operating point: a run that does not switch cleanly is no operating
        # point of the cell (its "settled" instants may catch a late, contested flip)
        _log(soa_log, sr)
    if not sr.ok:
        ok = False
        reasons.append("SOA: " + "; ".join(sr.violations[:3]))
    det = {"corner": _corner(corner).name, "vddl": vddl, "vddh": vddh, "ok": ok,
           "checks": checks, "delay_ns": delays, "reason": "; ".join(reasons),
           "half_period_us": H * 1e6, "soa": sr.as_dict()}
    return ok, det


def min_vddl(netlist, corner="typ", vddh=3.3, lo=BISECT[0], hi=BISECT[1],
             iterations=BISECT[2], runner: Runner | None = None, soa_log=None, **kw):
    """Smallest VDDL in [lo, hi] that converts (``bisect``, fixed count).

    Returns (vmin or None, history); vmin is None if ``hi`` does not convert, ``lo`` if ``lo``
    already converts; otherwise the lowest converting VDDL seen (within (hi-lo)/2**iterations)."""
    dut = load_dut(netlist)
    return bisect(lambda v: converts(dut, corner, v, vddh, runner=runner, soa_log=soa_log,
                                     **kw)[0], lo, hi, iterations)


# --------------------------------------------------------------------------- NLDM

def _timing_job(dut, corner, vddl, vddh, slew_ns, load_pf, H, steps=TIMING_STEPS):
    s = slew_ns * 1e-9 / 0.6          # 0-100 % ramp for a 20-80 % transition
    p = PRE * H                       # settle after the operating point
    pts = [(0.0, 0.0), (p, 0.0), (p + s, vddl), (p + H + s, vddl), (p + H + 2 * s, 0.0),
           (p + 2 * H + 2 * s, 0.0)]
    return _deck(dut, corner, vddl, vddh, pts, load_pf * 1e-12, p + 2 * H + 2 * s,
                 H / steps), (p, H, s)


def _edge_energy(T, P, t0, t1):
    """Energy of one edge window less the static power of the state it ends in (J)."""
    tail = t1 - 0.1 * (t1 - t0)
    pst = _integral(T, P, tail, t1) / (t1 - tail)
    return _integral(T, P, t0, t1) - pst * (t1 - t0)


def _timing_measure(d, vddl, vddh, p, H, s, load_pf=0.0):
    T, X = d["time"], d["x"]
    r0, f0 = p, p + H + s                       # ramp starts
    ta_r, ta_f = r0 + s / 2, f0 + s / 2
    res = {}
    x50r = _cross(T, X, 0.5 * vddh, r0, f0, True)
    x20r = _cross(T, X, 0.2 * vddh, r0, f0, True)
    x80r = _cross(T, X, 0.8 * vddh, r0, f0, True)
    x50f = _cross(T, X, 0.5 * vddh, f0, T[-1], False)
    x80f = _cross(T, X, 0.8 * vddh, f0, T[-1], False)
    x20f = _cross(T, X, 0.2 * vddh, f0, T[-1], False)
    if None in (x50r, x20r, x80r, x50f, x80f, x20f):
        raise CharError("X did not switch in the timing bench (half period "
                        f"{H * 1e9:.1f} ns); the cell does not convert here")
    res["cell_rise"] = (x50r - ta_r) * 1e9
    res["rise_transition"] = (x80r - x20r) * 1e9
    res["cell_fall"] = (x50f - ta_f) * 1e9
    res["fall_transition"] = (x20f - x80f) * 1e9
    # input pin charge (the A source), both edges
    qr = -_integral(T, d["ia"], r0, f0)
    qf = _integral(T, d["ia"], f0, T[-1])
    res["cap_a_pf"] = 0.5 * (qr + qf) / vddl * 1e12
    # energy from each supply per edge; X rising also charges the load from VDDH, which the
    # tools add themselves (C V^2 per rise and fall pair), so it is taken out of the rise
    pl, ph = _supply_power(d, vddl, vddh)
    for tag, t0, t1 in (("rise", r0, f0), ("fall", f0, T[-1])):
        res[f"e_vdd_{tag}_pj"] = _edge_energy(T, pl, t0, t1) * 1e12
        res[f"e_vddh_{tag}_pj"] = _edge_energy(T, ph, t0, t1) * 1e12
    res["int_vdd_rise_pj"] = res["e_vdd_rise_pj"]
    res["int_vdd_fall_pj"] = res["e_vdd_fall_pj"]
    res["int_vddh_rise_pj"] = res["e_vddh_rise_pj"] - load_pf * vddh ** 2
    res["int_vddh_fall_pj"] = res["e_vddh_fall_pj"]
    res["energy_rise_pj"] = res["e_vdd_rise_pj"] + res["e_vddh_rise_pj"]
    res["energy_fall_pj"] = res["e_vdd_fall_pj"] + res["e_vddh_fall_pj"]
    return res


def _bench_half(delay_ns: float, slew_ns: float) -> float:
    """Half period of the timing bench from a rough delay (count-based accuracy)."""
    return max(10e-9, 10 * delay_ns * 1e-9 + 3 * slew_ns * 1e-9 / 0.6 + 2e-9)


def _probe_half(dut, corner, vddl, vddh, slew_ns, runner, soa_log=None) -> float:
    ok, det = converts(dut, corner, vddl, vddh, runner=runner, soa_log=soa_log)
    if not ok:
        raise CharError(f"{dut.name} does not convert at {_corner(corner).name} "
                        f"VDDL={vddl}: " + det["reason"])
    return _bench_half(max(det["delay_ns"]["rise"] + det["delay_ns"]["fall"]), slew_ns)


def timing_point(netlist, corner, vddl, vddh, slew_ns, load_pf, half=None,
                 runner: Runner | None = None, soa_log: list | None = None) -> dict:
    """One NLDM point: cell_rise, cell_fall, rise/fall_transition (ns), A cap (pF), energy per
    supply and edge (pJ), internal energy per supply (load's C V^2 out of the VDDH rise)."""
    dut = load_dut(netlist)
    runner = runner or default_runner()
    if half is None:
        half = _probe_half(dut, corner, vddl, vddh, slew_ns, runner, soa_log)
    bench, (p, H, s) = _timing_job(dut, corner, vddl, vddh, slew_ns, load_pf, half)
    d, sr = _run(runner, dut, bench, vddl, vddh, (p, p + H + s, p + 2 * H + 2 * s))
    _log(soa_log, sr)
    if not sr.ok:
        raise CharError(f"{dut.name} at {_corner(corner).name}, slew {slew_ns} ns, load "
                        f"{load_pf} pF: SOA violated: " + "; ".join(sr.violations[:3]))
    res = _timing_measure(d, vddl, vddh, p, H, s, load_pf=load_pf)
    res["soa"] = sr.as_dict()
    return res


def leakage(netlist, corner, vddl, vddh, hold=HOLD_TIME, steps=2000,
            runner: Runner | None = None, soa_log: list | None = None) -> dict:
    """Static power per input state from a long hold transient: A=0 then A=1, each ``hold``
    long, the last quarter of each averaged; split into what VDD and VDDH supply (nW)."""
    dut = load_dut(netlist)
    runner = runner or default_runner()
    e = 1e-9
    pts = [(0.0, 0.0), (hold, 0.0), (hold + e, vddl), (2 * hold + e, vddl)]
    d, sr = _run(runner, dut, _deck(dut, corner, vddl, vddh, pts, 0.0, 2 * hold + e,
                                    hold / steps),
                 vddl, vddh, (hold, 2 * hold + e))
    _log(soa_log, sr)
    if not sr.ok:
        raise CharError(f"{dut.name} leakage bench at {_corner(corner).name}: SOA violated: "
                        + "; ".join(sr.violations[:3]))
    T = d["time"]
    pl, ph = _supply_power(d, vddl, vddh)
    states = []
    for a, (t0, t1) in ((0, (0.75 * hold, hold)), (1, (1.75 * hold + e, 2 * hold + e))):
        x = _interp(T, d["x"], t1)
        if not full_swing(x, bool(a), vddh):
            raise CharError(f"{dut.name} leakage bench at {_corner(corner).name}: X={x:.3f} V "
                            f"with A={a}: not the state whose leakage is asked for")
        vdd = _integral(T, pl, t0, t1) / (t1 - t0) * 1e9
        vh = _integral(T, ph, t0, t1) / (t1 - t0) * 1e9
        states.append({"when": "A" if a else "!A", "value": vdd + vh, "VDD": vdd,
                       "VDDH": vh, "x": x})
    return {"states": states, "a0_nw": states[0]["value"], "a1_nw": states[1]["value"],
            "mean_nw": 0.5 * (states[0]["value"] + states[1]["value"]), "soa": sr.as_dict()}


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def nldm(netlist, corner="typ", vddl=1.2, vddh=3.3, index_1=INDEX_1, index_2=INDEX_2,
         runner: Runner | None = None, netlist_kind="schematic", progress=None,
         soa_log: list | None = None) -> dict:
    """Full table set for one corner, as the char JSON dict of docs/CONVENTIONS.md."""
    dut = load_dut(netlist)
    runner = runner or default_runner()
    c = _corner(corner)
    log = [] if soa_log is None else soa_log
    ok, det = converts(dut, c, vddl, vddh, runner=runner, soa_log=log)
    if not ok:
        raise CharError(f"{dut.name} does not convert at {c.name} VDDL={vddl}: {det['reason']}")
    dmax = max(det["delay_ns"]["rise"] + det["delay_ns"]["fall"])
    # half period per slew; same for all loads (covers the largest load with margin)
    halves = {sl: _bench_half(dmax, sl) for sl in index_1}
    jobs = [(i, j) for i in range(len(index_1)) for j in range(len(index_2))]

    def one(ij):
        i, j = ij
        return timing_point(dut, c, vddl, vddh, index_1[i], index_2[j],
                            half=halves[index_1[i]], runner=runner, soa_log=log)

    def leak(_):
        return leakage(dut, c, vddl, vddh, runner=runner, soa_log=log)

    def energy(_):
        mid = index_1[len(index_1) // 2]
        return timing_point(dut, c, vddl, vddh, mid, 0.0, half=halves[mid], runner=runner,
                            soa_log=log)

    with ThreadPoolExecutor(max_workers=runner.workers) as ex:
        fl = ex.submit(leak, None)
        fe = ex.submit(energy, None)
        pts = list(ex.map(one, jobs))
        lk, en = fl.result(), fe.result()

    def grid(key):
        g = [[None] * len(index_2) for _ in index_1]
        for (i, j), r in zip(jobs, pts):
            g[i][j] = sig(r[key])
        return g

    tab = {k: grid(k) for k in TABLES}
    power = [{"related_pin": "A", "pin": "X", "related_pg_pin": pg,
              "rise_power": grid(f"int_{pg.lower()}_rise_pj"),
              "fall_power": grid(f"int_{pg.lower()}_fall_pj")} for pg in ("VDD", "VDDH")]
    cap = pts[jobs.index((len(index_1) // 2, 0))]["cap_a_pf"]
    worst = soa.worst(log)
    if progress:
        progress(f"  {c.name}: nldm {len(jobs)} points, cell_rise "
                 f"{tab['cell_rise'][0][0]:.4f}..{tab['cell_rise'][-1][-1]:.4f} ns")
    return {
        "cell": dut.name,
        "corner": {"name": c.name, "process": c.process, "lib": c.section, "temp": c.temp,
                   "vddl": vddl, "vddh": vddh},
        "index_1": list(index_1), "index_2": list(index_2),
        "pins": {"A": {"capacitance": sig(cap)}},
        "arcs": [{"related_pin": "A", "pin": "X", "timing_sense": "positive_unate", **tab}],
        "internal_power": power,
        "leakage": [{"when": s["when"], "value": sig(s["value"]),
                     "VDD": sig(s["VDD"]), "VDDH": sig(s["VDDH"])}
                    for s in lk["states"]],
        "leakage_power": sig(lk["mean_nw"]),
        "energy_per_transition": sig(0.5 * (en["energy_rise_pj"] + en["energy_fall_pj"])),
        "soa": worst.as_dict() if worst else None,
        "netlist": netlist_kind,
    }


def resim_arc(netlist, char, i: int, j: int, runner: Runner | None = None,
              rel=TOL_REL, abs_ns=TOL_ABS) -> dict:
    """Re-simulate table point (index_1[i], index_2[j]) of a char JSON (path or dict) and
    compare the four tables (``agrees``: 5 % or 2 ps). Returns {"ok", "points": {name:
    (table, sim, ok)}}."""
    if not isinstance(char, dict):
        char = json.loads(Path(char).read_text())
    c = corner_from_json(char["corner"])
    arc = char["arcs"][0]
    sl, ld = char["index_1"][i], char["index_2"][j]
    dut = load_dut(netlist)
    runner = runner or default_runner()
    ok, det = converts(dut, c, c.vdd, c.vddh, runner=runner)
    if not ok:
        return {"ok": False, "points": {}, "reason": det["reason"]}
    dmax = max(det["delay_ns"]["rise"] + det["delay_ns"]["fall"])
    r = timing_point(dut, c, c.vdd, c.vddh, sl, ld, half=_bench_half(dmax, sl), runner=runner)
    pts, all_ok = {}, True
    for k in TABLES:
        tv, sv = arc[k][i][j], r[k]
        good = agrees(tv, sv, rel, abs_ns)
        all_ok &= good
        pts[k] = (tv, sv, good)
    return {"ok": all_ok, "points": pts, "slew_ns": sl, "load_pf": ld}


# --------------------------------------------------------------------------- entry point

def run_char(cell_dir, corners=("typ", "slow_125", "slow_m40", "fast_m40"),
             vddl_list=(1.2, 0.4, 0.3), vddh=3.3, netlist="extracted", progress=print,
             char_vddl=1.2, workers: int | None = None, work=None, nldm_tables=True) -> dict:
    """Characterise build/<cell>/ (cell_dir): conversion at each VDDL and min VDDL per corner,
    NLDM tables at the corner's value of ``char_vddl`` into char/<corner>.json, the worst SOA
    margin per corner, and char/summary.json.

    ``vddh`` and ``char_vddl`` are nominal supplies (3.3 / 1.2 V): each corner runs at its
    own value of them (pinch_shift.corners); a ``char_vddl`` that is no kit supply (a
    sub-threshold VDDL) is applied as stated."""
    import time
    t_start = time.monotonic()
    cell_dir = Path(cell_dir)
    cell = cell_dir.name
    cs = [_corner(c) for c in corners]
    for c in cs:
        c.supply(vddh)             # an unknown nominal fails here, before any run
    if netlist == "schematic":
        src = cell_dir / f"{cell}.cdl"
    elif netlist == "extracted":
        from .extract import extract
        gds = cell_dir / f"{cell}.gds"
        progress(f"{cell}: extracting {gds}")
        src = extract(gds, cell, cell_dir / "extract")
    else:
        src = Path(netlist)
        netlist = "schematic" if src.suffix.lower() == ".cdl" else "extracted"
    dut = load_dut(src, None)
    cap_worst = None
    if netlist == "extracted":
        from .extract import read_cap_report
        rep = Path(src).with_name(f"{cell}.cap.txt")
        if rep.is_file():
            cap_worst = read_cap_report(rep)
            progress(f"{cell}: per-net C against the C-only extraction: worst {cap_worst[0]} "
                     f"{cap_worst[1]:+.2f} %")
    runner = Runner(workers, work) if (workers or work) else default_runner()
    progress(f"{cell}: {netlist} netlist {src}, {runner.workers} ngspice workers, corners "
             + ", ".join(f"{c.name} ({c.section}, {c.temp:g} C)" for c in cs))
    out = cell_dir / "char"
    out.mkdir(parents=True, exist_ok=True)

    def per_corner(c: Corner):
        vh = c.supply(vddh)
        try:
            vl_char = c.supply(char_vddl)
        except PinchError:
            vl_char = char_vddl
        log: list = []
        res = {"vddh": vh, "char_vddl": vl_char, "converts": {}, "delay_ns": {}}
        for v in vddl_list:
            ok, det = converts(dut, c, v, vh, runner=runner, soa_log=log)
            res["converts"][f"{v:g}"] = ok
            res["delay_ns"][f"{v:g}"] = det["delay_ns"] if ok else None
            progress(f"  {c.name}: VDDL {v:g} V -> VDDH {vh:g} V "
                     + (f"converts (rise {max(det['delay_ns']['rise']):.3f} ns, fall "
                        f"{max(det['delay_ns']['fall']):.3f} ns)" if ok else
                        f"FAILS ({det['reason'].split('; ')[0]})"))
        vmin, hist = min_vddl(dut, c, vh, runner=runner, soa_log=log)
        res["min_vddl"] = vmin
        res["min_vddl_resolution"] = (BISECT[1] - BISECT[0]) / 2 ** BISECT[2]
        res["min_vddl_bracket_ok"] = bracket_ok(hist, res["min_vddl_resolution"])
        progress(f"  {c.name}: min VDDL {vmin if vmin is None else f'{vmin:.4f}'} V "
                 f"({len(hist)} runs)")
        if nldm_tables:
            try:
                js = nldm(dut, c, vl_char, vh, runner=runner, netlist_kind=netlist,
                          progress=progress, soa_log=log)
            except CharError as e:
                res["nldm_error"] = str(e)
                progress(f"  {c.name}: no tables: {e}")
            else:
                js["cell"] = cell
                p = out / f"{c.name}.json"
                p.write_text(json.dumps(js, indent=1) + "\n")
                res.update(char_json=str(p), leakage_nw=js["leakage_power"],
                           leakage_states_nw={s["when"]: s["value"] for s in js["leakage"]},
                           energy_pj=js["energy_per_transition"],
                           cap_a_pf=js["pins"]["A"]["capacitance"],
                           cell_rise_ns=js["arcs"][0]["cell_rise"][2][2],
                           cell_fall_ns=js["arcs"][0]["cell_fall"][2][2])
                progress(f"  {c.name}: wrote {p}")
        w = soa.worst(log)
        res["soa"] = w.as_dict() if w else None
        if w:
            progress(f"  {c.name}: SOA worst {w.device} ({w.model}) |{w.quantity}| "
                     f"{w.peak:.3f} V of {w.limit:.3f} V, margin {round(w.margin, 3) + 0.0:+.3f} V"
                     + (f"; thin oxide {w.thin['device']} margin {w.thin['margin']:+.3f} V"
                        if w.thin else ""))
        return c.name, res

    with ThreadPoolExecutor(max_workers=len(cs) or 1) as ex:
        results = dict(ex.map(per_corner, cs))
    summary = {"cell": cell, "netlist": netlist, "source": str(src), "vddh_nominal": vddh,
               "char_vddl_nominal": char_vddl, "vddl_list": list(vddl_list),
               "cap_check_worst": list(cap_worst) if cap_worst else None,
               "corners": results, "runs": runner.count,
               "seconds": round(time.monotonic() - t_start, 1)}
    (out / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    progress(f"{cell}: done, {runner.count} ngspice runs, {summary['seconds']} s")
    return summary
