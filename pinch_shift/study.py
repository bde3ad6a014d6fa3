"""Schematic-level proof of a cell, read from its CDL alone (kit models, ngspice, one thread a
run): what a new circuit must show before it has a layout.

The bench is char's function check (``char.converts``): inputs from ideal sources on their own
supply, each output loaded by a minimum inverter on its own supply (thick oxide above the
thin-oxide limit), "converts" = every output within 10 % of its rail at the end of every half
period and the SOA check clean.  VDDL is applied as stated; VDDH and temperature follow the
corner (pinch_shift.corners).

For a level shifter (``*.KIND level_shifter``):
  * conversion at each (corner, VDDL, frequency) of ``FREQS``, with delays and thin-oxide
    SOA margin; the highest converting frequency per (corner, VDDL), bisected on log10 f by
    count (``FMAX``), then made safe (``confirm``): the points 5 %, 10 % ... below it convert;
  * the minimum VDDL that converts at ``MINV_FREQ``, bisected by count (``MINV``), then made
    safe: the points 1, 2 ... 5 mV above it convert;
  * Eq. 7 of Matsuzuka et al.: delay against VDDL from the minimum up to ``EQ7_TOP`` at each
    corner, ln(t) = a - VDDL / (eta kT/q) fitted per edge (``fit_eq7``), eta and R^2;
  * at ``TYP_POINT`` (typ, 0.4 V, 100 kHz): delays, energy per transition from each supply,
    static power per input state from a ``HOLD``-long hold transient.
For a cell with the LECC's named parts (``LECC``: mirrors MP1-MP2 / MP3-MP4, latch inputs VR
and VF, MN2's QB feedback): tau_p = C_P1 / g_mp1 of both mirrors at typ (``tau_p``), a sweep of
the MP1/MP3 width (``SWEEP_W``), and two schematic faults that must stop conversion (VR and VF
swapped at the latch inputs; MN2's gate cut from QB).
For an isolation cell (``*.KIND isolation EN``): the truth table at every corner, and the
clamp: the outputs stay at their clamp value while EN is off and the data inputs toggle.

``study(cdl, out_dir)`` writes ``<cell>.json``, ``<cell>.md`` (the schematic datasheet, with
the Eq. 7 plot ``<cell>_eq7.svg``); ``reports/`` holds the committed copies and CI compares.
"""
from __future__ import annotations

import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from . import PinchError
from . import char
from .corners import CORNERS, corner as _corner
from .netlist import Netlist, check_sizes, parse_cdl, require_spec

FREQS = (10e3, 100e3)            # Hz: the paper's measurement frequency and ten times it
FMAX = (1e4, 1e8, 8)             # Hz range and bisection count on log10 f (3.7 % steps)
MINV = (0.02, 0.62, 8)           # V range and bisection count of the minimum VDDL (2.3 mV):
                                 # near the limit the outcome is mixed over ~4 mV anyway
MINV_FREQ = 10e3
EQ7_TOP = 0.5                    # V: Eq. 7 points from the minimum VDDL up to here
EQ7_STEP = 0.025                 # V grid of those points
EQ7_MAX_POINTS = 6
TYP_POINT = ("typ", 0.4, 100e3)
HOLD = 200e-6                    # s per input state in the static-power hold
STEPS = 2000                     # max steps per half period of the conversion bench
SWEEP_W = (0.30, 0.40, 0.45, 0.60, 0.80)   # um, MP1 = MP3 widths of the tau_p sweep (from
                                           # the thick-oxide minimum W up)
OVERSHOOT_FREQ = 100e3           # Hz: the thick-oxide overshoot bench beside the kit's LevelUp
SWEEP_POINT = ("slow_m40", 0.3, MINV_FREQ)
SWEEP_NEAR = 0.05                # the chosen MP1/MP3 is "near" the smallest tau_p within 5 %
TAU_FREQ = 1e6                   # Hz: C_P1 = Im(Y)/w between the slow poles (VB's bias,
                                 # stiff only to pA, adds 0.05 fF below ~10 kHz) and the
                                 # node's own (1/(2 pi tau_p), ~150 MHz)
FMAX_CONFIRM = (1.05, 5, 3)      # fmax: 5 probes 5 % apart below it must convert (3 rounds)
MINV_CONFIRM = (0.001, 5, 3)     # min VDDL: 5 probes 1 mV apart above it must convert

K_B, Q_E = 1.380649e-23, 1.602176634e-19

# The paper's figures, context only (never a pass mark): Table III and Section III.
PAPER = {
    "sim_1p8": {"vddh": 1.8, "vddl": 0.4, "freq": 100e3, "energy_pj": 0.24,
                "static_nw": 0.15, "delay_ns": 21.4, "area_um2": 95.6,
                "what": "simulated after extraction, 0.18 um CMOS, VDDH 1.8 V"},
    "meas_3p3": {"vddh": 3.3, "vddl": 0.4, "freq": 10e3, "energy_pj": 7.19, "static_nw": 1.5,
                 "min_vddl": 0.16, "what": "measured, 0.18 um CMOS, VDDH 3.3 V"},
}

# The LECC's parts by the paper's names (Fig. 2): which mirror, its diode and output, the
# error state that makes it conduct (inputs and latch nodes), and the two schematic faults.
LECC = {
    "mirrors": {
        "HLECC": {"diode": "MP1", "out": "MP2", "node": "P1",
                  "state": {"A": 1, "QB": 1, "Q": 0}},
        "LLECC": {"diode": "MP3", "out": "MP4", "node": "P3",
                  "state": {"A": 0, "QB": 0, "Q": 1}},
    },
    "latch_inputs": ("VR", "VF"),
    "feedback": ("MN2", "QB"),
}


# What each cell is asked to show; a cell not named here gets every part its kind has.  The
# all-thin LECC is asked for its minimum VDDL only: its other figures come with its layout, and
# the full set would double the study's share of CI.
PARTS = ("conversion", "fmax", "min_vddl", "eq7", "typ", "overshoot", "lecc")
PLANS = {"lsup_lecc_lv": ("min_vddl",)}


class StudyError(PinchError):
    pass


def thermal_voltage(temp_c: float) -> float:
    return K_B * (temp_c + 273.15) / Q_E


# --------------------------------------------------------------------------- pure

def fit_eq7(points, temp_c: float) -> dict:
    """Least squares of Eq. 7's trend ln(t) = a - VDDL / (eta kT/q) over [(vddl, t)] (t > 0,
    any unit): a, slope (1/V), eta, R^2 and n.  Needs 3 VDDL values or more."""
    pts = [(float(v), float(t)) for v, t in points if t is not None and t > 0]
    if len({v for v, _ in pts}) < 3:
        raise StudyError(f"Eq. 7 fit needs 3 VDDL values or more, got {len(pts)} points")
    n = len(pts)
    xs = [v for v, _ in pts]
    ys = [math.log(t) for _, t in pts]
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    a = my - slope * mx
    ss_res = sum((y - a - slope * x) ** 2 for x, y in zip(xs, ys))
    ss_tot = sum((y - my) ** 2 for y in ys)
    r2 = 1.0 - ss_res / ss_tot if ss_tot > 0 else 1.0
    eta = -1.0 / (slope * thermal_voltage(temp_c)) if slope < 0 else math.inf
    return {"a": a, "slope_per_v": slope, "eta": eta, "r2": r2, "n": n}


def eq7_grid(vmin: float, top: float = EQ7_TOP, step: float = EQ7_STEP,
             most: int = EQ7_MAX_POINTS) -> list[float]:
    """VDDL points from the first grid value at or above ``vmin`` up to ``top``, thinned to at
    most ``most`` (the end points kept)."""
    first = math.ceil(round(vmin / step, 9)) * step
    pts = [round(first + k * step, 6) for k in range(int(round((top - first) / step)) + 1)
           if first + k * step <= top + 1e-9]
    if len(pts) > most:
        idx = sorted({round(k * (len(pts) - 1) / (most - 1)) for k in range(most)})
        pts = [pts[i] for i in idx]
    return pts


def log_bisect(pred, f_lo: float, f_hi: float, iterations: int):
    """Highest f in [f_lo, f_hi] with pred(f), bisected on log10 f by count (pred assumed
    true below a threshold).  Returns (f or None, [(f, ok)])."""
    x, hist = char.bisect(lambda x: pred(10 ** -x), -math.log10(f_hi), -math.log10(f_lo),
                          iterations)
    return (None if x is None else 10 ** -x), [(10 ** -v, ok) for v, ok in hist]


def confirm(pred, x, safer, n: int, rounds: int):
    """Make a bisected limit ``x`` safe against a mixed band: the ``n`` points ``safer(x)``,
    ``safer(safer(x))``, ... must all pass; past a failing one, the limit moves to the next
    point that passes beyond it and is probed again, at most ``rounds`` times.  Near these
    limits the delay is about the half period and the outcome flips with the step count or
    with the state the last period left (seen: fmax at ss -40 C 0.3 V mixed over 10 %).
    Returns (safe limit or None, [(x, ok)])."""
    hist = []
    for _ in range(rounds):
        pts, p = [], x
        for _ in range(n):
            p = safer(p)
            pts.append(p)
        res = [(q, bool(pred(q))) for q in pts]
        hist += res
        fails = [i for i, (_, ok) in enumerate(res) if not ok]
        if not fails:
            return x, hist
        nxt = [q for i, (q, ok) in enumerate(res) if ok and i > max(fails)]
        if nxt:
            x = nxt[0]
            continue
        x = safer(res[-1][0])
        ok = bool(pred(x))
        hist.append((x, ok))
        if not ok:
            return None, hist
    return None, hist


def swap_gate_nets(nl: Netlist, a: str, b: str) -> Netlist:
    """The netlist with every gate on net ``a`` moved to ``b`` and every gate on ``b`` to
    ``a`` (inputs of whatever the two nets drive swapped)."""
    nets = {d.g for d in nl.devices}
    for n in (a, b):
        if n not in nets:
            raise StudyError(f"{nl.name}: no gate on net {n}")
    sw = {a: b, b: a}
    return replace(nl, devices=tuple(replace(d, g=sw.get(d.g, d.g)) for d in nl.devices))


def cut_gate(nl: Netlist, device: str, net: str, to: str | None = None) -> Netlist:
    """The netlist with ``device``'s gate taken off ``net``: onto ``to``, or a net of its own.
    A gate left floating has no DC solution in SPICE (ngspice picks whatever its gmin
    stepping leaves), so the study puts a cut gate on the ground pin: the poly discharged to
    the substrate it sits over."""
    d = nl.device(device)
    if d.g != net:
        raise StudyError(f"{nl.name}: {device}'s gate is on {d.g}, not {net}")
    cut = to or f"{device}_G_CUT"
    return replace(nl, devices=tuple(replace(x, g=cut) if x.name == device else x
                                     for x in nl.devices))


def resize(nl: Netlist, widths: dict) -> Netlist:
    """The netlist with devices resized: {device: W um}; a size below the kit's minimum stops."""
    for n in widths:
        nl.device(n)
    devs = tuple(replace(d, w=round(widths[d.name], 4)) if d.name in widths else d
                 for d in nl.devices)
    check_sizes(devs, f"{nl.name} resized")
    return replace(nl, devices=devs)


def near_smallest(rows, near: float = SWEEP_NEAR) -> tuple[bool, float, float]:
    """Is the chosen row's tau_p within ``near`` of the smallest tau_p of the rows that convert?
    Returns (ok, chosen tau, smallest tau); a chosen size that does not convert is not ok."""
    conv = [r for r in rows if r["converts"]]
    chosen = [r for r in rows if r["chosen"]]
    if len(chosen) != 1:
        raise StudyError(f"the sweep needs exactly one chosen row, has {len(chosen)}")
    c = chosen[0]
    if not conv or not c["converts"]:
        return False, c["tau_ns"], min((r["tau_ns"] for r in conv), default=math.nan)
    best = min(r["tau_ns"] for r in conv)
    return c["tau_ns"] <= best * (1 + near), c["tau_ns"], best


def has_lecc(nl: Netlist) -> bool:
    names = {d.name for d in nl.devices}
    nets = set(nl.nets)
    need = {m[k] for m in LECC["mirrors"].values() for k in ("diode", "out")}
    return need <= names and LECC["feedback"][0] in names and set(LECC["latch_inputs"]) <= nets


# --------------------------------------------------------------------------- netlist text

def dut_of(nl: Netlist) -> char.Dut:
    spec = require_spec(nl, "the study")
    return char.load_dut(char.spice_text(nl), nl.name, spec=spec)


# --------------------------------------------------------------------------- benches

def conversion(dut, corner, vddl, vddh, freq, runner) -> dict:
    ok, det = char.converts(dut, corner, vddl, vddh, half_period=0.5 / freq, load="inverter",
                            steps=STEPS, runner=runner)
    so = det.get("soa") or {}
    thin = so.get("thin") or {}
    tp = so.get("thick_peak") or {}
    d = det["delay_ns"]
    return {"ok": bool(ok), "rise_ns": _last(d["rise"]), "fall_ns": _last(d["fall"]),
            "thin_margin": thin.get("margin"), "thin_device": thin.get("device"),
            "thick_peak": tp.get("peak"), "thick_peak_device": tp.get("device"),
            "reason": det["reason"], "energy_pj": det["energy_pj"], "det": det}


def _last(xs):
    """The last measured delay of an edge (the first may start from the power-up state)."""
    xs = [x for x in xs if x is not None]
    return xs[-1] if xs else None


def fmax(dut, corner, vddl, vddh, runner):
    """(safe f max or None, bisection history, confirmation history)."""
    def pred(f):
        return conversion(dut, corner, vddl, vddh, f, runner)["ok"]
    f, hist = log_bisect(pred, FMAX[0], FMAX[1], FMAX[2])
    if f is None:
        return None, hist, []
    r, n, rounds = FMAX_CONFIRM
    safe, conf = confirm(pred, f, lambda x: x / r, n, rounds)
    return safe, hist, conf


def min_vddl(dut, corner, vddh, runner):
    """(safe min VDDL or None, bisection history, confirmation history)."""
    def pred(v):
        return conversion(dut, corner, v, vddh, MINV_FREQ, runner)["ok"]
    v, hist = char.min_vddl(dut, corner, vddh, MINV[0], MINV[1], MINV[2], runner=runner,
                            half_period=0.5 / MINV_FREQ, load="inverter", steps=STEPS)
    if v is None:
        return None, hist, []
    step, n, rounds = MINV_CONFIRM
    safe, conf = confirm(pred, v, lambda x: round(x + step, 6), n, rounds)
    return safe, hist, conf


def typ_figures(dut, runner, corner=TYP_POINT[0], vddl=TYP_POINT[1], freq=TYP_POINT[2],
                vddh=None) -> dict:
    """Delays, energy per transition from each supply, static power per input state."""
    c = _corner(corner)
    spec = dut.spec
    vddh = vddh if vddh is not None else c.supply(spec.power[spec.output_supply])
    r = conversion(dut, c, vddl, vddh, freq, runner)
    if not r["ok"]:
        raise StudyError(f"{dut.name} does not convert at {c.name} {vddl} V {freq:g} Hz: "
                         + r["reason"])
    # half periods 1..4 each hold one transition (rise, fall, rise, fall); take the second
    # pair, the first rise starts from the power-up state
    e = r["energy_pj"]
    per = {"rise": e[3], "fall": e[4]}
    lk = char.leakage(dut, c, vddl, vddh, hold=HOLD, runner=runner)
    static = {s["when"]: {"total_nw": s["value"], **{k: s[k] for k in spec.power}}
              for s in lk["states"]}
    mean_static_w = lk["mean_nw"] * 1e-9
    energy = {}
    for edge, ep in per.items():
        tot = sum(ep.values())
        energy[edge] = {"total_pj": tot, **{f"{k}_pj": v for k, v in ep.items()},
                        "dynamic_pj": tot - mean_static_w * 0.5 / freq * 1e12}
    return {"corner": c.name, "vddl": vddl, "vddh": vddh, "freq_hz": freq,
            "rise_ns": r["rise_ns"], "fall_ns": r["fall_ns"], "energy": energy,
            "energy_per_transition_pj": 0.5 * (energy["rise"]["total_pj"]
                                               + energy["fall"]["total_pj"]),
            "static": static, "static_mean_nw": lk["mean_nw"], "hold_s": HOLD}


TAU_POINT = ("typ", 0.3)         # tau_p: the sub-threshold input of Eq. 7


def tau_p(nl: Netlist, mirror: str, corner=TAU_POINT[0], vddl=TAU_POINT[1], vddh=None,
          runner=None) -> dict:
    """tau_p = C_P / g_m of one LECC mirror at the switching moment: the error state of
    ``LECC['mirrors'][mirror]`` held (the input at its level, the latch nodes forced to the
    state they have before the latch flips), g_m of the diode from the simulator's operating
    point, C_P = Im(Y)/w of the diode node at ``TAU_FREQ`` (a 1 A AC current into it)."""
    m = LECC["mirrors"][mirror]
    spec = require_spec(nl, "tau_p")
    c = _corner(corner)
    vh = vddh if vddh is not None else c.supply(spec.power[spec.output_supply])
    runner = runner or char.default_runner()
    sup = char.bench_supplies(spec, c, vddl, vh)
    dev = nl.device(m["diode"])
    node = {p: p.lower() for p in nl.ports}
    node.update({g: "0" for g in spec.ground})
    forced = [f"VP_{q} {node[q]} 0 {v:.6g}" for q, v in sup.items()]
    for net, val in m["state"].items():
        if net in spec.inputs:
            forced.append(f"VF_{net} {node[net]} 0 {val * char.rail_of(spec, sup, net):.6g}")
        else:
            forced.append(f"VF_{net} xdut_{net.lower()} 0 {val * vh:.6g}")
    # flat netlist so that internal nets can be forced and the AC source reach the node
    flat = []
    for d in nl.devices:
        nets = [node.get(n, f"xdut_{n.lower()}") for n in (d.d, d.g, d.s, d.b)]
        flat.append(f"X{d.name} {' '.join(nets)} {d.model} w={d.w:.4f}u l={d.l:.4f}u "
                    f"ng={d.ng} m={d.m}")
    p = f"xdut_{m['node'].lower()}"
    opv = f"@n.x{dev.name.lower()}.n{dev.model}[gm]"
    deck = f"""* pinch-shift tau_p {nl.name} {mirror} {c.name}
.lib cornerMOSlv.lib {c.section}
.lib cornerMOShv.lib {c.section}
{chr(10).join(flat)}
{chr(10).join(forced)}
IAC 0 {p} DC 0 AC 1
{char.OPTIONS}
.temp {c.temp:g}
.control
set num_threads=1
op
let gmx = {opv}
let vnode = v({p})
ac dec 1 {TAU_FREQ:g} {TAU_FREQ * 100:g}
let yr = real(1/v({p}))
let yi = imag(1/v({p}))
let g1 = yr*0 + op1.gmx
let vp = yr*0 + op1.vnode
set wr_singlescale
set wr_vecnames
wrdata out.txt yr yi g1 vp
quit
.endc
.end
"""
    d = runner.run(deck, ["yr", "yi", "gm", "vp"])
    f = d["time"][0]
    cap = d["yi"][0] / (2 * math.pi * f)
    gm = d["gm"][0]
    return {"mirror": mirror, "diode": m["diode"], "node": m["node"], "corner": c.name,
            "vddl": vddl, "vddh": vh, "gm_s": gm, "c_f": cap, "tau_s": cap / gm,
            "g_node_s": d["yr"][0], "v_node": d["vp"][0], "w_um": dev.w}


# --------------------------------------------------------------------------- plans

def _par(fn, items):
    with ThreadPoolExecutor(max_workers=max(1, len(items))) as ex:
        return list(ex.map(fn, items))


def study_level_shifter(nl: Netlist, corners, vddls, runner, progress,
                        parts=PARTS) -> dict:
    dut = dut_of(nl)
    spec = dut.spec
    out_nom = spec.power[spec.output_supply]
    res = {"corners": {}, "parts": list(parts)}

    def per_corner(c):
        vh = c.supply(out_nom)
        r = {"vddh": vh}
        if "conversion" in parts:
            convert_table(c, vh, r)
        if "fmax" in parts:
            fmax_table(c, vh, r)
        if "min_vddl" in parts:
            min_vddl_figure(c, vh, r)
        if "eq7" in parts and r.get("min_vddl") is not None and r["min_vddl"] <= EQ7_TOP:
            r["eq7"] = eq7_figure(c, vh, r["min_vddl"])
        if "conversion" in parts:
            margins = [x["thin_margin"] for vv in r["conversion"].values()
                       for x in vv.values() if x["ok"] and x["thin_margin"] is not None]
            r["thin_margin_worst"] = min(margins) if margins else None
        return c.name, r

    def convert_table(c, vh, r):
        r["conversion"] = {}

        def conv(job):
            v, f = job
            return (v, f), conversion(dut, c, v, vh, f, runner)
        for (v, f), x in _par(conv, [(v, f) for v in vddls for f in FREQS]):
            x.pop("det")
            x.pop("energy_pj")
            r["conversion"].setdefault(f"{v:g}", {})[f"{f:g}"] = x
            progress(f"  {c.name}: VDDL {v:g} V at {f / 1e3:g} kHz: "
                     + ("converts, rise %.1f ns, fall %.1f ns" % (x["rise_ns"], x["fall_ns"])
                        if x["ok"] else "FAILS (%s)" % x["reason"].split("; ")[0]))

    def fmax_table(c, vh, r):
        r["fmax_hz"], r["fmax_history"], r["fmax_confirm"] = {}, {}, {}
        for v in vddls:
            fm, hist, conf = fmax(dut, c, v, vh, runner)
            r["fmax_hz"][f"{v:g}"] = fm
            r["fmax_history"][f"{v:g}"] = hist
            r["fmax_confirm"][f"{v:g}"] = conf
            progress(f"  {c.name}: VDDL {v:g} V: highest converting frequency "
                     + (f"{fm / 1e3:.4g} kHz" if fm else "none"))

    def min_vddl_figure(c, vh, r):
        vmin, hist, conf = min_vddl(dut, c, vh, runner)
        r["min_vddl"] = vmin
        r["min_vddl_history"] = hist
        r["min_vddl_confirm"] = conf
        r["min_vddl_resolution"] = (MINV[1] - MINV[0]) / 2 ** MINV[2]
        r["min_vddl_bracket_ok"] = char.bracket_ok(hist, r["min_vddl_resolution"])
        progress(f"  {c.name}: min VDDL at {MINV_FREQ / 1e3:g} kHz: "
                 + (f"{vmin:.4f} V" if vmin is not None else "none"))

    def eq7_figure(c, vh, vmin):
        def pt(v):
            return v, conversion(dut, c, v, vh, MINV_FREQ, runner)
        pts = [(v, x["rise_ns"], x["fall_ns"]) for v, x in _par(pt, eq7_grid(vmin))
               if x["ok"]]
        eq = {"points": pts}
        for k, edge in ((1, "rise"), (2, "fall")):
            try:
                eq[edge] = fit_eq7([(p[0], p[k]) for p in pts], c.temp)
            except StudyError as e:
                eq[edge] = {"error": str(e)}
        progress(f"  {c.name}: Eq. 7 over {len(pts)} points: eta rise "
                 f"{eq['rise'].get('eta', float('nan')):.3g} (R2 "
                 f"{eq['rise'].get('r2', float('nan')):.4f}), fall "
                 f"{eq['fall'].get('eta', float('nan')):.3g}")
        return eq

    res["corners"] = dict(_par(per_corner, corners))
    if "typ" in parts and TYP_POINT[0] in [c.name for c in corners]:
        res["typ_figures"] = typ_figures(dut, runner)
        t = res["typ_figures"]
        progress(f"  typ {TYP_POINT[1]} V -> {t['vddh']} V at {TYP_POINT[2] / 1e3:g} kHz: rise "
                 f"{t['rise_ns']:.2f} ns, fall {t['fall_ns']:.2f} ns, "
                 f"{t['energy_per_transition_pj']:.4g} pJ/transition, static "
                 f"{t['static_mean_nw']:.4g} nW")
    if "overshoot" in parts:
        res["overshoot"] = overshoot_beside_kit(nl, corners, runner, progress)
    if "lecc" in parts and has_lecc(nl):
        res["lecc"] = study_lecc(nl, runner, progress)
    return res


def overshoot_beside_kit(nl: Netlist, corners, runner, progress) -> dict:
    """{corner: {"vddl", "freq_hz", "cell": peak, "kit": peak}}: the worst thick-oxide
    instantaneous peak (device, quantity, V, time past VDDH) of this cell and of the kit's
    sg13g2_LevelUp in the study's conversion bench, at the kit cell's input supply
    (kitref.BENCH_VDDL) and OVERSHOOT_FREQ."""
    from .kitref import BENCH_VDDL, levelup
    from .soa import overshoot_text
    duts = {"cell": dut_of(nl), "kit": dut_of(levelup())}

    def one(job):
        c, who = job
        d = duts[who]
        x = conversion(d, c, BENCH_VDDL, c.supply(d.spec.power[d.spec.output_supply]),
                       OVERSHOOT_FREQ, runner)
        return (c.name, who), char.thick_overshoot(x["ok"], x["det"])
    out: dict = {}
    for (c, who), r in _par(one, [(c, w) for c in corners for w in duts]):
        out.setdefault(c, {"vddl": BENCH_VDDL, "freq_hz": OVERSHOOT_FREQ})[who] = r
    for c, o in out.items():
        progress(overshoot_text(c, o))
    return out


def study_lecc(nl: Netlist, runner, progress) -> dict:
    spec = require_spec(nl, "the LECC study")
    out_nom = spec.power[spec.output_supply]
    res = {"tau_p": {m: tau_p(nl, m, runner=runner) for m in LECC["mirrors"]}}
    for m, t in res["tau_p"].items():
        progress(f"  tau_p {m} ({t['diode']}): C {t['c_f'] * 1e15:.3f} fF / gm "
                 f"{t['gm_s'] * 1e9:.3f} nS = {t['tau_s'] * 1e9:.3f} ns")
    sc, sv, sf = SWEEP_POINT
    c = _corner(sc)
    vh = c.supply(out_nom)
    chosen = nl.device(LECC["mirrors"]["HLECC"]["diode"]).w

    def one(w):
        v = resize(nl, {LECC["mirrors"][m]["diode"]: w for m in LECC["mirrors"]})
        t = tau_p(v, "HLECC", runner=runner)
        x = conversion(dut_of(v), c, sv, vh, sf, runner)
        return {"w_um": w, "tau_ns": t["tau_s"] * 1e9, "c_ff": t["c_f"] * 1e15,
                "gm_ns": t["gm_s"] * 1e9, "converts": x["ok"], "rise_ns": x["rise_ns"],
                "fall_ns": x["fall_ns"], "chosen": abs(w - chosen) < 1e-9}
    ws = sorted(set(SWEEP_W) | {chosen})
    rows = _par(one, ws)
    ok, tc_, best = near_smallest(rows)
    res["sweep"] = {"corner": c.name, "vddl": sv, "freq_hz": sf, "rows": rows,
                    "tau_point": list(TAU_POINT), "chosen_near_smallest": ok,
                    "chosen_tau_ns": tc_, "smallest_tau_ns": best, "near": SWEEP_NEAR}
    for row in res["sweep"]["rows"]:
        progress(f"  sweep MP1=MP3 {row['w_um']:.2f} um: tau_p {row['tau_ns']:.3f} ns, "
                 f"{c.name} {sv} V {'converts' if row['converts'] else 'FAILS'}"
                 + (" (chosen)" if row["chosen"] else ""))
    a, b = LECC["latch_inputs"]
    dev, net = LECC["feedback"]
    faults = {"vr_vf_swapped": swap_gate_nets(nl, a, b),
              "mn2_gate_cut": cut_gate(nl, dev, net, to=spec.related_ground)}
    tc = _corner("typ")

    def fault(item):
        name, fnl = item
        x = conversion(dut_of(fnl), tc, 0.4, tc.supply(out_nom), MINV_FREQ, runner)
        return name, {"converts": x["ok"], "reason": x["reason"]}
    res["faults"] = dict(_par(fault, list(faults.items())))
    for name, f in res["faults"].items():
        progress(f"  fault {name}: {'still converts (NOT caught)' if f['converts'] else 'does not convert (caught)'}")
    return res


def study_isolation(nl: Netlist, corners, runner, progress) -> dict:
    dut = dut_of(nl)
    spec = dut.spec
    en = spec.enable
    data = [q for q in spec.inputs if q != en]
    res = {"corners": {}}

    def per_corner(c):
        sup = {p: c.supply(v) for p, v in spec.power.items()}
        ok, det = char.converts(dut, c, supplies=sup, load="inverter", steps=STEPS,
                                runner=runner, vddl=None, vddh=None)
        clamp_vecs = [{en: 0, **{q: k % 2 for q in data}} for k in range(5)]
        ok2, det2 = char.converts(dut, c, supplies=sup, load="inverter", steps=STEPS,
                                  runner=runner, vectors=clamp_vecs, vddl=None, vddh=None)
        clamp = spec.evaluate({en: 0, **{q: 0 for q in data}})
        held = True
        for o in spec.outputs:
            rail = sup[spec.related[o]]
            lo, hi = det2["extremes"][o]
            held &= (hi <= char.SWING * rail) if clamp[o] == 0 else (lo >= (1 - char.SWING) * rail)
        rows = [{k: v for k, v in row.items() if k != "t"} for row in det["checks"]]
        return c.name, {"supplies": sup, "truth_table_ok": bool(ok), "rows": rows,
                        "reason": det["reason"], "clamp_ok": bool(ok2 and held),
                        "clamp_extremes": det2["extremes"], "clamp_reason": det2["reason"]}
    res["corners"] = dict(_par(per_corner, corners))
    for name, r in res["corners"].items():
        progress(f"  {name}: truth table {'ok' if r['truth_table_ok'] else 'FAILS'}, clamp "
                 f"{'holds' if r['clamp_ok'] else 'FAILS'}")
    return res


def study(cdl, corners=tuple(CORNERS), vddls=(0.4, 0.3), out_dir=None, progress=print,
          runner=None) -> dict:
    """Prove the cell of ``cdl`` at schematic level; write <out_dir>/<cell>.json/.md/_eq7.svg
    when ``out_dir`` is given.  Returns the result dict."""
    t0 = time.monotonic()
    nl = parse_cdl(cdl)
    spec = require_spec(nl, "the study")
    cs = [_corner(c) for c in corners]
    runner = runner or char.default_runner()
    runs0, retries0 = runner.count, runner.retries
    progress(f"{nl.name}: schematic {cdl}, {len(nl.devices)} devices, kind {spec.kind}, "
             f"corners {', '.join(c.name for c in cs)}, {runner.workers} ngspice workers")
    res = {"cell": nl.name, "source": _shown(cdl), "netlist": "schematic", "load": "inverter",
           "kind": spec.kind, "devices": len(nl.devices),
           "device_counts": _counts(nl)}
    if spec.kind == "level_shifter":
        res.update(study_level_shifter(nl, cs, list(vddls), runner, progress,
                                       PLANS.get(nl.name, PARTS)))
    elif spec.kind == "isolation":
        res.update(study_isolation(nl, cs, runner, progress))
    else:
        raise StudyError(f"{nl.name}: no study for kind {spec.kind}")
    res["runs"] = runner.count - runs0
    res["retries"] = runner.retries - retries0
    res["seconds"] = round(time.monotonic() - t0, 1)
    progress(f"{nl.name}: done, {res['runs']} ngspice runs ({res['retries']} re-run after an "
             f"abort), {res['seconds']} s")
    if out_dir is not None:
        from .views.report import write_report
        write_report(res, Path(out_dir))
    return res


def _shown(path) -> str:
    """A source path as the report shows it: relative to the repository when inside it."""
    p = Path(path).resolve()
    try:
        return str(p.relative_to(char.REPO))
    except ValueError:
        return str(path)


def _counts(nl: Netlist) -> dict:
    out: dict = {}
    for d in nl.devices:
        out[d.model] = out.get(d.model, 0) + 1
    return dict(sorted(out.items()))

