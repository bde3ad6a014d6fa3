"""An ngspice bench of our own for the schematic study's reports (reports/<cell>.json), written
apart from pinch_shift.char and pinch_shift.study.

It shares nothing with the study but the kit models, the corner table (pinch_shift.corners,
data) and the device list of each CDL (pinch_shift.netlist.parse_cdl): its own subcircuit text,
its own stimulus and windows, ngspice's own `.meas` for every figure of a transient, a DC
operating point per input state for static power (the steady state by definition, where the
study averages a 200 us hold), and for tau_p a current step into the diode node (G from two DC
points, C from the area between the step response and its final value, the one waveform it
reads, refused when short) where the study reads the simulator's AC admittance at 1 Hz.

The definitions it keeps (issue 6): A from an ideal PWL source on VDD (VDDL) with a ramp of a
thousandth of the half period, five half periods A = 0, 1, 0, 1, 0, X loaded by a minimum
inverter on a source of its own at VDDH (thick oxide W 0.30 / L 0.45 um; thin 0.15 / 0.13 um
when VDDH is within the thin oxide's reach), "converts" = X within 10 % of the rail A asks for
at the end of every half period.  Delays are 50 % A to 50 % X of the last rise and the last
fall; the energy of an edge is what a supply delivers over the half period that holds it.
"""
from __future__ import annotations

import math
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from indep_bench import meas_values
from pinch_shift.corners import CORNERS
from pinch_shift.netlist import Netlist

SWING = 0.10            # X within 10 % of its rail
RAMP = 1e-3             # A's edge, x half period
STEPS = 400             # max steps per half period (tmax = half / STEPS) ...
TMAX = 25e-9            # ... and never more than this, s
# Why 25 ns: near the minimum VDDL the delays run to tens of us and move with the step.  On
# lsup_lecc at 10 kHz, 400 / 2000 / 8000 / 32000 steps per half period (62.5 ns down to 1.6
# ns) give: fast_m40 0.2 V fall 8.30 / 7.63 / 7.89 / 7.86 us, slow_125 0.05 V fall 8.35 /
# 8.85 / 8.86 / 8.86 us, typ 0.15 V fall 2.34 / 2.32 / 2.32 / 2.32 us; 25 ns (2000) is within
# 3 % of the finest.  A tighter trtol is no cure: trtol 1 gave typ 0.15 V fall 2.14 us at
# 2000 steps and 3.45 us at 8000 (the slow fall is a close race there).
RETRIES = 3             # re-runs of an aborted transient ...
RETRY_SCALE = 0.5       # ... each with the max step scaled by this
OPTIONS = ".options method=gear reltol=1e-4 chgtol=1e-16 gmin=1e-15"
LOAD = {"hv": (0.30, 0.45), "lv": (0.15, 0.13)}   # minimum inverter W, L um
THIN_LIMIT = 1.6        # V: above it the load inverter is thick oxide (sg13_lv model cards)
NODES = {"A": "ain", "EN": "enin", "X": "xout", "VDD": "vlo", "VDDH": "vhi", "VSS": "0"}

K_B, Q_E = 1.380649e-23, 1.602176634e-19


class BenchError(AssertionError):
    """The bench could not measure what it was asked (ngspice failed, a figure is missing)."""


# --------------------------------------------------------------------------- netlists

def subckt(nl: Netlist, gates: dict | None = None, widths: dict | None = None) -> str:
    """ngspice text of the cell from its device list; ``gates`` {device: net} moves gates
    (the schematic faults), ``widths`` {device: W um} resizes."""
    gates, widths = gates or {}, widths or {}
    for n in list(gates) + list(widths):
        if n not in {d.name for d in nl.devices}:
            raise BenchError(f"{nl.name}: no device {n}")
    rows = [f".subckt {nl.name} {' '.join(nl.ports)}"]
    for d in nl.devices:
        rows.append(f"X{d.name} {d.d} {gates.get(d.name, d.g)} {d.s} {d.b} {d.model} "
                    f"w={widths.get(d.name, d.w):g}u l={d.l:g}u ng={d.ng} m={d.m}")
    return "\n".join(rows + [".ends"]) + "\n"


def flat(nl: Netlist, widths: dict | None = None) -> str:
    """The cell's devices at top level (internal nets keep their names, ports map to NODES),
    MP-diode currents measurable: every device's drain gets a 0 V source 'vd_<dev>'."""
    widths = widths or {}
    port = {p: NODES[p] for p in nl.ports}
    rows = []
    for d in nl.devices:
        dn = f"d_{d.name.lower()}"
        g, s, b = (port.get(n, n.lower()) for n in (d.g, d.s, d.b))
        rows.append(f"X{d.name} {dn} {g} {s} {b} {d.model} w={widths.get(d.name, d.w):g}u "
                    f"l={d.l:g}u ng={d.ng} m={d.m}")
        rows.append(f"vd_{d.name.lower()} {port.get(d.d, d.d.lower())} {dn} 0")
    return "\n".join(rows) + "\n"


def instance(nl: Netlist) -> str:
    return f"Xdut {' '.join(NODES[p] for p in nl.ports)} {nl.name}\n"


def load_inverter(vddh: float) -> str:
    ox = "hv" if vddh > THIN_LIMIT else "lv"
    w, l = LOAD[ox]
    return (f"Vld vld 0 DC {vddh:.6g}\n"
            f"Xldn xld xout 0 0 sg13_{ox}_nmos w={w}u l={l}u ng=1 m=1\n"
            f"Xldp xld xout vld vld sg13_{ox}_pmos w={w}u l={l}u ng=1 m=1\n")


def head(title: str, corner) -> str:
    c = CORNERS[corner]
    return (f"* independent study bench: {title}\n"
            f".lib cornerMOSlv.lib {c.section}\n.lib cornerMOShv.lib {c.section}\n"
            f".temp {c.temp:g}\n{OPTIONS}\n")


# --------------------------------------------------------------------------- running

@dataclass
class Run:
    vals: dict
    seconds: float        # CPU seconds of the ngspice processes (all attempts)
    attempts: int


def _aborted(log: str) -> bool:
    return "simulation(s) aborted" in log or "Timestep too small" in log


def run(make_deck, folder: Path, need=()) -> Run:
    """ngspice -b on make_deck(scale) in ``folder`` (kit .spiceinit beside it, one thread);
    a transient that ngspice aborts is run again with the max step scaled by RETRY_SCALE, at
    most RETRIES times; every `name = number` the log prints.  ``need``: names that must be
    there (a .meas that failed is missing)."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    cpu = 0.0
    for attempt in range(RETRIES + 1):
        (folder / "deck.sp").write_text(make_deck(RETRY_SCALE ** attempt))
        with open(folder / "log.txt", "w") as out:
            p = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=out,
                                 stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            # this child's own rusage: other threads' children are not counted in
            _, status, ru = os.wait4(p.pid, 0)
            p.returncode = os.waitstatus_to_exitcode(status)
        cpu += ru.ru_utime + ru.ru_stime
        log = (folder / "log.txt").read_text(errors="replace")
        if p.returncode != 0:
            raise BenchError(f"ngspice failed in {folder} (rc {p.returncode}): {log[-800:]}")
        if not _aborted(log):
            break
    else:
        raise BenchError(f"ngspice aborted the transient in {folder} {RETRIES + 1} times")
    vals = meas_values(log)
    miss = [n for n in need if n not in vals]
    if miss:
        raise BenchError(f"{folder}: ngspice gave no {miss} (see log.txt)")
    return Run(vals, cpu, attempt + 1)


# --------------------------------------------------------------------------- conversion

HALVES = (0, 1, 0, 1, 0)          # A in each half period
RISE_K, FALL_K = 3, 4             # the half periods of the last rise and the last fall


def thermal_voltage(temp_c: float) -> float:
    return K_B * (temp_c + 273.15) / Q_E


def stimulus(vddl: float, freq: float) -> tuple[str, float]:
    """(A's PWL points, the run's end, s): A at HALVES, one per half period, its edges a
    RAMP of the half period long."""
    H = 0.5 / freq
    e = RAMP * H
    pts = [(0.0, 0.0)]
    for k in range(1, len(HALVES)):
        pts += [(k * H, HALVES[k - 1] * vddl), (k * H + e, HALVES[k] * vddl)]
    stop = len(HALVES) * H + 2 * e
    pts.append((stop, HALVES[-1] * vddl))
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in pts), stop


def conversion_deck(nl: Netlist, corner: str, vddl: float, vddh: float, freq: float,
                    text: str | None = None):
    """make_deck(scale) for the conversion bench (``text``: the cell's subckt, default its
    CDL's); .meas names: x0..x4 (X at the end of each half period), drise / dfall (s),
    q_vlo_k / q_vhi_k (the supplies' source charge, C) over half periods k = 3, 4."""
    H = 0.5 / freq
    pwl, stop = stimulus(vddl, freq)
    m = [f".meas tran x{k} FIND v(xout) AT={(k + 1) * H:.9g}" for k in range(len(HALVES))]
    for tag, k, edge in (("drise", RISE_K, "RISE"), ("dfall", FALL_K, "FALL")):
        m.append(f".meas tran {tag} TRIG v(ain) VAL={vddl / 2:.6g} TD={k * H:.9g} {edge}=1 "
                 f"TARG v(xout) VAL={vddh / 2:.6g} TD={k * H:.9g} {edge}=1")
    for k in (RISE_K, FALL_K):
        for src in ("vlo", "vhi"):
            m.append(f".meas tran q_{src}_{k} INTEG i({src}) FROM={k * H:.9g} "
                     f"TO={(k + 1) * H:.9g}")
    body = (head(f"{nl.name} conversion {corner} {vddl:g} V {freq:g} Hz", corner)
            + (text or subckt(nl)) + instance(nl)
            + f"Vlo vlo 0 DC {vddl:.6g}\nVhi vhi 0 DC {vddh:.6g}\nVin ain 0 PWL({pwl})\n"
            + load_inverter(vddh) + "\n".join(m) + "\n")

    def make(scale: float) -> str:
        tmax = min(H / STEPS, TMAX) * scale
        return (body + ".control\nset num_threads=1\nsave v(xout) v(ain) i(vlo) i(vhi)\n"
                f"tran {tmax:.6g} {stop:.9g} 0 {tmax:.6g}\nquit\n.endc\n.end\n")
    return make


CONV_NEED = tuple(f"x{k}" for k in range(len(HALVES)))


def conversion_figures(vals: dict, vddl: float, vddh: float, freq: float) -> dict:
    """converts, X at the end of each half period, delays (ns) of the last rise and fall
    (None when X does not convert), energy (pJ) each supply delivers in those half periods."""
    xs = [vals[f"x{k}"] for k in range(len(HALVES))]
    ok = all((x >= (1 - SWING) * vddh) if a else (x <= SWING * vddh)
             for a, x in zip(HALVES, xs))
    out = {"converts": ok, "x": xs, "vddl": vddl, "vddh": vddh, "freq": freq}
    for edge in ("rise", "fall"):
        d = vals.get(f"d{edge}")
        out[f"{edge}_ns"] = d * 1e9 if ok and d is not None else None
    for edge, k in (("rise", RISE_K), ("fall", FALL_K)):
        out[f"energy_{edge}"] = {pg: -v * vals[f"q_{src}_{k}"] * 1e12
                                 for pg, src, v in (("VDD", "vlo", vddl), ("VDDH", "vhi", vddh))
                                 if f"q_{src}_{k}" in vals}
    return out


# --------------------------------------------------------------------------- static power

def state_deck(nl: Netlist, corner: str, vddl: float, vddh: float, a: int):
    """DC operating point with A held at a rail, no load (the cell's own static power)."""
    deck = (head(f"{nl.name} static A={a} {corner}", corner) + subckt(nl) + instance(nl)
            + f"Vlo vlo 0 DC {vddl:.6g}\nVhi vhi 0 DC {vddh:.6g}\nVin ain 0 DC {a * vddl:.6g}\n"
            + ".control\nset num_threads=1\nset numdgt=10\nop\nprint v(xout) i(vlo) i(vhi)\n"
              "quit\n.endc\n.end\n")
    return lambda scale: deck


STATE_NEED = ("v(xout)", "i(vlo)", "i(vhi)")


def state_figures(vals: dict, vddl: float, vddh: float, a: int) -> dict:
    """Static power (nW) each supply delivers; X must sit at the rail A asks for (a DC
    solution half way is no state of the cell)."""
    x = vals["v(xout)"]
    ok = x >= (1 - SWING) * vddh if a else x <= SWING * vddh
    return {"x": x, "x_ok": ok, "VDD": -vddl * vals["i(vlo)"] * 1e9,
            "VDDH": -vddh * vals["i(vhi)"] * 1e9}


# --------------------------------------------------------------------------- tau_p

# The LECC's mirrors by the paper's names (Fig. 2): diode, its node, and the error state
# (A, and the latch nodes forced) in which that mirror conducts before the latch flips.
MIRRORS = {
    "HLECC": {"diode": "MP1", "node": "P1", "a": 1, "force": {"QB": 1, "Q": 0}},
    "LLECC": {"diode": "MP3", "node": "P3", "a": 0, "force": {"Q": 1, "QB": 0}},
}
TAU_STEP = 0.01         # the probe current, x the diode's own current (linear: dV << n kT/q)
C_BOUND = 20e-15        # F, more than any node of these cells: sets the transient's window
TAU_WINDOW = 20         # window = TAU_WINDOW x C_BOUND / G
TAU_STEPS = 4000        # max steps over the window
TAU_AREA = 30           # area integrated over 30 time constants (tau_63) after the step
TAU_LEFT = 0.01         # settled: within 1 % of the step by then
TAU_RELTOL = 1e-6       # the response is ~1 mV on a node near 1-2 V: reltol 1e-4 is ~100 uV


def _held(nl: Netlist, mirror: str, corner: str, vddl: float, vddh: float, widths=None) -> str:
    m = MIRRORS[mirror]
    src = [f"Vlo vlo 0 DC {vddl:.6g}", f"Vhi vhi 0 DC {vddh:.6g}",
           f"Vin ain 0 DC {m['a'] * vddl:.6g}"]
    src += [f"Vf_{n.lower()} {n.lower()} 0 DC {v * vddh:.6g}" for n, v in m["force"].items()]
    return (head(f"{nl.name} tau_p {mirror} {corner}", corner) + flat(nl, widths)
            + "\n".join(src) + "\n")


def tau_dc_deck(nl: Netlist, mirror: str, corner: str, vddl: float, vddh: float,
                widths=None, probe: float = 0.0):
    """The held state's operating point: the diode's node voltage, current and model gm;
    then the node with +probe and -probe A injected (G by central difference)."""
    m = MIRRORS[mirror]
    d = nl.device(m["diode"])
    node = m["node"].lower()
    gm = f"@n.x{d.name.lower()}.n{d.model}[gm]"
    deck = (_held(nl, mirror, corner, vddl, vddh, widths) + f"Ipr 0 {node} DC 0\n"
            + ".control\nset num_threads=1\nset numdgt=10\nop\n"
            + f"print v({node}) i(vd_{d.name.lower()}) {gm}\n"
            + (f"alter ipr dc = {probe:.6e}\nop\nlet vp = v({node})\nprint vp\n"
               f"alter ipr dc = {-probe:.6e}\nop\nlet vm = v({node})\nprint vm\n"
               if probe else "")
            + "quit\n.endc\n.end\n")
    return lambda scale: deck, (f"v({node})", f"i(vd_{d.name.lower()})", gm.lower())


def tau_tran_deck(nl: Netlist, mirror: str, corner: str, vddl: float, vddh: float,
                  probe: float, v_final: float, g: float, widths=None):
    """A step of ``probe`` A into the diode node from the held operating point; writes
    time and v(node) - v_final (its own E source: no loss of digits to the node's level)."""
    node = MIRRORS[mirror]["node"].lower()
    win = TAU_WINDOW * C_BOUND / g
    t0, tr = win / 100, win / 1e6
    body = (_held(nl, mirror, corner, vddl, vddh, widths)
            + f"Ipr 0 {node} PWL(0 0 {t0:.6e} 0 {t0 + tr:.6e} {probe:.6e})\n"
            + f"Vref vref 0 DC {v_final:.9g}\nEdv dv 0 {node} vref 1\n"
            + f".options reltol={TAU_RELTOL:g}\n")

    def make(scale: float) -> str:
        tmax = win / TAU_STEPS * scale
        return (body + ".control\nset num_threads=1\nsave v(dv)\n"
                f"tran {tmax:.6e} {win:.6e} 0 {tmax:.6e}\n"
                "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
                "wrdata wave.txt v(dv)\nquit\n.endc\n.end\n")
    return make, {"t0": t0, "tr": tr, "stop": win}


def read_wave(path: Path, stop: float) -> tuple[list, list]:
    """time, value of a wrdata file; a run that ends short of ``stop`` is refused."""
    t, v = [], []
    for ln in path.read_text().splitlines()[1:]:
        f = ln.split()
        if len(f) == 2:
            t.append(float(f[0]))
            v.append(float(f[1]))
    if len(t) < 10 or t[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{path}: the waveform ends at {t[-1] if t else 0:.4e} s of "
                         f"{stop:.4e} s")
    return t, v


def step_response(t, dv, t0: float, tr: float, dv0: float) -> dict:
    """Of a node's response dv(t) = v - v_final to a current step at t0 (ramp tr) from
    dv0 = v_initial - v_final: tau_63 (time to 1/e of the way left), tau_area (the area
    between the response and its final value over TAU_AREA x tau_63, over its size: C/G of
    the node over that time scale, whatever the number of poles), and what is left then (a
    response not settled by then is refused)."""
    if not dv0:
        raise BenchError("the probe moved the node by 0 V")
    x = [d / dv0 for d in dv]                 # 1 before the step, 0 settled
    t63 = None
    for i in range(1, len(t)):
        if t[i] > t0 and x[i - 1] > math.exp(-1) >= x[i]:
            t63 = t[i - 1] + (x[i - 1] - math.exp(-1)) / (x[i - 1] - x[i]) * (t[i] - t[i - 1])
            break
    if t63 is None:
        raise BenchError("the step response never came within 1/e of its final value")
    tau63 = t63 - (t0 + tr / 2)
    end = t0 + TAU_AREA * tau63
    if end > t[-1]:
        raise BenchError(f"the window ({t[-1]:.3e} s) is shorter than {TAU_AREA} tau "
                         f"({tau63:.3e} s)")
    area = 0.0
    for i in range(1, len(t)):
        a, b = max(t[i - 1], t0), min(t[i], end)
        if b > a:
            # linear between samples
            fa = x[i - 1] + (x[i] - x[i - 1]) * (a - t[i - 1]) / (t[i] - t[i - 1])
            fb = x[i - 1] + (x[i] - x[i - 1]) * (b - t[i - 1]) / (t[i] - t[i - 1])
            area += 0.5 * (fa + fb) * (b - a)
    left = x[_at(t, end)]
    if abs(left) > TAU_LEFT:
        raise BenchError(f"the step response has {left:.3g} of its size left after "
                         f"{TAU_AREA} tau")
    # the ramp: the current is half on over it, the area counts from its middle
    return {"tau63": tau63, "tau_area": area - tr / 2, "left": left}


def _at(t, tq) -> int:
    for i, x in enumerate(t):
        if x >= tq:
            return i
    return len(t) - 1


def measure_tau(nl: Netlist, mirror: str, corner: str, vddl: float, vddh: float,
                folder: Path, widths=None) -> dict:
    """tau_p of one mirror in its held error state: the diode's model gm and current (DC),
    G = dI/dV of the node (two DC points, +-TAU_STEP of the diode current), C = G x tau_area
    of the step response: the C that acts on the switching time scale.  The study's C is the
    AC admittance at 1 Hz, which also holds what the bias node VB (stiff only to pA) couples
    in below about 10 kHz: on lsup_lecc at typ 0.3 V, C_P1 is 1.003 fF at 1 Hz and 0.953 fF
    from 1 to 100 MHz, and flat at 0.953 fF with VB held by an ideal source."""
    make, names = tau_dc_deck(nl, mirror, corner, vddl, vddh, widths)
    r0 = run(make, folder / "dc0", names)
    v_node, i_d, gm = (r0.vals[n] for n in names)
    probe = TAU_STEP * abs(i_d)
    make, names = tau_dc_deck(nl, mirror, corner, vddl, vddh, widths, probe)
    r1 = run(make, folder / "dc1", names + ("vp", "vm"))
    vp, vm = r1.vals["vp"], r1.vals["vm"]
    g = 2 * probe / (vp - vm)
    if g <= 0:
        raise BenchError(f"{mirror}: the node fell as current went in ({vp} vs {vm} V)")
    make, plan = tau_tran_deck(nl, mirror, corner, vddl, vddh, probe, vp, g, widths)
    r2 = run(make, folder / "tran")
    t, dv = read_wave(folder / "tran" / "wave.txt", plan["stop"])
    sr = step_response(t, dv, plan["t0"], plan["tr"], r1.vals[names[0]] - vp)
    return {"mirror": mirror, "v_node": v_node, "i_diode": abs(i_d), "gm_model": gm,
            "g_node": g, "c_area": sr["tau_area"] * g, "c_63": sr["tau63"] * g,
            "tau_area": sr["tau_area"], "tau63": sr["tau63"], "left": sr["left"],
            "seconds": r0.seconds + r1.seconds + r2.seconds}


# --------------------------------------------------------------------------- isolation AND

ISO_HALF = 2e-6                      # s per input state
# (A, EN) per half period: every state, every single flip both ways, and both inputs at once
ISO_STATES = ((0, 0), (0, 1), (1, 1), (1, 0), (0, 0), (1, 1), (0, 1), (1, 0))
ISO_CLAMP = ((0, 0), (1, 0), (0, 0), (1, 0), (0, 0), (1, 0))


def iso_deck(nl: Netlist, corner: str, states):
    """A and EN from ideal PWL sources on VDD (the corner's 1.2 V value), X loaded by a
    minimum thin inverter on its own source; X at the end of each half period (x<k>) and
    its extremes over the whole run."""
    vdd = CORNERS[corner].vdd
    H, e = ISO_HALF, ISO_HALF * RAMP
    stop = len(states) * H
    pwl = {}
    for j, pin in enumerate(("A", "EN")):
        pts = [(0.0, states[0][j] * vdd)]
        for k in range(1, len(states)):
            pts += [(k * H, states[k - 1][j] * vdd), (k * H + e, states[k][j] * vdd)]
        pts.append((stop + 2 * e, states[-1][j] * vdd))
        pwl[pin] = " ".join(f"{t:.9g} {v:.6g}" for t, v in pts)
    m = [f".meas tran x{k} FIND v(xout) AT={(k + 1) * H:.9g}" for k in range(len(states))]
    m += [".meas tran xmax MAX v(xout)", ".meas tran xmin MIN v(xout)"]
    body = (head(f"{nl.name} truth table {corner}", corner) + subckt(nl) + instance(nl)
            + f"Vlo vlo 0 DC {vdd:.6g}\nVa ain 0 PWL({pwl['A']})\nVen enin 0 PWL({pwl['EN']})\n"
            + load_inverter(vdd) + "\n".join(m) + "\n")

    def make(scale: float) -> str:
        tmax = H / STEPS * scale
        return (body + ".control\nset num_threads=1\nsave v(xout)\n"
                f"tran {tmax:.6g} {stop + 2 * e:.9g} 0 {tmax:.6g}\nquit\n.endc\n.end\n")
    return make, tuple(f"x{k}" for k in range(len(states))) + ("xmax", "xmin")


def iso_figures(vals: dict, corner: str, states) -> dict:
    vdd = CORNERS[corner].vdd
    return {"vdd": vdd, "states": [(a, en, vals[f"x{k}"]) for k, (a, en) in enumerate(states)],
            "max": vals["xmax"], "min": vals["xmin"]}


# --------------------------------------------------------------------------- what to simulate

REL = 0.05              # figures agree within 5 % ...
ETA_REL = 0.03          # ... Eq. 7's eta within 3 %, its R^2 within 0.01
R2_ABS = 0.01
GM_REL = 0.15           # the model's gm of the diode against the node's whole G
# The limits are the safe end of a mixed band (the study confirms 5 points inside each):
# near them the delay is about the half period and the outcome flips with the step count or
# the state the last period left.  Seen with this bench: lsup_lecc fast_m40 converts at
# 0.148-0.150 V, fails at 0.144-0.147 V, and 0.1483 / 0.1489 V flip with the step count (a
# 4 mV band); slow_m40 0.3 V falls in 7.6-11.6 us as the frequency moves 38-44 kHz (about
# 20 % in f).  The bench must fail beyond the band, which still catches a limit doubled,
# halved, or moved by two bands.
# Inside the band neither bench's outcome is held to the other's.
FMAX_OVER = 1.3         # fmax must fail at 30 % above ...
FMAX_UNDER = 1.1        # ... and convert at 10 % below
MINV_BAND_V = 0.006     # min VDDL must fail at 6 mV below ...
MINV_ABOVE_V = 0.003    # ... and convert at 3 mV above
MINV_FREQ = 10e3        # min VDDL, Eq. 7 and the faults: the paper's 10 kHz
TYP = ("typ", 0.4, 100e3)
FAULT_POINT = ("typ", 0.4, MINV_FREQ)
EPS_V = 1e-7            # V: two VDDL values closer than this are one


def vkey(v) -> float:
    return round(float(v), 7)


def vddh_of(nl: Netlist, corner: str) -> float:
    """VDDH at a corner: the corner's value of the column the CDL's nominal names."""
    nom = nl.spec.power["VDDH"] if nl.spec else None
    c = CORNERS[corner]
    for typ_v, v in ((CORNERS["typ"].vdd, c.vdd), (CORNERS["typ"].vddh, c.vddh)):
        if nom is not None and abs(nom - typ_v) < 1e-9:
            return v
    raise BenchError(f"{nl.name}: VDDH nominal {nom} is no corner column")


FAULTS = ("vr_vf_swapped", "mn2_gate_cut")


def faults(nl: Netlist) -> dict:
    """The two schematic faults by their report names, as {device: new gate net}: VR and VF
    swapped at the latch inputs (MN7, MP7 onto VF; MN8, MP8 onto VR), and MN2's gate taken
    off QB onto the ground pin.  Not onto a floating net: a gate alone on its net has no DC
    solution, ngspice's gmin and source stepping fail and its transient op leaves the gate
    where the supplies' ramp couples it (0.787 V in this bench at typ), where MN2 conducts
    enough for lsup_lecc to convert; the gate on VSS is the poly discharged to the substrate,
    the study's cut too."""
    want = {"MN7": "VR", "MP7": "VR", "MN8": "VF", "MP8": "VF", "MN2": "QB"}
    for dev, net in want.items():
        if nl.device(dev).g != net:
            raise BenchError(f"{nl.name}: {dev}'s gate is on {nl.device(dev).g}, not {net}")
    return {"vr_vf_swapped": {"MN7": "VF", "MP7": "VF", "MN8": "VR", "MP8": "VR"},
            "mn2_gate_cut": {"MN2": nl.spec.ground[0]}}


def plan(reports: dict) -> dict:
    """Every bench the reports' figures call for: {key: job}.  Keys: ("conv", cell, corner,
    vddl, freq, fault), ("state", cell, corner, vddl, a), ("tau", cell, mirror, corner,
    vddl, width of MP1 = MP3), ("iso", corner, "table" | "clamp")."""
    jobs = {}

    def conv(cell, corner, v, f, fault=None):
        jobs[("conv", cell, corner, vkey(v), float(f), fault)] = None

    for cell in ("lsup_lecc", "lsup_lecc_lv"):
        rep = reports[cell]
        for corner, c in rep["corners"].items():
            m = c.get("min_vddl")
            if m is not None:
                conv(cell, corner, m + MINV_ABOVE_V, MINV_FREQ)
                if not at_bottom(c):
                    conv(cell, corner, m - MINV_BAND_V, MINV_FREQ)
    rep = reports["lsup_lecc"]
    cell = "lsup_lecc"
    for corner, c in rep["corners"].items():
        for v, byf in c["conversion"].items():
            for f in byf:
                conv(cell, corner, v, f)
        for v, fm in c["fmax_hz"].items():
            if fm is not None:
                conv(cell, corner, v, fm / FMAX_UNDER)
                if fm * FMAX_OVER <= fmax_top(c, v):
                    conv(cell, corner, v, fm * FMAX_OVER)
        for p in c.get("eq7", {}).get("points", []):
            conv(cell, corner, p[0], MINV_FREQ)
    t = rep["typ_figures"]
    conv(cell, t["corner"], t["vddl"], t["freq_hz"])
    for a in (0, 1):
        jobs[("state", cell, t["corner"], vkey(t["vddl"]), a)] = None
    lecc = rep["lecc"]
    for name in lecc["faults"]:
        if name in FAULTS:          # another name is reported as not simulated
            conv(cell, *FAULT_POINT, name)
    conv(cell, *FAULT_POINT)
    for m, tp in lecc["tau_p"].items():
        jobs[("tau", cell, m, tp["corner"], vkey(tp["vddl"]), tp["w_um"])] = None
    sw = lecc["sweep"]
    corner, v = sw["tau_point"]
    rows = sw["rows"]
    for r in rows:
        if r["chosen"] or r["w_um"] == min(x["w_um"] for x in rows):
            jobs[("tau", cell, "HLECC", corner, vkey(v), r["w_um"])] = None
    for corner in rep.get("overshoot", {}):
        for who in ("cell", "kit"):
            jobs[("over", cell, corner, who)] = None
    for corner in reports["iso_and"]["corners"]:
        for what in ("table", "clamp"):
            jobs[("iso", corner, what)] = None
    return jobs


def at_bottom(c: dict) -> bool:
    """The minimum VDDL is the lowest value the study tried: it converts there, and says
    nothing of below (the study's range ends)."""
    return c["min_vddl"] is not None and \
        c["min_vddl"] <= min(v for v, _ in c["min_vddl_history"]) + EPS_V


def fmax_top(c: dict, v: str) -> float:
    """The top of the frequency range the study searched (its history's highest try)."""
    return max(f for f, _ in c["fmax_history"][v])


def execute(key, cells: dict, folder: Path) -> dict:
    """Run one bench; its figures, with 'seconds' (ngspice CPU) and 'attempts'."""
    kind = key[0]
    if kind == "conv":
        _, cell, corner, v, f, fault = key
        nl = cells[cell]
        vh = vddh_of(nl, corner)
        text = subckt(nl, faults(nl)[fault]) if fault else None
        r = run(conversion_deck(nl, corner, v, vh, f, text), folder, CONV_NEED)
        out = conversion_figures(r.vals, v, vh, f)
    elif kind == "state":
        _, cell, corner, v, a = key
        nl = cells[cell]
        vh = vddh_of(nl, corner)
        r = run(state_deck(nl, corner, v, vh, a), folder, STATE_NEED)
        out = state_figures(r.vals, v, vh, a)
    elif kind == "tau":
        _, cell, mirror, corner, v, w = key
        nl = cells[cell]
        widths = {MIRRORS[m]["diode"]: w for m in MIRRORS}
        out = measure_tau(nl, mirror, corner, v, vddh_of(nl, corner), folder, widths)
        return out
    elif kind == "over":
        _, cell, corner, who = key
        vh = vddh_of(cells[cell], corner)
        make, pairs = overshoot_deck(who, cells[cell] if who == "cell" else None, corner, vh)
        r = run(make, folder)
        out = overshoot_figures(r.vals, pairs, folder, vh)
    elif kind == "iso":
        _, corner, what = key
        states = ISO_STATES if what == "table" else ISO_CLAMP
        make, need = iso_deck(cells["iso_and"], corner, states)
        r = run(make, folder, need)
        out = iso_figures(r.vals, corner, states)
    else:
        raise BenchError(f"no bench for {key}")
    out.update(seconds=r.seconds, attempts=r.attempts)
    return out


# --------------------------------------------------------------------------- thick overshoot

OVER_FREQ = 100e3               # the study's overshoot bench: 100 kHz, VDDL 1.2 V ...
OVER_VDDL = 1.2                 # ... the kit cell's input supply
OVER_TMAX = 1e-9                # s: max step (0.25, 1 and 2.5 ns gave lsup_lecc's and the
                                # LevelUp's typ peak and time within 0.1 %)
OVER_REL = 0.10                 # the overshoot past VDDH (peak - VDDH) within 10 % ...
OVER_T_REL = 0.25               # ... and its time past VDDH within 25 %
PAIRS = (("g", "s"), ("g", "d"), ("d", "s"), ("g", "b"), ("d", "b"), ("s", "b"))
LEVELUP_PORTS = {"i": "ain", "o": "xout", "vdd": "vlo", "iovdd": "vhi", "vss": "0"}


def kit_levelup_devices() -> list[tuple]:
    """(name, d, g, s, b, model, params) of the kit's sg13g2_LevelUp, read here from the kit's
    sg13g2_io.cdl: its MOSFET lines, the substrate net sub! on vss (its ptap only serves LVS)."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    text = (kit / "libs.ref/sg13g2_io/cdl/sg13g2_io.cdl").read_text()
    lines = text.splitlines()
    start = next(i for i, l in enumerate(lines) if l.startswith(".SUBCKT sg13g2_LevelUp "))
    out = []
    for l in lines[start + 1:]:
        if l.upper().startswith(".ENDS"):
            return out
        f = l.split()
        if f and f[0][0] in "Mm":
            out.append((f[0], *["vss" if n == "sub!" else n for n in f[1:5]], f[5],
                        " ".join(f[6:])))
    raise BenchError("sg13g2_io.cdl: sg13g2_LevelUp has no .ENDS")


def _over_devices(who: str, nl: Netlist | None):
    """(devices, port map) of the cell the bench drives: ours from its CDL's device list, or
    the kit's LevelUp."""
    if who == "kit":
        return kit_levelup_devices(), LEVELUP_PORTS
    devs = [(d.name, d.d, d.g, d.s, d.b, d.model,
             f"w={d.w:g}u l={d.l:g}u ng={d.ng} m={d.m}") for d in nl.devices]
    return devs, {p: NODES[p] for p in nl.ports}


def thick_pairs(devs, node) -> list[tuple]:
    """[(device, quantity, node a, node b)] of every thick-oxide device's terminal pairs
    (``devs`` as _over_devices gives them, ``node`` maps a device net to a bench node)."""
    pairs = []
    for name, d, g, s_, b, model, _ in devs:
        if "_hv_" in model:
            t = dict(d=node(d), g=node(g), s=node(s_), b=node(b))
            pairs += [(name, f"v{a}{b_}", t[a], t[b_]) for a, b_ in PAIRS if t[a] != t[b_]]
    return pairs


def overshoot_bench(title: str, corner: str, cell_text: str, pairs, vddh: float,
                    load: str = "inverter", freq: float = OVER_FREQ):
    """make_deck(scale) of the overshoot bench: ``cell_text`` (the cell and its connection to
    ain, xout, vlo, vhi), A 0-1-0-1-0 at OVER_VDDL and ``freq``, ``load`` "inverter" (the
    minimum inverter) or a capacitance in F; ngspice's max and min of every pair, and the pair
    nodes' waveforms in over.txt."""
    pwl, stop = stimulus(OVER_VDDL, freq)
    # ngspice's meas on a difference vector made with let, inside .control (.meas allows 99
    # par() expressions a deck, fewer than the pairs)
    meas = []
    for i, (_, _, a, b) in enumerate(pairs):
        va = f"v({a})" if a != "0" else "0"
        vb = f"v({b})" if b != "0" else "0"
        meas += [f"let p{i} = {va} - {vb}", f"meas tran mx{i} max p{i}",
                 f"meas tran mn{i} min p{i}"]
    nodes = sorted({n for _, _, a, b in pairs for n in (a, b) if n != "0"})
    out_load = load_inverter(vddh) if load == "inverter" else f"Cload xout 0 {float(load):.6g}\n"
    body = (head(f"{title} thick-oxide overshoot {corner}", corner) + cell_text
            + f"Vlo vlo 0 DC {OVER_VDDL:.6g}\nVhi vhi 0 DC {vddh:.6g}\nVin ain 0 PWL({pwl})\n"
            + out_load)

    def make(scale: float) -> str:
        tmax = OVER_TMAX * scale
        return (body + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                f"tran {tmax:.6g} {stop:.9g} 0 {tmax:.6g}\n" + "\n".join(meas) + "\n"
                f"wrdata over.txt {' '.join(f'v({n})' for n in nodes)}\nquit\n.endc\n.end\n")
    return make


def overshoot_deck(who: str, nl: Netlist | None, corner: str, vddh: float,
                   load: str = "inverter", freq: float = OVER_FREQ):
    """make_deck(scale) and the thick-oxide pairs of this cell (from its CDL's devices, flat at
    top level) or of the kit's LevelUp ("kit")."""
    devs, port = _over_devices(who, nl)
    node = lambda n: port.get(n, f"n_{n.lower()}")
    rows = [f"X{name} {node(d)} {node(g)} {node(s_)} {node(b)} {model} {params}"
            for name, d, g, s_, b, model, params in devs]
    pairs = thick_pairs(devs, node)
    return overshoot_bench(who, corner, "\n".join(rows) + "\n", pairs, vddh, load,
                           freq), pairs


def extracted_deck(netlist: Path, cell: str, corner: str, vddh: float, load, freq: float):
    """make_deck(scale) and the thick-oxide pairs of an extracted netlist: the subckt included
    and placed as Xcell on the bench's nodes, its MOS cards read here (X lines of the kit's
    models), a net that is no port probed inside the instance (xcell.<net>)."""
    import re
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends", text,
                  re.M | re.I | re.S)
    if not m:
        raise BenchError(f"{netlist}: no .subckt {cell}")
    ports = [q for q in m.group(1).split() if "=" not in q]
    devs = []
    for line in m.group(2).splitlines():
        f = line.split()
        if f and f[0][0] in "Xx" and len(f) > 5 and f[5].startswith("sg13_"):
            devs.append((f[0], *f[1:6], ""))
    if not any("_hv_" in d[5] for d in devs):
        raise BenchError(f"{netlist}: {cell} has no thick-oxide device cards")
    if any(q.upper() not in NODES for q in ports):
        raise BenchError(f"{netlist}: {cell} ports {ports}, the bench drives {sorted(NODES)}")
    node = lambda n: NODES[n.upper()] if n in ports else f"xcell.{n.lower()}"
    inst = (f".include {Path(netlist).resolve()}\n"
            f"Xcell {' '.join(NODES[q.upper()] for q in ports)} {cell}\n")
    pairs = thick_pairs(devs, node)
    return overshoot_bench(cell, corner, inst, pairs, vddh, load, freq), pairs


def longest_over(ts, vs, limit: float) -> float:
    """The longest single time (s) ``vs`` stays above ``limit``, each crossing placed on the
    straight line between its two samples (written here, apart from pinch_shift.soa)."""
    best, t_in = 0.0, None
    for i in range(len(vs)):
        above = vs[i] > limit
        if above and t_in is None:
            t_in = ts[0] if i == 0 else ts[i - 1] + (limit - vs[i - 1]) / (vs[i] - vs[i - 1]) \
                * (ts[i] - ts[i - 1])
        if not above and t_in is not None:
            t_out = ts[i - 1] + (limit - vs[i - 1]) / (vs[i] - vs[i - 1]) * (ts[i] - ts[i - 1])
            best, t_in = max(best, t_out - t_in), None
    if t_in is not None:
        best = max(best, ts[-1] - t_in)
    return best


def overshoot_figures(vals: dict, pairs: list, folder: Path, vddh: float) -> dict:
    """The worst thick-oxide pair by ngspice's MAX / MIN, its |V| peak, and from the written
    waveforms the longest time that pair's |V| stays past ``vddh``."""
    best = None
    for i, (dev, q, a, b) in enumerate(pairs):
        if f"mx{i}" not in vals or f"mn{i}" not in vals:
            raise BenchError(f"{folder}: no MAX/MIN of {dev} {q}")
        pk = max(abs(vals[f"mx{i}"]), abs(vals[f"mn{i}"]))
        if best is None or pk > best[0]:
            best = (pk, dev, q, a, b)
    pk, dev, q, a, b = best
    rows = (folder / "over.txt").read_text().split("\n")
    names = rows[0].split()
    cols = {n: j for j, n in enumerate(names)}
    data = [list(map(float, r.split())) for r in rows[1:] if r.strip()]
    if not data:
        raise BenchError(f"{folder}: over.txt holds no samples")
    ts = [r[0] for r in data]
    va = [r[cols[f"v({a})"]] if a != "0" else 0.0 for r in data]
    vb = [r[cols[f"v({b})"]] if b != "0" else 0.0 for r in data]
    mag = [abs(x - y) for x, y in zip(va, vb)]
    return {"peak": pk, "device": dev, "quantity": q, "vddh": vddh,
            "over_ns": longest_over(ts, mag, vddh * (1 + 1e-4)) * 1e9}


# --------------------------------------------------------------------------- comparison

def pct(ref: float, sim: float) -> float:
    return 100.0 * (sim - ref) / abs(ref) if ref else math.inf


def off(what: str, ref, sim, rel: float = REL) -> list[str]:
    """[] when ``sim`` is within ``rel`` of ``ref``, else the problem.  No figure here needs
    an absolute floor: the smallest, the VDD energy of the rise (-6.6e-5 pJ, the input
    inverter's charge in and back), repeats to 2 % as the bench's step moves."""
    if ref is None or sim is None:
        return [] if ref is None and sim is None else [f"{what}: report {ref}, bench {sim}"]
    if abs(sim - ref) <= rel * abs(ref):
        return []
    return [f"{what}: report {ref:.6g}, bench {sim:.6g} ({pct(ref, sim):+.1f} %, "
            f"tolerance {rel * abs(ref):.3g})"]


def conv_sim(sims, cell, corner, v, f, fault=None):
    return sims.get(("conv", cell, corner, vkey(v), float(f), fault))


def observations(sims: dict, cell: str, corner: str, freq=None, vddl=None) -> list:
    """(vddl, freq, converts) of every good-netlist conversion run of a cell at a corner, at
    one frequency or one VDDL."""
    out = []
    for k, s in sims.items():
        if k[0] == "conv" and k[1] == cell and k[2] == corner and k[5] is None:
            if (freq is None or abs(k[4] - freq) <= 1e-9 * freq) and \
                    (vddl is None or abs(k[3] - vkey(vddl)) < EPS_V):
                out.append((k[3], k[4], s["converts"]))
    return sorted(out)


def _says(ok: bool) -> str:
    return "converts" if ok else "does not convert"


def compare_conversion(rep: dict, sims: dict, cell: str = "lsup_lecc") -> list[str]:
    """Every (corner, VDDL, frequency) of the report: pass/fail, and the last rise and fall
    delay where both convert; the corner's VDDH is the one the table gives."""
    bad = []
    for corner, c in rep["corners"].items():
        vh = {s["vddh"] for k, s in sims.items() if k[:3] == ("conv", cell, corner)}
        if any(abs(c["vddh"] - x) > 1e-9 for x in vh):
            bad.append(f"{corner} VDDH: report {c['vddh']} V, the corner's {sorted(vh)} V")
        for v, byf in c["conversion"].items():
            for f, x in byf.items():
                where = f"conversion {corner} {v} V {float(f) / 1e3:g} kHz"
                s = conv_sim(sims, cell, corner, v, f)
                if s is None:
                    bad.append(f"{where}: not simulated by the bench")
                elif s["converts"] != bool(x["ok"]):
                    bad.append(f"{where}: report {_says(x['ok'])}, bench {_says(s['converts'])}"
                               f" (bench X at the half periods' ends {s['x']})")
                elif s["converts"]:
                    bad += off(f"{where} rise_ns", x["rise_ns"], s["rise_ns"])
                    bad += off(f"{where} fall_ns", x["fall_ns"], s["fall_ns"])
    return bad


def compare_min_vddl(rep: dict, sims: dict, cell: str) -> list[str]:
    """The minimum VDDL at 10 kHz: the report claims conversion from MINV_ABOVE_V above it up,
    and none at or below it less MINV_BAND_V (unless it is the bottom of the study's range,
    which claims nothing below); every 10 kHz run of the bench at that corner outside the band
    is held to the claim, which must have been tried at both ends of the band."""
    bad = []
    for corner, c in rep["corners"].items():
        m, res = c["min_vddl"], c["min_vddl_resolution"]
        obs = observations(sims, cell, corner, freq=MINV_FREQ)
        if m is None:
            bad += [f"{cell} {corner} min VDDL: report none converts, bench converts at {v} V"
                    for v, _, ok in obs if ok]
            continue
        low = m - MINV_BAND_V
        bottom = at_bottom(c)
        for v, _, ok in obs:
            if ok and v <= low + EPS_V and not bottom:
                bad.append(f"{cell} {corner} min VDDL: report {m:.6g} V (+-{res:.2g}), bench "
                           f"converts at {v:.6g} V")
            if not ok and v >= m + MINV_ABOVE_V - EPS_V:
                bad.append(f"{cell} {corner} min VDDL: report {m:.6g} V, bench does not "
                           f"convert at {v:.6g} V")
        tried = {vkey(v) for v, _, _ in obs}
        high = m + MINV_ABOVE_V
        for p in (high,) if bottom else (high, low):
            if vkey(p) not in tried:
                bad.append(f"{cell} {corner} min VDDL {m:.6g} V: the bench has no run at "
                           f"{p:.6g} V")
    return bad


def compare_fmax(rep: dict, sims: dict, cell: str = "lsup_lecc") -> list[str]:
    """The highest converting frequency per (corner, VDDL): the report claims conversion up
    to it / FMAX_UNDER and none from FMAX_OVER x it up; every run of the bench at that corner
    and VDDL outside the band is held to the claim, which must have been tried at both ends
    (the upper one when it lies inside the study's range)."""
    bad = []
    for corner, c in rep["corners"].items():
        for v, fm in c["fmax_hz"].items():
            obs = observations(sims, cell, corner, vddl=float(v))
            where = f"{corner} {v} V fmax"
            if fm is None:
                bad += [f"{where}: report none converts, bench converts at {f:g} Hz"
                        for _, f, ok in obs if ok]
                continue
            for _, f, ok in obs:
                if ok and f >= fm * FMAX_OVER * (1 - 1e-9):
                    bad.append(f"{where}: report {fm:.6g} Hz, bench converts at {f:.6g} Hz")
                if not ok and f <= fm / FMAX_UNDER * (1 + 1e-9):
                    bad.append(f"{where}: report {fm:.6g} Hz, bench does not convert at "
                               f"{f:.6g} Hz")
            need = [fm / FMAX_UNDER] + ([fm * FMAX_OVER] if fm * FMAX_OVER <= fmax_top(c, v)
                                        else [])
            for f in need:
                if not any(abs(g - f) <= 1e-9 * f for _, g, _ in obs):
                    bad.append(f"{where} {fm:.6g} Hz: the bench has no run at {f:.6g} Hz")
    return bad


def typ_rows(rep: dict, sims: dict, cell: str = "lsup_lecc") -> list[tuple]:
    """(figure, report, bench) of the typ figures: delays, energy per supply per edge, static
    power per supply per input state (the bench's from DC operating points)."""
    t = rep["typ_figures"]
    s = conv_sim(sims, cell, t["corner"], t["vddl"], t["freq_hz"])
    if s is None:
        raise BenchError("typ figures: the bench has no run at their point")
    rows = [("rise_ns", t["rise_ns"], s["rise_ns"]), ("fall_ns", t["fall_ns"], s["fall_ns"])]
    for edge in ("rise", "fall"):
        e, se = t["energy"][edge], s[f"energy_{edge}"]
        for pg in ("VDD", "VDDH"):
            rows.append((f"energy {edge} {pg}_pj", e[f"{pg}_pj"], se[pg]))
        rows.append((f"energy {edge} total_pj", e["total_pj"], sum(se.values())))
    for when, a in (("!A", 0), ("A", 1)):
        st = sims.get(("state", cell, t["corner"], vkey(t["vddl"]), a))
        if st is None:
            raise BenchError(f"typ figures: the bench has no operating point for {when}")
        r = t["static"][when]
        for pg in ("VDD", "VDDH"):
            rows.append((f"static {when} {pg}", r[pg], st[pg]))
        rows.append((f"static {when} total_nw", r["total_nw"], st["VDD"] + st["VDDH"]))
    return rows


def compare_typ(rep: dict, sims: dict, cell: str = "lsup_lecc") -> list[str]:
    t = rep["typ_figures"]
    bad = []
    if (t["corner"], t["vddl"], t["freq_hz"]) != TYP:
        bad.append(f"typ figures at {t['corner']} {t['vddl']} V {t['freq_hz']} Hz, not {TYP}")
    for st in (sims.get(("state", cell, t["corner"], vkey(t["vddl"]), a)) for a in (0, 1)):
        if st is not None and not st["x_ok"]:
            bad.append(f"static: the bench's operating point has X at {st['x']:.4g} V")
    for name, ref, sim in typ_rows(rep, sims, cell):
        bad += off(f"typ {name}", ref, sim)
    return bad


def eq7_fit(points, temp_c: float) -> dict:
    """ln(t) = a - VDDL / (eta kT/q) by numpy's least squares: eta and R^2."""
    import numpy as np
    v = np.array([p[0] for p in points], float)
    y = np.log(np.array([p[1] for p in points], float))
    slope, a = np.polyfit(v, y, 1)
    fit = a + slope * v
    r2 = 1.0 - float(np.sum((y - fit) ** 2) / np.sum((y - y.mean()) ** 2))
    return {"eta": -1.0 / (slope * thermal_voltage(temp_c)), "r2": r2, "n": len(v)}


def eq7_rows(rep: dict, sims: dict, cell: str = "lsup_lecc") -> list[tuple]:
    """(corner, edge, report eta, bench eta, report R^2, bench R^2) where the bench has the
    points (for the log)."""
    rows = []
    for corner, c in rep["corners"].items():
        for k, edge in ((1, "rise"), (2, "fall")):
            pts = [(p[0], conv_sim(sims, cell, corner, p[0], MINV_FREQ))
                   for p in c.get("eq7", {}).get("points", [])]
            pts = [(v, s[f"{edge}_ns"]) for v, s in pts if s and s[f"{edge}_ns"]]
            if len(pts) >= 3:
                f = eq7_fit(pts, CORNERS[corner].temp)
                e = c["eq7"][edge]
                rows.append((corner, edge, e.get("eta"), f["eta"], e.get("r2"), f["r2"]))
    return rows


def compare_eq7(rep: dict, sims: dict, cell: str = "lsup_lecc") -> list[str]:
    """Eq. 7 per corner: the bench's own delays at the report's points, each within 5 %, and
    its own fit: eta within 3 %, R^2 within 0.01."""
    bad = []
    for corner, c in rep["corners"].items():
        eq = c.get("eq7")
        if not eq:
            continue
        mine = {"rise": [], "fall": []}
        for v, rise, fall in eq["points"]:
            s = conv_sim(sims, cell, corner, v, MINV_FREQ)
            if s is None or not s["converts"]:
                bad.append(f"eq7 {corner} {v} V: " + ("not simulated by the bench" if s is None
                                                      else "the bench does not convert"))
                continue
            bad += off(f"eq7 {corner} {v} V rise_ns", rise, s["rise_ns"])
            bad += off(f"eq7 {corner} {v} V fall_ns", fall, s["fall_ns"])
            mine["rise"].append((v, s["rise_ns"]))
            mine["fall"].append((v, s["fall_ns"]))
        for edge in ("rise", "fall"):
            if len({v for v, _ in mine[edge]}) < 3:
                bad.append(f"eq7 {corner} {edge}: fewer than 3 points to fit")
                continue
            f = eq7_fit(mine[edge], CORNERS[corner].temp)
            bad += off(f"eq7 {corner} {edge} eta", eq[edge].get("eta"), f["eta"], ETA_REL)
            r2 = eq[edge].get("r2")
            if r2 is None or abs(r2 - f["r2"]) > R2_ABS:
                bad.append(f"eq7 {corner} {edge} R^2: report {r2}, bench {f['r2']:.4f} "
                           f"(tolerance {R2_ABS})")
    return bad


def compare_tau(rep: dict, sims: dict, cell: str = "lsup_lecc") -> list[str]:
    """tau_p of both mirrors: C_P against the bench's C within 5 %, the node's G within 5 %,
    the diode's gm within 5 % of the model's gm in the bench's own operating point and within
    GM_REL of the node's G (G also holds the diode's own gds, the output conductance of the
    cascoded pull-down MN2/MNC1/MN1 or MN5/MNC4/MN4, and MP2's or MP4's gate leakage), tau_p
    = C_P / gm within 5 % of the bench's C / gm; and the same for the sweep's chosen and
    smallest MP1 = MP3."""
    bad = []
    lecc = rep["lecc"]
    for m, tp in lecc["tau_p"].items():
        s = sims.get(("tau", cell, m, tp["corner"], vkey(tp["vddl"]), tp["w_um"]))
        where = f"tau_p {m}"
        if s is None:
            bad.append(f"{where}: not simulated by the bench")
            continue
        bad += off(f"{where} c_f", tp["c_f"], s["c_area"])
        bad += off(f"{where} g_node_s", tp["g_node_s"], s["g_node"])
        bad += off(f"{where} gm_s", tp["gm_s"], s["gm_model"])
        bad += off(f"{where} gm_s against the node's G", tp["gm_s"], s["g_node"], GM_REL)
        bad += off(f"{where} tau_s", tp["tau_s"], s["c_area"] / s["gm_model"])
        bad += off(f"{where} v_node", tp["v_node"], s["v_node"])
    sw = lecc["sweep"]
    corner, v = sw["tau_point"]
    small = min(r["w_um"] for r in sw["rows"])
    for r in sw["rows"]:
        if not (r["chosen"] or r["w_um"] == small):
            continue
        s = sims.get(("tau", cell, "HLECC", corner, vkey(v), r["w_um"]))
        where = f"sweep MP1=MP3 {r['w_um']} um"
        if s is None:
            bad.append(f"{where}: not simulated by the bench")
            continue
        bad += off(f"{where} c_ff", r["c_ff"], s["c_area"] * 1e15)
        bad += off(f"{where} gm_ns", r["gm_ns"], s["gm_model"] * 1e9)
        bad += off(f"{where} gm_ns against the node's G", r["gm_ns"], s["g_node"] * 1e9, GM_REL)
        bad += off(f"{where} tau_ns", r["tau_ns"], s["c_area"] / s["gm_model"] * 1e9)
    return bad


def compare_faults(rep: dict, sims: dict, cell: str = "lsup_lecc") -> list[str]:
    bad = []
    for name, f in rep["lecc"]["faults"].items():
        s = conv_sim(sims, cell, *FAULT_POINT, fault=name)
        if s is None:
            bad.append(f"fault {name}: not simulated by the bench")
        elif s["converts"] != bool(f["converts"]):
            bad.append(f"fault {name}: report {_says(f['converts'])}, bench "
                       f"{_says(s['converts'])} (bench X at the half periods' ends {s['x']})")
    return bad


def compare_iso(rep: dict, sims: dict) -> list[str]:
    """iso_and per corner: the supply is the corner's VDD; each truth-table row's X within
    10 % of VDD of what the bench's X is in the same (A, EN) state, and its ok as the bench's
    X against A & EN; truth_table_ok and clamp_ok as the bench finds them."""
    bad = []
    for corner, c in rep["corners"].items():
        vdd = CORNERS[corner].vdd
        if abs(c["supplies"]["VDD"] - vdd) > 1e-9:
            bad.append(f"iso {corner}: report VDD {c['supplies']['VDD']} V, corner {vdd} V")
        tt, cl = sims.get(("iso", corner, "table")), sims.get(("iso", corner, "clamp"))
        if tt is None or cl is None:
            bad.append(f"iso {corner}: not simulated by the bench")
            continue
        seen = {}
        for a, en, x in tt["states"]:
            seen.setdefault((a, en), []).append(x)
        good = {k: all(abs(x - (k[0] & k[1]) * vdd) <= SWING * vdd for x in xs)
                for k, xs in seen.items()}
        for i, row in enumerate(c["rows"]):
            k = (row["A"], row["EN"])
            if k not in seen:
                bad.append(f"iso {corner} row {i}: the bench has no state A={k[0]} EN={k[1]}")
                continue
            for x in seen[k]:
                if abs(row["X"] - x) > SWING * vdd:
                    bad.append(f"iso {corner} row {i} A={k[0]} EN={k[1]}: report X "
                               f"{row['X']} V, bench {x:.4g} V")
            if bool(row["ok"]) != good[k]:
                bad.append(f"iso {corner} row {i} A={k[0]} EN={k[1]}: report ok "
                           f"{row['ok']}, bench {good[k]}")
        if bool(c["truth_table_ok"]) != all(good.values()):
            bad.append(f"iso {corner} truth table: report {c['truth_table_ok']}, bench "
                       f"{all(good.values())}")
        held = cl["max"] <= SWING * vdd and cl["min"] >= -SWING * vdd and all(
            abs(x) <= SWING * vdd for _, _, x in cl["states"])
        if bool(c["clamp_ok"]) != held:
            bad.append(f"iso {corner} clamp: report {c['clamp_ok']}, bench X "
                       f"{cl['min']:.3g}..{cl['max']:.3g} V")
        lo, hi = c["clamp_extremes"]["X"]
        if (hi <= SWING * vdd and lo >= -SWING * vdd) != held:
            bad.append(f"iso {corner} clamp extremes: report X {lo:.3g}..{hi:.3g} V, bench "
                       f"{cl['min']:.3g}..{cl['max']:.3g} V")
    return bad


def compare_overshoot(rep: dict, sims: dict, cell: str = "lsup_lecc") -> list[str]:
    """Per corner, this cell's and the kit LevelUp's worst thick-oxide peak: the overshoot past
    VDDH (peak - VDDH) within OVER_REL and its time past VDDH within OVER_T_REL."""
    bad = []
    ov = rep.get("overshoot")
    if not ov:
        return [f"{cell}: the report has no overshoot table"]
    for corner, o in ov.items():
        for who in ("cell", "kit"):
            s = sims.get(("over", cell, corner, who))
            r = o[who]
            where = f"overshoot {corner} {who}"
            if s is None:
                bad.append(f"{where}: not simulated by the bench")
                continue
            vh = s["vddh"]
            if abs(r["limit"] - vh) > 1e-9:
                bad.append(f"{where}: report's limit {r['limit']} V, the corner's VDDH {vh} V")
            bad += off(f"{where} peak past VDDH", r["peak"] - vh, s["peak"] - vh, OVER_REL)
            bad += off(f"{where} time past VDDH (ns)", r.get("over_ns"), s["over_ns"],
                       OVER_T_REL)
    return bad
