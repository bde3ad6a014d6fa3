"""ngspice characterisation of pinch-shift level shifters (IHP SG13G2 kit models).

Benches start from the DC operating point with no ``.nodeset`` or ``.ic``: that is power-up,
and a latch that only works from a chosen start state would pass unseen (the first half period
of the conversion bench, A low, is the power-up check).

Benches (every run: ngspice batch, one thread, kit ``.spiceinit`` beside the deck,
``PDK=ihp-sg13g2``, gear integration, reltol 1e-4, chgtol 1e-16 C and gmin 1e-15 S (the
default 1e-14 C is more than a sub-fF node holds at 0.3 V, so the step control ignored the
small nodes until ngspice gave up on them; a 1e-12 S gmin is itself a pA leak on nodes that
carry fA and put lsup_lecc's DC start in a half-switched state at ss -40 C), a fixed maximum time step given as a
fraction of the bench length, so a run is bounded by a step count, never by seconds).  Every
bench also records the peak terminal voltages of each MOSFET and fails on a safe-operating-area
violation (pinch_shift.soa): a cell that switches only by overstressing a device does not
convert.

The bench is built from the cell spec (the CDL's header pragmas, pinch_shift.netlist): one
voltage source per power pin, ground is node 0, one PWL source per input (swinging to its own
power pin's supply), a load on each output.  ``vddl`` is the supply of the inputs' power pin
and ``vddh`` that of the outputs' (for lsup_xc: VDD and VDDH); other power pins run at the
corner's value of their nominal, or as ``supplies={pin: V}`` says.  A one-supply cell (inputs
and outputs on one power pin) takes vddl == vddh.

* ``converts(netlist, corner, vddl, vddh)`` -> (ok, details): the function check.  The inputs
  step through one vector per half period (default 5 us each, i.e. 100 kHz): for one input 0,
  1, 0, 1, 0; for more a Gray-code walk over every state and back; or ``vectors=``.  At the
  end of every half period each output must be within 10 % of the rail its *.FUNCTION asks
  for, on its own supply (``full_swing``), and the SOA check must be clean.  Delays are
  measured per input edge and output edge.  ``load="inverter"`` loads each output with a
  minimum inverter on the output's supply instead of the 5 fF capacitor.
* ``min_vddl(netlist, corner, vddh)``: fixed-count bisection (12 steps in 0.1..1.2 V).
* ``nldm(netlist, corner, vddl, vddh)``: per arc (each input an output depends on, the other
  inputs at sensitizing values, timing_sense from the function's unateness)
  cell_rise/cell_fall/rise_transition/fall_transition and internal energy per power pin
  over index_1 (input transition, ns, 20-80 %) x index_2 (load, pF); each input's
  capacitance; leakage per input state (long hold transient).
* ``resim_arc(netlist, char_json, i, j)``: re-simulate one table point and compare
  (``agrees``: 5 % or 2 ps).
* ``run_char(cell_dir, corners, vddl_list, vddh, netlist=...)``: what the CLI calls; writes
  ``<cell_dir>/char/<corner>.json`` (docs/CONVENTIONS.md schema) and ``summary.json``.

Corners are the table of pinch_shift.corners: the model section, temperature, and the supplies
the corner runs at.  VDDH follows the corner (``vddh`` is the nominal, 3.3 or 1.2 V, that picks
the supply family); the conversion VDDLs are applied as stated (sub-threshold supplies are not
kit corners); the NLDM tables are taken at the corner's VDD, the row rail A is driven from.

``netlist`` everywhere is a path to a CDL/SPICE file (kit CDL with M cards, or Magic output with
X cards), or a ``Dut`` from ``load_dut``.  Ports are matched by name against the spec's, which
comes from the file's own pragmas or, for an extracted netlist, from the cell's source CDL.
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
from . import logic
from .netlist import CellSpec, Netlist, joined_lines, read_spec
from .kit import spiceinit
from .rules import pdk_root

REPO = Path(__file__).resolve().parents[1]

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
BISECT_ROUND = 1e-6
OPTIONS = ".options method=gear reltol=1e-4 chgtol=1e-16 gmin=1e-15"   # why: module doc
RETRIES = 3              # re-runs of a transient ngspice aborted, each with steps x RETRY_SCALE
RETRY_SCALE = 0.7      # V: bisection midpoints are rounded to this (stable history, reports)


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
    """The kit root, once the ngspice set-up every bench copies (.spiceinit) is known to be there."""
    try:
        spiceinit()
        return pdk_root()
    except PinchError as e:
        raise CharError(str(e)) from None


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
    spec: CellSpec | None = None                  # what the pins are (pinch_shift.netlist)

    def pin(self, port: str) -> str:
        """The spec's name of a header port (an extractor may change the case)."""
        return {p.upper(): p for p in self.spec.ports}[port.upper()]

    def instance(self) -> str:
        nodes = [node(self.spec, self.pin(p)) for p in self.ports]
        return f"XDUT {' '.join(nodes)} {self.name}"

    def probes(self) -> list:
        """Internal nets the SOA check must see (ports are the bench's own nodes)."""
        up = {p.upper() for p in self.ports}
        nets = {n for m in self.mosfets for n in (m.d, m.g, m.s, m.b)}
        return sorted(n for n in nets if n.upper() not in up)


def node(spec: CellSpec, pin: str) -> str:
    """Bench node of a port: ground is node 0, every other port the node of its own name."""
    return "0" if pin in spec.ground else pin.lower()


_MOS = re.compile(r"\bsg13_(lv|hv)_[np]mos\b", re.I)


def _source_spec(path: Path | None, name: str) -> CellSpec | None:
    """The spec of an extracted netlist's cell: its source CDL, build/<cell>/<cell>.cdl, beside
    the netlist or one folder up (extract/ sits in the cell's build folder)."""
    if path is None:
        return None
    for cdl in (path.parent / f"{name}.cdl", path.parent.parent / f"{name}.cdl"):
        if cdl.is_file() and cdl.resolve() != path.resolve():
            return read_spec(cdl, name)[2]
    return None


def spice_text(nl: Netlist) -> str:
    """ngspice subckt text of a parsed CDL (the kit models are subcircuits: X cards).
    Not netlist.write_cdl: near the limits ngspice's outcome follows the deck's very text
    (another parameter order or number format is another step sequence; the MP1 = 0.15 um
    sweep row's delays moved 25-36 % and Eq. 7 points 1-2 % when this text changed), and the
    committed reports were simulated from this one."""
    lines = [f".subckt {nl.name} {' '.join(nl.ports)}"]
    for d in nl.devices:
        lines.append(f"X{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} w={d.w:.4f}u l={d.l:.4f}u "
                     f"ng={d.ng} m={d.m}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def load_dut(netlist, name: str | None = None, spec: CellSpec | None = None) -> Dut:
    """Read a CDL / SPICE file (or text), pick subckt ``name`` (default: the last one) and make
    it ngspice-ready: M cards of sg13_* models become X calls (the kit models are subckts).

    The cell spec is ``spec``, else the pragmas of the file itself, else (an extracted
    netlist carries none) those of the cell's source CDL beside it or one folder up; the
    subckt's ports must be the spec's ports, in any order."""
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
    if spec is None:
        spec = read_spec(text if p is None else p, name)[2] or _source_spec(p, name)
    if spec is None:
        raise CharError(f"{p or 'netlist text'}: subckt {name} has no cell spec: its file carries "
                        "no *.POWER/*.GROUND/*.RELATED/*.FUNCTION/*.KIND pragmas, no spec was "
                        f"given and no source CDL {name}.cdl lies beside it or one folder up")
    if sorted(q.upper() for q in ports) != sorted(q.upper() for q in spec.ports):
        raise CharError(f"subckt {name} ports {ports}: the cell spec has {' '.join(spec.ports)}")
    if not mos.get(name):
        raise CharError(f"subckt {name} holds no sg13 MOSFET")
    return Dut(name, ports, "\n".join(keep) + "\n", str(p or ""), mos[name], spec)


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
        self.retries = 0
        self._lock = threading.Lock()

    def run(self, deck: str, columns: list) -> dict:
        """Run a bench; a transient that ngspice aborts ("Timestep too small") is run again
        with its steps scaled by RETRY_SCALE, at most RETRIES times, and never read short."""
        d = self.free.get()
        try:
            for attempt in range(RETRIES + 1):
                with self._lock:
                    self.count += 1
                    self.retries += bool(attempt)
                text = deck if not attempt else _scaled_steps(deck, RETRY_SCALE ** attempt)
                data, why = self._once(d, text, columns)
                if data is not None:
                    return data
            raise CharError(f"ngspice aborted the transient in {d} {RETRIES + 1} times "
                            f"(steps scaled down to x{RETRY_SCALE ** RETRIES:.2f}): {why}")
        finally:
            self.free.put(d)

    def _once(self, d: Path, deck: str, columns: list):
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
        # ngspice exits 0 and keeps the rows up to the abort: the run is incomplete
        why = _aborted(log)
        if why:
            return None, why
        data = _read_wrdata(out, columns)
        tstop = _tstop(deck)
        if tstop is not None and data["time"][-1] < tstop * (1 - 1e-9):
            return None, f"data end at {data['time'][-1]:.4e} s of {tstop:.4e} s"
        return data, ""

    def map(self, fn, items):
        with ThreadPoolExecutor(max_workers=self.workers) as ex:
            return list(ex.map(fn, items))


_TRAN = re.compile(r"^tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def _aborted(log: str) -> str:
    """The reason ngspice gave for stopping a transient early, or ''."""
    m = re.search(r"(Timestep too small[^\n]*)", log)
    if m or "simulation(s) aborted" in log:
        return m.group(1).strip() if m else "transient aborted"
    return ""


def _tstop(deck: str):
    m = _TRAN.search(deck)
    return float(m.group(2)) if m else None


def _scaled_steps(deck: str, k: float) -> str:
    """The deck with its transient step and maximum step scaled by ``k``: another step
    sequence through the same circuit (the abort is numerical, a point the step control
    could not pass, not a property of the cell)."""
    def sub(m):
        return f"tran {float(m.group(1)) * k:.6e} {m.group(2)} {m.group(3)} {float(m.group(4)) * k:.6e}"
    return _TRAN.sub(sub, deck, count=1)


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


def bench_supplies(spec: CellSpec, corner, vddl=None, vddh=None, supplies=None) -> dict:
    """{power pin: V} a bench applies: ``vddl`` on the power pin of the inputs, ``vddh`` on that
    of the outputs, ``supplies`` on the pins it names (it wins), every other power pin at the
    corner's value of its nominal.  A one-supply cell (inputs and outputs on one power pin)
    takes vddl == vddh, or its value from ``supplies``."""
    given = dict(supplies or {})
    for pin in given:
        if pin not in spec.power:
            raise CharError(f"supplies names {pin}, not a power pin ({' '.join(spec.power)})")
    out: dict = {}
    ins = {spec.related[q] for q in spec.inputs}
    outs = {spec.related[q] for q in spec.outputs}
    if len(ins) == 1 and vddl is not None:
        out[ins.pop()] = float(vddl)
    if len(outs) == 1 and vddh is not None:
        pin = outs.pop()
        if pin in out and out[pin] != float(vddh) and pin not in given:
            raise CharError(f"the inputs and outputs share the power pin {pin}: VDDL {vddl:g} V "
                            f"and VDDH {vddh:g} V cannot both be applied (give the same value, "
                            "or supplies={pin: V})")
        out[pin] = float(vddh)
    out.update({k: float(v) for k, v in given.items()})
    c = _corner(corner)
    for pin, nominal in spec.power.items():
        if pin not in out:
            try:
                out[pin] = c.supply(nominal)
            except PinchError as e:
                raise CharError(f"power pin {pin}: {e}") from None
    return {pin: out[pin] for pin in spec.power}


def rail_of(spec: CellSpec, sup: dict, pin: str) -> float:
    """The supply voltage a signal pin swings to."""
    return sup[spec.related[pin]]


def _columns(spec: CellSpec) -> list:
    """Bench vectors (ngspice names) and our column keys: every signal pin's voltage, the
    current of each power pin's source and each input's source."""
    sig_pins = [q for q in spec.ports if q in spec.related]
    cols = [(f"v({node(spec, q)})", f"v:{q}") for q in sig_pins]
    cols += [(f"i(vp_{q.lower()})", f"i:{q}") for q in spec.power]
    cols += [(f"i(vi_{q.lower()})", f"i:{q}") for q in spec.inputs]
    return cols


def _load_lines(spec: CellSpec, loads: dict, load: str, sup: dict | None = None) -> list:
    """Each output's load: a capacitor (``load`` "cap"), or a minimum inverter on the output's
    supply (``load`` "inverter"), thick oxide when that supply passes the thin-oxide limit.
    The inverter has a source of its own at that voltage, so the cell's supply currents hold
    what the cell spends (the load's gate charge included), not the load's own crowbar."""
    if load not in ("cap", "inverter"):
        raise CharError(f"load must be 'cap' or 'inverter', not {load!r}")
    L = []
    for out in spec.outputs:
        n = node(spec, out)
        if load == "cap":
            L.append(f"CL_{out.lower()} {n} 0 {loads.get(out, 0.0):.6e}")
            continue
        pwr = spec.related[out]
        kind, w, l = _min_inverter(spec.power[pwr])
        o, v = f"xl_{out.lower()}", f"vld_{out.lower()}"
        volts = (sup or {}).get(pwr)
        if volts is None:
            raise CharError(f"inverter load on {out}: no supply given for {pwr}")
        L.append(f"VLD_{out.lower()} {v} 0 {volts:.6g}")
        L.append(f"XLN_{out.lower()} {o} {n} 0 0 sg13_{kind}_nmos w={w:.3f}u l={l:.3f}u ng=1 m=1")
        L.append(f"XLP_{out.lower()} {o} {n} {v} {v} sg13_{kind}_pmos w={w:.3f}u l={l:.3f}u "
                 "ng=1 m=1")
    return L


def _min_inverter(nominal: float) -> tuple[str, float, float]:
    """(oxide, W um, L um) of the smallest inverter the kit allows on a supply of ``nominal``
    V: thin oxide up to its model cards' limit, thick oxide above it."""
    from .rules import load_rules
    r = load_rules()
    if nominal <= min(soa.model_limits("sg13_lv_nmos").values()):
        return "lv", r.act_w, r.lv_l
    return "hv", r.hv_w, r.hv_l


def _pwl(pts) -> str:
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in pts)


def _deck(dut: Dut, corner, sup: dict, pwl: dict, loads: dict, tstop, tmax,
          extra="", load="cap") -> tuple[str, list]:
    """Bench text and its output columns: the signal pins' voltages, the sources' currents,
    then every internal net of the DUT's MOSFETs (for the SOA check).  ``pwl``: {input:
    [(t, V)]}; ``loads``: {output: F}."""
    c = _corner(corner)
    spec = dut.spec
    probes = dut.probes()
    pv = " ".join(f"v(xdut.{n})" for n in probes)
    cols = _columns(spec)
    src = [f"VP_{q.lower()} {node(spec, q)} 0 {sup[q]:.6g}" for q in spec.power]
    src += [f"VI_{q.lower()} {node(spec, q)} 0 PWL({_pwl(pwl[q])})" for q in spec.inputs]
    src += _load_lines(spec, loads, load, sup)
    save = " ".join(v[2:-1] + ("#branch" if v.startswith("i(") else "") for v, _ in cols)
    deck = f"""* pinch-shift bench {dut.name} {c.name}
.lib cornerMOSlv.lib {c.section}
.lib cornerMOShv.lib {c.section}
{dut.text}
{dut.instance()}
{chr(10).join(src)}
{extra}{OPTIONS}
.temp {c.temp:g}
.control
set num_threads=1
save {save} {pv}
tran {tmax:.6e} {tstop:.6e} 0 {tmax:.6e}
set wr_singlescale
set wr_vecnames
wrdata out.txt {' '.join(v for v, _ in cols)} {pv}
quit
.endc
.end
"""
    return deck, [k for _, k in cols] + [f"n:{n}" for n in probes]


def _soa(dut: Dut, d: dict, sup: dict, settled=()) -> soa.SoaResult:
    """The SOA of one run; thick oxide is held to the highest supply applied (VDDH)."""
    T = d["time"]
    n = len(T)
    spec = dut.spec
    port = {q: [sup[q]] * n for q in spec.power}
    port.update({q: [0.0] * n for q in spec.ground})
    port.update({q: d[f"v:{q}"] for q in spec.related})
    port = {q.upper(): w for q, w in port.items()}
    waves = {}
    for m in dut.mosfets:
        for net in (m.d, m.g, m.s, m.b):
            if net not in waves:
                waves[net] = port[net.upper()] if net.upper() in port else d[f"n:{net}"]
    # the last sample at or before each settled instant
    idx = [max(0, min(n - 1, bisect_left(T, t + 1e-15) - 1)) for t in settled]
    return soa.check(dut.mosfets, waves, max(sup.values()), idx, T)


def _run(runner, dut, bench, sup, settled):
    """Run one bench; returns (waveforms, SoaResult).  ``settled``: the bench's instants at
    which every node has come to rest (thick oxide is judged there, see pinch_shift.soa)."""
    deck, cols = bench
    d = runner.run(deck, cols)
    return d, _soa(dut, d, sup, settled)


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


def _supply_power(d, sup: dict) -> dict:
    """{power pin: power it delivers, W, per sample}."""
    return {q: [-v * i for i in d[f"i:{q}"]] for q, v in sup.items()}


def _log(soa_log, r):
    if soa_log is not None:
        soa_log.append(r)


# --------------------------------------------------------------------------- function check

def input_vectors(spec: CellSpec, vectors=None) -> list[dict]:
    """Input states of the function-check bench, one per half period: ``vectors`` as given
    (each a {input: 0/1} of every input), else 0, 1, 0, 1, 0 for a one-input cell and for more
    inputs a Gray-code walk over every state and back to the first (each step flips one input,
    so every flip is seen in both directions and every delay has one cause)."""
    if vectors is None:
        if len(spec.inputs) == 1:
            return [{spec.inputs[0]: v} for v in (0, 1, 0, 1, 0)]
        walk = logic.gray(spec.inputs)
        return walk + walk[-2::-1]
    out = []
    for k, v in enumerate(vectors):
        if set(v) != set(spec.inputs) or any(x not in (0, 1, True, False) for x in v.values()):
            raise CharError(f"vector {k} {v}: give 0/1 for exactly the inputs "
                            f"{' '.join(spec.inputs)}")
        out.append({q: int(v[q]) for q in spec.inputs})
    if not out:
        raise CharError("no input vector")
    return out


def _vector_pwl(spec, sup, vecs, H, e) -> tuple[dict, list]:
    """PWL points per input for ``vecs`` (a step of ``e`` between half periods of ``H``), and
    the end time of each half period."""
    pts = {q: [(0.0, vecs[0][q] * rail_of(spec, sup, q))] for q in spec.inputs}
    t, ends = 0.0, []
    for k, vec in enumerate(vecs):
        if k:
            t += e
            for q in spec.inputs:
                pts[q].append((t, vec[q] * rail_of(spec, sup, q)))
        t += H
        for q in spec.inputs:
            pts[q].append((t, vec[q] * rail_of(spec, sup, q)))
        ends.append(t)
    return pts, ends


def _want(high: int, rail: float) -> str:
    return f">= {(1 - SWING) * rail:.2f}" if high else f"<= {SWING * rail:.2f}"


def converts(netlist, corner="typ", vddl=1.2, vddh=3.3, half_period=CONVERT_HALF,
             cload=CONVERT_LOAD, steps=CONVERT_STEPS, runner: Runner | None = None,
             soa_log: list | None = None, vectors=None, supplies=None, load="cap"):
    """Does the cell do its function (each output its *.FUNCTION, within SWING of its own
    supply, at the end of every half period) inside its SOA?  For a level shifter: does it
    convert its inputs (0..vddl) into outputs (0..vddh)?

    ``vddl`` is applied to the inputs' power pin and ``vddh`` to the outputs' (bench_supplies;
    a one-supply cell takes vddl == vddh or ``supplies``); ``vectors`` the input states, one
    per half period (input_vectors); ``load`` "cap" (``cload`` on each output) or "inverter"
    (a minimum inverter on the output's supply).  Returns (ok, details); details has per half
    period the inputs and the measured outputs, the delays (50 % input to 50 % output) per
    input edge and output edge ("delays") and by output edge ("delay_ns": rise, fall), the SOA
    result and the reason for a failure."""
    dut = load_dut(netlist)
    spec = dut.spec
    runner = runner or default_runner()
    sup = bench_supplies(spec, corner, vddl, vddh, supplies)
    vecs = input_vectors(spec, vectors)
    H = half_period
    e = H / 1000.0
    pts, ends = _vector_pwl(spec, sup, vecs, H, e)
    loads = {o: cload for o in spec.outputs}
    d, sr = _run(runner, dut, _deck(dut, corner, sup, pts, loads, ends[-1], H / steps,
                                    load=load),
                 sup, [t - e for t in ends])
    T = d["time"]
    checks, ok, reasons = [], True, []
    delays = {"rise": [], "fall": []}
    arcs = []
    prev = None
    for k, (vec, t) in enumerate(zip(vecs, ends)):
        start = ends[k - 1] if k else 0.0
        want = spec.evaluate(vec)
        row = {"t": t, **vec}
        good_all = True
        for out in spec.outputs:
            rail = rail_of(spec, sup, out)
            xs = _interp(T, d[f"v:{out}"], t - e)
            good = full_swing(xs, bool(want[out]), rail)
            row[out] = round(xs, 4)
            good_all &= good
            if not good:
                reasons.append(f"{out}={xs:.3f} V at t={t * 1e6:.2f} us with "
                               + ", ".join(f"{q}={v}" for q, v in vec.items())
                               + f" (want {_want(want[out], rail)})")
            if prev is not None and want[out] != prev[1][out]:
                edge = "rise" if want[out] else "fall"
                tx = _cross(T, d[f"v:{out}"], rail / 2, start, t, rising=bool(want[out]))
                ns = None if tx is None else (tx - (start + e / 2)) * 1e9
                delays[edge].append(ns)
                for q in spec.inputs:
                    if vec[q] != prev[0][q]:
                        arcs.append({"input": q, "input_edge": "rise" if vec[q] else "fall",
                                     "output": out, "output_edge": edge, "t": t, "ns": ns})
        row["ok"] = bool(good_all)
        checks.append(row)
        ok &= good_all
        prev = (vec, want)
    if ok:
        # the SOA of an operating point: a run that does not switch cleanly is no operating
        # point of the cell (its "settled" instants may catch a late, contested flip)
        _log(soa_log, sr)
    if not sr.ok:
        ok = False
        reasons.append("SOA: " + "; ".join(sr.violations[:3]))
    # what each supply delivers in each half period (pJ), and each output's excursion over the
    # whole run (a clamp must hold, not only end, low)
    power = _supply_power(d, sup)
    energy = [{q: _integral(T, power[q], ends[k - 1] if k else 0.0, t) * 1e12 for q in power}
              for k, t in enumerate(ends)]
    extremes = {o: (min(d[f"v:{o}"]), max(d[f"v:{o}"])) for o in spec.outputs}
    det = {"corner": _corner(corner).name, "vddl": vddl, "vddh": vddh, "supplies": sup,
           "ok": ok, "checks": checks, "delay_ns": delays, "delays": arcs,
           "energy_pj": energy, "extremes": extremes,
           "reason": "; ".join(reasons), "half_period_us": H * 1e6, "soa": sr.as_dict()}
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

def _arc(spec: CellSpec, arc) -> tuple[str, str]:
    """(input, output) of a timing arc; None is the cell's first."""
    arcs = spec.arcs()
    if not arcs:
        raise CharError("the cell has no timing arc (no output depends on an input)")
    if arc is None:
        return arcs[0]
    if tuple(arc) not in arcs:
        raise CharError(f"no arc {arc[0]} -> {arc[1]} (arcs: "
                        + ", ".join(f"{i} -> {o}" for i, o in arcs) + ")")
    return tuple(arc)


def _timing_job(dut, corner, sup, arc, slew_ns, load_pf, H, steps=TIMING_STEPS):
    """The arc's input rises then falls (ramps of ``slew_ns`` 20-80 %), the other inputs held at
    values that let the output follow it, ``load_pf`` on the output."""
    spec = dut.spec
    pin, out = arc
    sens = spec.sensitizing(pin, out)
    s = slew_ns * 1e-9 / 0.6          # 0-100 % ramp for a 20-80 % transition
    p = PRE * H                       # settle after the operating point
    tstop = p + 2 * H + 2 * s
    v = rail_of(spec, sup, pin)
    pwl = {q: [(0.0, sens[q] * rail_of(spec, sup, q)), (tstop, sens[q] * rail_of(spec, sup, q))]
           for q in spec.inputs if q != pin}
    pwl[pin] = [(0.0, 0.0), (p, 0.0), (p + s, v), (p + H + s, v), (p + H + 2 * s, 0.0),
                (tstop, 0.0)]
    loads = {o: (load_pf * 1e-12 if o == out else 0.0) for o in spec.outputs}
    return _deck(dut, corner, sup, pwl, loads, tstop, H / steps), (p, H, s)


def _edge_energy(T, P, t0, t1):
    """Energy of one edge window less the static power of the state it ends in (J)."""
    tail = t1 - 0.1 * (t1 - t0)
    pst = _integral(T, P, tail, t1) / (t1 - tail)
    return _integral(T, P, t0, t1) - pst * (t1 - t0)


def _timing_measure(d, spec, sup, arc, p, H, s, load_pf=0.0):
    """Delays and transitions of the arc's output, keyed by the output's edge; the input's
    capacitance; energy per power pin and output edge (``energy_pj``) and the internal part
    (``internal_pj``: the load's C V^2 out of the output supply on the output's rise)."""
    pin, out = arc
    T, X = d["time"], d[f"v:{out}"]
    vo = rail_of(spec, sup, out)
    follows = spec.evaluate({**spec.sensitizing(pin, out), pin: 1})[out] == 1
    r0, f0 = p, p + H + s                       # input ramp starts
    first, second = (r0, f0), (f0, T[-1])
    win = {"rise": first if follows else second, "fall": second if follows else first}
    res = {}
    for edge, rising in (("rise", True), ("fall", False)):
        t0, t1 = win[edge]
        lo, hi = (0.2, 0.8) if rising else (0.8, 0.2)
        x50 = _cross(T, X, 0.5 * vo, t0, t1, rising)
        xa = _cross(T, X, lo * vo, t0, t1, rising)
        xb = _cross(T, X, hi * vo, t0, t1, rising)
        if None in (x50, xa, xb):
            raise CharError(f"{out} did not switch in the timing bench of {pin} -> {out} "
                            f"(half period {H * 1e9:.1f} ns); the cell does not convert here")
        res[f"cell_{edge}"] = (x50 - (t0 + s / 2)) * 1e9
        res[f"{edge}_transition"] = (xb - xa) * 1e9
    # input pin charge (the input's source), both edges
    qr = -_integral(T, d[f"i:{pin}"], r0, f0)
    qf = _integral(T, d[f"i:{pin}"], f0, T[-1])
    res["cap_pf"] = 0.5 * (qr + qf) / rail_of(spec, sup, pin) * 1e12
    # energy from each supply per output edge; the output rising also charges the load from its
    # supply, which the tools add themselves (C V^2 per rise and fall pair), so it is taken out
    power = _supply_power(d, sup)
    res["energy_pj"] = {q: {edge: _edge_energy(T, power[q], *win[edge]) * 1e12
                            for edge in ("rise", "fall")} for q in spec.power}
    res["internal_pj"] = {q: dict(e) for q, e in res["energy_pj"].items()}
    res["internal_pj"][spec.related[out]]["rise"] -= load_pf * vo ** 2
    for edge in ("rise", "fall"):
        res[f"energy_{edge}_pj"] = sum(e[edge] for e in res["energy_pj"].values())
    return res


def _bench_half(delay_ns: float, slew_ns: float) -> float:
    """Half period of the timing bench from a rough delay (count-based accuracy)."""
    return max(10e-9, 10 * delay_ns * 1e-9 + 3 * slew_ns * 1e-9 / 0.6 + 2e-9)


def _max_delay(det) -> float:
    return max(det["delay_ns"]["rise"] + det["delay_ns"]["fall"])


def _probe_half(dut, corner, vddl, vddh, slew_ns, runner, soa_log=None, supplies=None) -> float:
    ok, det = converts(dut, corner, vddl, vddh, runner=runner, soa_log=soa_log,
                       supplies=supplies)
    if not ok:
        raise CharError(f"{dut.name} does not convert at {_corner(corner).name} "
                        f"VDDL={vddl}: " + det["reason"])
    return _bench_half(_max_delay(det), slew_ns)


def timing_point(netlist, corner, vddl, vddh, slew_ns, load_pf, half=None,
                 runner: Runner | None = None, soa_log: list | None = None, arc=None,
                 supplies=None) -> dict:
    """One NLDM point of ``arc`` (input, output; default the first): cell_rise, cell_fall,
    rise/fall_transition (ns, by output edge), the input's capacitance (``cap_pf``), energy
    per supply and output edge (pJ), internal energy per supply (the load's C V^2 out of the
    output supply's rise)."""
    dut = load_dut(netlist)
    spec = dut.spec
    arc = _arc(spec, arc)
    runner = runner or default_runner()
    sup = bench_supplies(spec, corner, vddl, vddh, supplies)
    if half is None:
        half = _probe_half(dut, corner, vddl, vddh, slew_ns, runner, soa_log, supplies)
    bench, (p, H, s) = _timing_job(dut, corner, sup, arc, slew_ns, load_pf, half)
    d, sr = _run(runner, dut, bench, sup, (p, p + H + s, p + 2 * H + 2 * s))
    _log(soa_log, sr)
    if not sr.ok:
        raise CharError(f"{dut.name} at {_corner(corner).name}, {arc[0]} -> {arc[1]}, slew "
                        f"{slew_ns} ns, load {load_pf} pF: SOA violated: "
                        + "; ".join(sr.violations[:3]))
    res = _timing_measure(d, spec, sup, arc, p, H, s, load_pf=load_pf)
    res["soa"] = sr.as_dict()
    return res


def leakage(netlist, corner, vddl, vddh, hold=HOLD_TIME, steps=2000,
            runner: Runner | None = None, soa_log: list | None = None, supplies=None) -> dict:
    """Static power per input state from a long hold transient: every input state in Gray
    order (A=0 then A=1 for one input), each ``hold`` long, the last quarter of each averaged;
    split into what each power pin supplies (nW)."""
    dut = load_dut(netlist)
    spec = dut.spec
    runner = runner or default_runner()
    sup = bench_supplies(spec, corner, vddl, vddh, supplies)
    vecs = logic.gray(spec.inputs)
    e = 1e-9
    pts, ends = _vector_pwl(spec, sup, vecs, hold, e)
    d, sr = _run(runner, dut, _deck(dut, corner, sup, pts, {}, ends[-1], hold / steps),
                 sup, ends)
    _log(soa_log, sr)
    if not sr.ok:
        raise CharError(f"{dut.name} leakage bench at {_corner(corner).name}: SOA violated: "
                        + "; ".join(sr.violations[:3]))
    T = d["time"]
    power = _supply_power(d, sup)
    states = []
    for vec, t1 in zip(vecs, ends):
        t0 = t1 - 0.25 * hold
        want = spec.evaluate(vec)
        outs = {}
        for out in spec.outputs:
            x = _interp(T, d[f"v:{out}"], t1)
            if not full_swing(x, bool(want[out]), rail_of(spec, sup, out)):
                raise CharError(f"{dut.name} leakage bench at {_corner(corner).name}: "
                                f"{out}={x:.3f} V with {spec.when(vec)}: not the state whose "
                                "leakage is asked for")
            outs[out] = x
        per = {q: _integral(T, power[q], t0, t1) / (t1 - t0) * 1e9 for q in spec.power}
        states.append({"when": spec.when(vec), "value": sum(per.values()), **per,
                       "outputs": outs})
    return {"states": states, "mean_nw": sum(s["value"] for s in states) / len(states),
            "soa": sr.as_dict()}


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def nldm(netlist, corner="typ", vddl=1.2, vddh=3.3, index_1=INDEX_1, index_2=INDEX_2,
         runner: Runner | None = None, netlist_kind="schematic", progress=None,
         soa_log: list | None = None, supplies=None) -> dict:
    """Full table set for one corner, as the char JSON dict of docs/CONVENTIONS.md: one arc per
    (input, output) the function links, the other inputs at sensitizing values, timing_sense
    from the function's unateness; each input's capacitance; leakage per input state; internal
    power per arc and power pin."""
    dut = load_dut(netlist)
    spec = dut.spec
    runner = runner or default_runner()
    c = _corner(corner)
    log = [] if soa_log is None else soa_log
    ok, det = converts(dut, c, vddl, vddh, runner=runner, soa_log=log, supplies=supplies)
    if not ok:
        raise CharError(f"{dut.name} does not convert at {c.name} VDDL={vddl}: {det['reason']}")
    dmax = _max_delay(det)
    _arc(spec, None)                  # a cell without an arc stops here
    arcs = spec.arcs()
    lonely = [q for q in spec.inputs if all(q != a[0] for a in arcs)]
    if lonely:
        raise CharError(f"inputs {' '.join(lonely)} drive no output: no bench measures them")
    # half period per slew; same for all loads (covers the largest load with margin)
    halves = {sl: _bench_half(dmax, sl) for sl in index_1}
    jobs = [(a, i, j) for a in range(len(arcs)) for i in range(len(index_1))
            for j in range(len(index_2))]

    def one(aij):
        a, i, j = aij
        return timing_point(dut, c, vddl, vddh, index_1[i], index_2[j], half=halves[index_1[i]],
                            runner=runner, soa_log=log, arc=arcs[a], supplies=supplies)

    def leak(_):
        return leakage(dut, c, vddl, vddh, runner=runner, soa_log=log, supplies=supplies)

    mid = index_1[len(index_1) // 2]

    def energy(_):
        return timing_point(dut, c, vddl, vddh, mid, 0.0, half=halves[mid], runner=runner,
                            soa_log=log, arc=arcs[0], supplies=supplies)

    with ThreadPoolExecutor(max_workers=runner.workers) as ex:
        fl = ex.submit(leak, None)
        fe = ex.submit(energy, None)
        pts = dict(zip(jobs, ex.map(one, jobs)))
        lk, en = fl.result(), fe.result()

    def grid(a, get):
        return [[sig(get(pts[(a, i, j)])) for j in range(len(index_2))]
                for i in range(len(index_1))]

    tabs = [{k: grid(a, lambda r, k=k: r[k]) for k in TABLES} for a in range(len(arcs))]
    power = [{"related_pin": pin, "pin": out, "related_pg_pin": pg,
              "rise_power": grid(a, lambda r, pg=pg: r["internal_pj"][pg]["rise"]),
              "fall_power": grid(a, lambda r, pg=pg: r["internal_pj"][pg]["fall"])}
             for a, (pin, out) in enumerate(arcs) for pg in spec.power]
    first = {q: next(a for a, arc in enumerate(arcs) if arc[0] == q) for q in spec.inputs}
    caps = {q: pts[(first[q], len(index_1) // 2, 0)]["cap_pf"] for q in spec.inputs}
    worst = soa.worst(log)
    if progress:
        progress(f"  {c.name}: nldm {len(jobs)} points, cell_rise "
                 f"{tabs[0]['cell_rise'][0][0]:.4f}..{tabs[0]['cell_rise'][-1][-1]:.4f} ns")
    return {
        "cell": dut.name,
        "corner": {"name": c.name, "process": c.process, "lib": c.section, "temp": c.temp,
                   "vddl": vddl, "vddh": vddh},
        "index_1": list(index_1), "index_2": list(index_2),
        "pins": {q: {"capacitance": sig(caps[q])} for q in spec.inputs},
        "arcs": [{"related_pin": pin, "pin": out, "timing_sense": spec.sense(pin, out), **tab}
                 for (pin, out), tab in zip(arcs, tabs)],
        "internal_power": power,
        "leakage": [{"when": s["when"], "value": sig(s["value"]),
                     **{q: sig(s[q]) for q in spec.power}} for s in lk["states"]],
        "leakage_power": sig(lk["mean_nw"]),
        "energy_per_transition": sig(0.5 * (en["energy_rise_pj"] + en["energy_fall_pj"])),
        "soa": worst.as_dict() if worst else None,
        "netlist": netlist_kind,
    }


def resim_arc(netlist, char, i: int, j: int, runner: Runner | None = None,
              rel=TOL_REL, abs_ns=TOL_ABS, arc: int = 0) -> dict:
    """Re-simulate table point (index_1[i], index_2[j]) of arc number ``arc`` of a char JSON
    (path or dict) and compare the four tables (``agrees``: 5 % or 2 ps). Returns {"ok",
    "points": {name: (table, sim, ok)}}."""
    if not isinstance(char, dict):
        char = json.loads(Path(char).read_text())
    c = corner_from_json(char["corner"])
    entry = char["arcs"][arc]
    sl, ld = char["index_1"][i], char["index_2"][j]
    dut = load_dut(netlist)
    runner = runner or default_runner()
    ok, det = converts(dut, c, c.vdd, c.vddh, runner=runner)
    if not ok:
        return {"ok": False, "points": {}, "reason": det["reason"]}
    r = timing_point(dut, c, c.vdd, c.vddh, sl, ld, half=_bench_half(_max_delay(det), sl),
                     runner=runner, arc=(entry["related_pin"], entry["pin"]))
    pts, all_ok = {}, True
    for k in TABLES:
        tv, sv = entry[k][i][j], r[k]
        good = agrees(tv, sv, rel, abs_ns)
        all_ok &= good
        pts[k] = (tv, sv, good)
    return {"ok": all_ok, "points": pts, "slew_ns": sl, "load_pf": ld}


# --------------------------------------------------------------------------- entry point

def overshoot_beside_kit(dut: Dut, c, vh: float, dets: dict, runner, log) -> dict:
    """The worst thick-oxide instantaneous peak (and its time past VDDH) of this cell's
    conversion bench and of the kit's sg13g2_LevelUp in the same bench (converts' defaults:
    CONVERT_HALF, CONVERT_LOAD on the output), both at the kit cell's input supply
    (kitref.BENCH_VDDL): {"vddl", "freq_hz", "cload_f", "cell": {...}, "kit": {...}}.
    ``dets`` holds this corner's conversion runs, {VDDL: (ok, details)} (a missing VDDL is
    run here)."""
    from .kitref import BENCH_VDDL, levelup
    v = BENCH_VDDL
    if v not in dets:
        dets[v] = converts(dut, c, v, vh, runner=runner, soa_log=log)
    kit = levelup()
    ok, kd = converts(load_dut(spice_text(kit), kit.name, spec=kit.spec), c, v, vh,
                      runner=runner)
    return {"vddl": v, "freq_hz": 0.5 / CONVERT_HALF, "cload_f": CONVERT_LOAD,
            "cell": thick_overshoot(*dets[v]), "kit": thick_overshoot(ok, kd)}


def thick_overshoot(ok, det: dict) -> dict:
    """A run's worst thick-oxide instantaneous peak (soa.check's thick_peak, with over_ns) and
    whether the cell converted in it: one entry of an overshoot table."""
    return {"converts": bool(ok), **((det.get("soa") or {}).get("thick_peak") or {})}


def run_char(cell_dir, corners=("typ", "slow_125", "slow_m40", "fast_m40"),
             vddl_list=(1.2, 0.4, 0.3), vddh=None, netlist="extracted", progress=print,
             char_vddl=None, workers: int | None = None, work=None, nldm_tables=True) -> dict:
    """Characterise build/<cell>/ (cell_dir): conversion at each VDDL and min VDDL per corner,
    NLDM tables at the corner's value of ``char_vddl`` into char/<corner>.json, the worst SOA
    margin per corner, and char/summary.json.

    ``vddh`` and ``char_vddl`` are nominal supplies (3.3 / 1.2 V) of the outputs' and the
    inputs' power pins, by default the nominals the cell spec gives them: each corner runs at
    its own value of them (pinch_shift.corners); a ``char_vddl`` that is no kit supply (a
    sub-threshold VDDL) is applied as stated.  A one-supply cell (inputs and outputs on one
    power pin) has nothing to convert: its function is checked at the corner's supply, and no
    minimum VDDL is searched."""
    import time
    t_start = time.monotonic()
    cell_dir = Path(cell_dir)
    cell = cell_dir.name
    cs = [_corner(c) for c in corners]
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
    spec = dut.spec
    try:
        pin_l, pin_h = spec.input_supply, spec.output_supply
    except PinchError as e:
        raise CharError(f"{cell}: run_char needs one power pin for the inputs and one for the "
                        f"outputs: {e}") from None
    single = pin_l == pin_h
    vddh = spec.power[pin_h] if vddh is None else vddh
    char_vddl = spec.power[pin_l] if char_vddl is None else char_vddl
    for c in cs:
        c.supply(vddh)             # an unknown nominal fails here, before any run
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
    if single:
        progress(f"{cell}: inputs and outputs on {pin_h}: function check at each corner's "
                 f"{pin_h}, no conversion VDDLs, no min VDDL")
    out = cell_dir / "char"
    out.mkdir(parents=True, exist_ok=True)

    def per_corner(c: Corner):
        vh = c.supply(vddh)
        try:
            vl_char = c.supply(char_vddl)
        except PinchError:
            vl_char = char_vddl
        if single:
            vl_char = vh
        log: list = []
        res = {"vddh": vh, "char_vddl": vl_char, "converts": {}, "delay_ns": {}}
        dets = {}
        for v in ([vh] if single else vddl_list):
            ok, det = converts(dut, c, v, vh, runner=runner, soa_log=log)
            dets[v] = ok, det
            res["converts"][f"{v:g}"] = ok
            res["delay_ns"][f"{v:g}"] = det["delay_ns"] if ok else None
            progress(f"  {c.name}: VDDL {v:g} V -> VDDH {vh:g} V "
                     + (f"converts (rise {max(det['delay_ns']['rise']):.3f} ns, fall "
                        f"{max(det['delay_ns']['fall']):.3f} ns)" if ok else
                        f"FAILS ({det['reason'].split('; ')[0]})"))
        if spec.kind == "level_shifter" and not single:
            res["overshoot"] = overshoot_beside_kit(dut, c, vh, dets, runner, log)
            progress(soa.overshoot_text(c.name, res["overshoot"]))
        if not single:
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
                if "overshoot" in res:
                    js["overshoot"] = res["overshoot"]
                p = out / f"{c.name}.json"
                p.write_text(json.dumps(js, indent=1) + "\n")
                res.update(char_json=str(p), leakage_nw=js["leakage_power"],
                           leakage_states_nw={s["when"]: s["value"] for s in js["leakage"]},
                           energy_pj=js["energy_per_transition"],
                           **{f"cap_{q.lower()}_pf": v["capacitance"]
                              for q, v in js["pins"].items()},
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
