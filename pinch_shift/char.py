"""ngspice characterisation of pinch-shift level shifters (IHP SG13G2 kit models).

Benches (every run: ngspice batch, one thread, kit ``.spiceinit`` beside the deck,
``PDK=ihp-sg13g2``, gear integration, reltol 1e-4, a fixed maximum time step given as a
fraction of the bench length, so a run is bounded by a step count, never by seconds):

* ``converts(netlist, corner, vddl, vddh)`` -> (ok, details): A is 0, VDDL, 0, VDDL, 0 for
  five half periods (default 5 us each, i.e. 100 kHz); at the end of every half period X must
  be within 10 % of the rail that the Verilog model ``assign X = A`` asks for.
* ``min_vddl(netlist, corner, vddh)``: fixed-count bisection (12 steps in 0.1..1.2 V).
* ``nldm(netlist, corner, vddl, vddh)``: cell_rise/cell_fall/rise_transition/fall_transition
  over index_1 (input transition, ns, 20-80 %) x index_2 (load, pF), A pin capacitance,
  leakage (long hold transient, both input states averaged), energy per transition.
* ``resim_arc(netlist, char_json, i, j)``: re-simulate one table point and compare
  (5 % or 2 ps).
* ``run_char(cell_dir, corners, vddl_list, vddh, netlist=...)``: what the CLI calls; writes
  ``<cell_dir>/char/<corner>.json`` (docs/CONVENTIONS.md schema) and ``summary.json``.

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

from . import PinchError

REPO = Path(__file__).resolve().parents[1]

CORNERS = {
    "typ": ("mos_tt", 27.0),
    "slow_m40": ("mos_ss", -40.0),
    "slow_125": ("mos_ss", 125.0),
}
PORTS = ("A", "X", "VDD", "VDDH", "VSS")
BENCH_NODES = {"A": "a", "X": "x", "VDD": "vddl", "VDDH": "vddh", "VSS": "0"}

# NLDM grid for a drive-1 cell with a 3.3 V output (hv devices, L 0.45 um)
INDEX_1 = [0.02, 0.06, 0.15, 0.4, 1.0]        # input transition 20-80 %, ns
INDEX_2 = [0.001, 0.004, 0.012, 0.03, 0.08]   # load, pF

CONVERT_LOAD = 5e-15      # F, about one hv inverter input plus wire
CONVERT_HALF = 5e-6       # s, half period of the conversion bench (100 kHz)
CONVERT_STEPS = 1000      # max steps per half period (tmax = half / steps)
HOLD_TIME = 20e-6         # s, each input state in the leakage bench
TIMING_STEPS = 20000     # max steps per timing half period (tmax = half / steps)
PRE = 0.2                # first (settling) segment of the timing bench, x half period
TOL_REL, TOL_ABS = 0.05, 2e-3   # resim tolerance: 5 % or 2 ps (ns units)


class CharError(PinchError):
    """Simulation set-up or run failed (message starts with 'nokit:' if the kit is missing)."""


# --------------------------------------------------------------------------- kit / tools

def kit_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("nokit: PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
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

    def instance(self) -> str:
        nodes = [BENCH_NODES[p.upper()] for p in self.ports]
        return f"XDUT {' '.join(nodes)} {self.name}"


def _join_continuations(text: str) -> list:
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip())
    return out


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
    lines, subs, keep, inside = _join_continuations(text), [], [], False
    for line in lines:
        s = line.strip()
        low = s.lower()
        if not s or s.startswith("*") or s.startswith("$"):
            continue
        if low.startswith(".subckt"):
            f = s.split()
            subs.append((f[1], [t for t in f[2:] if "=" not in t]))
            inside = True
        elif low.startswith(".ends"):
            inside = False
        elif low.startswith(".end") or low.startswith(".include") or low.startswith(".lib"):
            continue
        elif inside and low[0] == "m" and re.search(r"\bsg13_(lv|hv)_[np]mos\b", low):
            s = "X" + s
        elif not inside:
            continue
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
    return Dut(name, ports, "\n".join(keep) + "\n", str(p or ""))


# --------------------------------------------------------------------------- running

class Runner:
    """At most ``workers`` ngspice processes at a time, each in its own folder."""

    def __init__(self, workers: int | None = None, work: Path | None = None):
        self.workers = max(1, min(workers or os.cpu_count() or 1, os.cpu_count() or 1))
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
    """Shared runner (os.cpu_count() workers under runs/char/); its folders are removed at
    exit unless PINCH_KEEP_RUNS is set."""
    global _RUNNER
    if _RUNNER is None:
        _RUNNER = Runner()
        if not os.environ.get("PINCH_KEEP_RUNS"):
            import atexit
            atexit.register(shutil.rmtree, _RUNNER.base, True)
    return _RUNNER


# --------------------------------------------------------------------------- deck

def _corner(corner):
    if isinstance(corner, str):
        if corner not in CORNERS:
            raise CharError(f"unknown corner {corner!r} (have {list(CORNERS)})")
        return (corner,) + CORNERS[corner]
    return tuple(corner)  # (name, lib, temp)


def _deck(dut: Dut, corner, vddl, vddh, a_pwl, cload, tstop, tmax, nodeset=None,
          extra="") -> str:
    name, lib, temp = _corner(corner)
    pwl = " ".join(f"{t:.6e} {v:.6g}" for t, v in a_pwl)
    ns = dict(nodeset or {})
    ns_lines = "".join(f".nodeset v({k})={v:.6g}\n" for k, v in ns.items())
    return f"""* pinch-shift bench {dut.name} {name}
.lib cornerMOSlv.lib {lib}
.lib cornerMOShv.lib {lib}
{dut.text}
{dut.instance()}
VL vddl 0 {vddl:.6g}
VH vddh 0 {vddh:.6g}
VA a 0 PWL({pwl})
CL x 0 {cload:.6e}
{extra}{ns_lines}.options method=gear reltol=1e-4
.temp {temp:g}
.control
set num_threads=1
save a x vl#branch vh#branch va#branch
tran {tmax:.6e} {tstop:.6e} 0 {tmax:.6e}
set wr_singlescale
set wr_vecnames
wrdata out.txt v(a) v(x) i(vl) i(vh) i(va)
quit
.endc
.end
"""


COLS = ["a", "x", "il", "ih", "ia"]


# --------------------------------------------------------------------------- waveforms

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


def _power(d, vddl, vddh):
    return [-(vddl * il + vddh * ih) for il, ih in zip(d["il"], d["ih"])]


def default_nodeset(dut: Dut, vddh: float) -> dict:
    """Start state for A = 0 (X low); latch nodes Q/QB of the schematic if present."""
    ns = {"x": 0.0}
    nets = set(re.findall(r"\S+", dut.text))
    if "QB" in nets and "Q" in nets:
        ns["xdut.qb"] = vddh
        ns["xdut.q"] = 0.0
    return ns


# --------------------------------------------------------------------------- conversion

def converts(netlist, corner="typ", vddl=1.2, vddh=3.3, half_period=CONVERT_HALF,
             cload=CONVERT_LOAD, steps=CONVERT_STEPS, runner: Runner | None = None):
    """Does the cell convert A (0..vddl) into X (0..vddh) following A?

    Returns (ok, details); details has per half period the expected and measured X, the
    delays (50 % A to 50 % X) of the rises and falls, and the reason for a failure."""
    dut = load_dut(netlist)
    runner = runner or default_runner()
    H = half_period
    e = H / 1000.0
    pts, level, t = [(0.0, 0.0)], 0.0, 0.0
    seq = [0, 1, 0, 1, 0]
    for k, s in enumerate(seq):
        if k:
            pts.append((t + e, s * vddl))
            t += e
        t += H
        pts.append((t, s * vddl))
    tstop = t
    d = runner.run(_deck(dut, corner, vddl, vddh, pts, cload, tstop, H / steps,
                         default_nodeset(dut, vddh)), COLS)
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
        good = xs >= 0.9 * vddh if s else xs <= 0.1 * vddh
        checks.append({"t": t, "A": s, "X": round(xs, 4), "ok": bool(good)})
        if not good:
            ok = False
            reasons.append(f"X={xs:.3f} V at t={t * 1e6:.2f} us with A={s} (want "
                           f"{'>= %.2f' % (0.9 * vddh) if s else '<= %.2f' % (0.1 * vddh)})")
        if k:
            ta = start + e / 2
            tx = _cross(T, X, vddh / 2, start, t, rising=bool(s))
            delays["rise" if s else "fall"].append(None if tx is None else (tx - ta) * 1e9)
    det = {"corner": _corner(corner)[0], "vddl": vddl, "vddh": vddh, "ok": ok,
           "checks": checks, "delay_ns": delays, "reason": "; ".join(reasons),
           "half_period_us": H * 1e6}
    return ok, det


def min_vddl(netlist, corner="typ", vddh=3.3, lo=0.1, hi=1.2, iterations=12,
             runner: Runner | None = None, **kw):
    """Smallest VDDL in [lo, hi] that converts (fixed-count bisection, assumes monotone).

    Returns (vmin or None, history); vmin is None if ``hi`` does not convert, ``lo`` if ``lo``
    already converts; otherwise the lowest converting VDDL seen (within (hi-lo)/2**iterations)."""
    dut = load_dut(netlist)
    hist = []
    ok_hi, _ = converts(dut, corner, hi, vddh, runner=runner, **kw)
    hist.append((hi, ok_hi))
    if not ok_hi:
        return None, hist
    ok_lo, _ = converts(dut, corner, lo, vddh, runner=runner, **kw)
    hist.append((lo, ok_lo))
    if ok_lo:
        return lo, hist
    a, b = lo, hi        # a fails, b converts
    for _ in range(iterations):
        m = round((a + b) / 2, 6)
        ok, _ = converts(dut, corner, m, vddh, runner=runner, **kw)
        hist.append((m, ok))
        if ok:
            b = m
        else:
            a = m
    return b, hist


# --------------------------------------------------------------------------- NLDM

def _timing_job(dut, corner, vddl, vddh, slew_ns, load_pf, H, steps=TIMING_STEPS):
    s = slew_ns * 1e-9 / 0.6          # 0-100 % ramp for a 20-80 % transition
    p = PRE * H                       # settle after the operating point (latch nodeset)
    pts = [(0.0, 0.0), (p, 0.0), (p + s, vddl), (p + H + s, vddl), (p + H + 2 * s, 0.0),
           (p + 2 * H + 2 * s, 0.0)]
    return _deck(dut, corner, vddl, vddh, pts, load_pf * 1e-12, p + 2 * H + 2 * s,
                 H / steps, default_nodeset(dut, vddh)), (p, H, s)


def _timing_measure(d, vddl, vddh, p, H, s):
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
    # energy drawn from VDDL + VDDH per edge, less the static power of the state reached
    P = _power(d, vddl, vddh)
    e = []
    for t0, t1 in ((r0, f0), (f0, T[-1])):
        tail = t1 - 0.1 * (t1 - t0)
        pst = _integral(T, P, tail, t1) / (t1 - tail)
        e.append(_integral(T, P, t0, t1) - pst * (t1 - t0))
    res["energy_rise_pj"], res["energy_fall_pj"] = e[0] * 1e12, e[1] * 1e12
    return res


def _bench_half(delay_ns: float, slew_ns: float) -> float:
    """Half period of the timing bench from a rough delay (count-based accuracy)."""
    return max(10e-9, 10 * delay_ns * 1e-9 + 3 * slew_ns * 1e-9 / 0.6 + 2e-9)


def timing_point(netlist, corner, vddl, vddh, slew_ns, load_pf, half=None,
                 runner: Runner | None = None) -> dict:
    """One NLDM point: cell_rise, cell_fall, rise/fall_transition (ns), A cap (pF), energies."""
    dut = load_dut(netlist)
    runner = runner or default_runner()
    if half is None:
        ok, det = converts(dut, corner, vddl, vddh, runner=runner)
        if not ok:
            raise CharError(f"{dut.name} does not convert at {corner} VDDL={vddl}: "
                            + det["reason"])
        half = _bench_half(max(det["delay_ns"]["rise"] + det["delay_ns"]["fall"]), slew_ns)
    deck, geo = _timing_job(dut, corner, vddl, vddh, slew_ns, load_pf, half)
    return _timing_measure(runner.run(deck, COLS), vddl, vddh, *geo)


def leakage(netlist, corner, vddl, vddh, hold=HOLD_TIME, steps=2000,
            runner: Runner | None = None) -> dict:
    """Static power (nW) from a long hold transient: A=0 then A=1, each ``hold`` long."""
    dut = load_dut(netlist)
    runner = runner or default_runner()
    e = 1e-9
    pts = [(0.0, 0.0), (hold, 0.0), (hold + e, vddl), (2 * hold + e, vddl)]
    d = runner.run(_deck(dut, corner, vddl, vddh, pts, 0.0, 2 * hold + e, hold / steps,
                         default_nodeset(dut, vddh)), COLS)
    T, P = d["time"], _power(d, vddl, vddh)
    p0 = _integral(T, P, 0.75 * hold, hold) / (0.25 * hold)
    p1 = _integral(T, P, 1.75 * hold + e, 2 * hold + e) / (0.25 * hold)
    x0 = _interp(T, d["x"], hold)
    x1 = _interp(T, d["x"], 2 * hold + e)
    return {"a0_nw": p0 * 1e9, "a1_nw": p1 * 1e9, "mean_nw": 0.5 * (p0 + p1) * 1e9,
            "x_at_a0": x0, "x_at_a1": x1}


def nldm(netlist, corner="typ", vddl=1.2, vddh=3.3, index_1=INDEX_1, index_2=INDEX_2,
         runner: Runner | None = None, netlist_kind="schematic", progress=None) -> dict:
    """Full table set for one corner, as the char JSON dict of docs/CONVENTIONS.md."""
    dut = load_dut(netlist)
    runner = runner or default_runner()
    cname, lib, temp = _corner(corner)
    ok, det = converts(dut, corner, vddl, vddh, runner=runner)
    if not ok:
        raise CharError(f"{dut.name} does not convert at {cname} VDDL={vddl}: {det['reason']}")
    dmax = max(det["delay_ns"]["rise"] + det["delay_ns"]["fall"])
    # half period per slew; same for all loads (covers the largest load with margin)
    halves = {sl: _bench_half(dmax, sl) for sl in index_1}
    jobs = [(i, j) for i in range(len(index_1)) for j in range(len(index_2))]

    def one(ij):
        i, j = ij
        return timing_point(dut, corner, vddl, vddh, index_1[i], index_2[j],
                            half=halves[index_1[i]], runner=runner)

    def leak(_):
        return leakage(dut, corner, vddl, vddh, runner=runner)

    def energy(_):
        mid = index_1[len(index_1) // 2]
        return timing_point(dut, corner, vddl, vddh, mid, 0.0, half=halves[mid],
                            runner=runner)

    with ThreadPoolExecutor(max_workers=runner.workers) as ex:
        fl = ex.submit(leak, None)
        fe = ex.submit(energy, None)
        pts = list(ex.map(one, jobs))
        lk, en = fl.result(), fe.result()
    tab = {k: [[None] * len(index_2) for _ in index_1]
           for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    for (i, j), r in zip(jobs, pts):
        for k in tab:
            tab[k][i][j] = round(r[k], 6)
    cap = pts[jobs.index((len(index_1) // 2, 0))]["cap_a_pf"]
    if progress:
        progress(f"  {cname}: nldm {len(jobs)} points, cell_rise "
                 f"{tab['cell_rise'][0][0]:.4f}..{tab['cell_rise'][-1][-1]:.4f} ns")
    return {
        "cell": dut.name,
        "corner": {"name": cname, "lib": lib, "temp": temp, "vddl": vddl, "vddh": vddh},
        "index_1": list(index_1), "index_2": list(index_2),
        "pins": {"A": {"capacitance": round(cap, 6)}},
        "arcs": [{"related_pin": "A", "pin": "X", "timing_sense": "positive_unate", **tab}],
        "leakage_power": round(lk["mean_nw"], 6),
        "energy_per_transition": round(0.5 * (en["energy_rise_pj"] + en["energy_fall_pj"]), 8),
        "netlist": netlist_kind,
    }


def resim_arc(netlist, char, i: int, j: int, runner: Runner | None = None,
              rel=TOL_REL, abs_ns=TOL_ABS) -> dict:
    """Re-simulate table point (index_1[i], index_2[j]) of a char JSON (path or dict) and
    compare the four tables: within 5 % or 2 ps. Returns {"ok", "points": {name: (table, sim,
    ok)}}."""
    if not isinstance(char, dict):
        char = json.loads(Path(char).read_text())
    c = char["corner"]
    corner = (c["name"], c["lib"], c["temp"])
    arc = char["arcs"][0]
    sl, ld = char["index_1"][i], char["index_2"][j]
    dut = load_dut(netlist)
    runner = runner or default_runner()
    ok, det = converts(dut, corner, c["vddl"], c["vddh"], runner=runner)
    if not ok:
        return {"ok": False, "points": {}, "reason": det["reason"]}
    dmax = max(det["delay_ns"]["rise"] + det["delay_ns"]["fall"])
    r = timing_point(dut, corner, c["vddl"], c["vddh"], sl, ld, half=_bench_half(dmax, sl),
                     runner=runner)
    pts, all_ok = {}, True
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        tv, sv = arc[k][i][j], r[k]
        good = abs(sv - tv) <= max(rel * abs(tv), abs_ns)
        all_ok &= good
        pts[k] = (tv, sv, good)
    return {"ok": all_ok, "points": pts, "slew_ns": sl, "load_pf": ld}


# --------------------------------------------------------------------------- entry point

def run_char(cell_dir, corners=("typ", "slow_m40", "slow_125"), vddl_list=(1.2, 0.4, 0.3),
             vddh=3.3, netlist="extracted", progress=print, char_vddl=1.2,
             workers: int | None = None, work=None, nldm_tables=True) -> dict:
    """Characterise build/<cell>/ (cell_dir): min VDDL and conversion at each VDDL per corner,
    NLDM tables at ``char_vddl`` into char/<corner>.json, and char/summary.json."""
    import time
    t_start = time.monotonic()
    cell_dir = Path(cell_dir)
    cell = cell_dir.name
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
    runner = Runner(workers, work) if (workers or work) else default_runner()
    progress(f"{cell}: {netlist} netlist {src}, {runner.workers} ngspice workers")
    out = cell_dir / "char"
    out.mkdir(parents=True, exist_ok=True)

    def per_corner(cn):
        res = {"converts": {}, "delay_ns": {}}
        for v in vddl_list:
            ok, det = converts(dut, cn, v, vddh, runner=runner)
            res["converts"][f"{v:g}"] = ok
            res["delay_ns"][f"{v:g}"] = det["delay_ns"] if ok else None
            progress(f"  {cn}: VDDL {v:g} V -> {'converts' if ok else 'FAILS'}"
                     + (f" (rise {max(det['delay_ns']['rise']):.3f} ns, fall "
                        f"{max(det['delay_ns']['fall']):.3f} ns)" if ok else ""))
        vmin, hist = min_vddl(dut, cn, vddh, runner=runner)
        res["min_vddl"] = vmin
        progress(f"  {cn}: min VDDL {vmin if vmin is None else f'{vmin:.4f}'} V "
                 f"({len(hist)} runs)")
        if nldm_tables:
            try:
                js = nldm(dut, cn, char_vddl, vddh, runner=runner, netlist_kind=netlist,
                          progress=progress)
            except CharError as e:
                res["nldm_error"] = str(e)
                progress(f"  {cn}: no tables: {e}")
            else:
                js["cell"] = cell
                p = out / f"{cn}.json"
                p.write_text(json.dumps(js, indent=1) + "\n")
                res.update(char_json=str(p), leakage_nw=js["leakage_power"],
                           energy_pj=js["energy_per_transition"],
                           cap_a_pf=js["pins"]["A"]["capacitance"],
                           cell_rise_ns=js["arcs"][0]["cell_rise"][2][2],
                           cell_fall_ns=js["arcs"][0]["cell_fall"][2][2])
                progress(f"  {cn}: wrote {p}")
        return cn, res

    with ThreadPoolExecutor(max_workers=len(corners) or 1) as ex:
        results = dict(ex.map(per_corner, corners))
    summary = {"cell": cell, "netlist": netlist, "source": str(src), "vddh": vddh,
               "char_vddl": char_vddl, "vddl_list": list(vddl_list),
               "corners": results, "runs": runner.count,
               "seconds": round(time.monotonic() - t_start, 1)}
    (out / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    progress(f"{cell}: done, {runner.count} ngspice runs, {summary['seconds']} s")
    return summary
