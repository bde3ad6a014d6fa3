"""An ngspice bench of our own for the committed Liberty, written apart from pinch_shift.char.

It shares nothing with the characteriser but the kit models and the definitions the Liberty
file states (pinch_shift/views/liberty.py): its own deck, its own stimulus (a rise and fall of A
to put the latch in a state it reached by switching, then the measured rise and fall), its own
windows and step limit, ngspice's own `.meas` for every figure, and a DC operating point per
input state for leakage (the steady state by definition, where char averages a long hold).

Figures, keyed by the edge of X (the bench finds from the waveform whether X follows A):
  cell_rise / cell_fall      50 % A to 50 % X, ns
  rise_transition / fall_... 20-80 % of X, ns
  cap_A                      input charge over both edges / VDD, pF
  leak !A / leak A           VDD*I(VDD) + VDDH*I(VDDH) of the state, nW
  VDD/VDDH rise/fall_power   energy the supply delivers in the edge's window, less the static
                             power of the state before the X 50 % crossing and of the state
                             after it, less C_load*VDDH^2 on the VDDH rise, pJ
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from pinch_shift.corners import CORNERS, lib_name
from pinch_shift.views.liberty import Group, numbers, parse_liberty

REL = 0.05            # agreement: 5 % ...
ABS_NS = 0.002        # ... or 2 ps, for time figures only
# ... or, for leakage, what a transient can resolve at all: on lsup_xc_1 (A=1, slow_m40, about
# 0.07 pW) the characteriser's own hold bench gives 0.064-0.099 pW as only its time step moves
# (1-20 ns), and .op gives 0.062-0.071 pW as reltol moves; its other state (1.29 pW) repeats
# to 1.5 %.  A leakage figure below this agrees only to within it, and SHORTFALLS.md carries
# every figure whose agreement rests on it (tests/test_independent.py checks that).
LEAK_RES_NW = 5e-5
LEAK_FIGURES = ("leak !A", "leak A")
TIME_FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_FIGURES = tuple(f"{pg} {t}" for pg in ("VDD", "VDDH") for t in ("rise_power", "fall_power"))
FIGURES = TIME_FIGURES + ("cap_A", "leak !A", "leak A") + POWER_FIGURES

NODES = {"A": "ain", "X": "xout", "VDD": "vlo", "VDDH": "vhi", "VSS": "0"}
PRE_NS = 1.0          # A held low after the operating point before the first edge
WINDOW_NS = 15.0      # each edge's window, plus 10 ramps: X settles in ~2 ns at the slow corner
STEPS = 4000          # max steps per window (tmax = window / STEPS, ~4 ps)
SETTLE = 0.005        # X within 0.5 % of its rail at the end of every window


class BenchError(AssertionError):
    """The bench could not measure what it was asked (ngspice failed, X did not switch)."""


# --------------------------------------------------------------------------- Liberty side

def operating_point(lib: Group) -> dict:
    """VDD, VDDH, temperature from the library's own voltage_map / nom_temperature; the model
    section from the corners table, for the process word of the library's name."""
    vmap = {}
    for item in lib.items:
        if not isinstance(item, Group) and item[0] == "voltage_map":
            vmap[item[1][0]] = float(item[1][1])
    name = lib.args[0]
    m = re.fullmatch(r"pinch_shift_([a-z]+)_.*", name)
    if not m or "VDD" not in vmap or "VDDH" not in vmap:
        raise BenchError(f"library {name}: no process word or no voltage_map for VDD/VDDH")
    vdd, vddh = vmap["VDD"], vmap["VDDH"]
    temp = float(lib.attr("nom_temperature")[0])
    hits = [c for c in CORNERS.values() if c.process == m.group(1)
            and (c.vdd, c.vddh, c.temp) == (vdd, vddh, temp)]
    if len(hits) != 1:
        raise BenchError(f"library {name}: {m.group(1)} at {vdd} V / {vddh} V / {temp} C is "
                         f"no corner of pinch_shift.corners")
    if name != lib_name(m.group(1), vdd, vddh, temp):
        raise BenchError(f"library {name} does not name what it holds "
                         f"({lib_name(m.group(1), vdd, vddh, temp)})")
    return {"library": name, "section": hits[0].section, "vdd": vdd, "vddh": vddh,
            "temp": temp}


def _table(g: Group, i: int, j: int):
    """(index_1[i], index_2[j], value) of a table group."""
    rows = [numbers([r]) for r in g.attr("values", [])]
    return numbers(g.attr("index_1", []))[i], numbers(g.attr("index_2", []))[j], rows[i][j]


def middle_point(lib: Group, cell: str) -> tuple:
    """(i, j, slew ns, load pF) of the middle point of the cell's first timing table."""
    pin = lib.find("cell", cell).find("pin", "X")
    tab = next(g for t in pin.groups if t.kind == "timing" for g in t.groups
               if g.kind == "cell_rise")
    i1, i2 = numbers(tab.attr("index_1")), numbers(tab.attr("index_2"))
    i, j = len(i1) // 2, len(i2) // 2
    return i, j, i1[i], i2[j]


def liberty_figures(lib, cell: str, i: int, j: int) -> dict:
    """The committed figures at table point (i, j): {figure: value}, plus 'sense' (the
    timing_sense, which must agree with the function), 'point' (slew, load of every table
    read there) and 'op' (the operating point)."""
    if not isinstance(lib, Group):
        lib = parse_liberty(lib)
    c = lib.find("cell", cell)
    if c is None:
        raise BenchError(f"Liberty has no cell {cell}")
    out, points = {}, set()
    out["cap_A"] = float(c.find("pin", "A").attr("capacitance")[0])
    for g in c.groups:
        if g.kind == "leakage_power":
            out[f"leak {g.attr('when')[0]}"] = float(g.attr("value")[0])
    x = c.find("pin", "X")
    func = x.attr("function")[0].replace(" ", "")
    senses = set()
    for t in x.groups:
        if t.kind == "timing" and t.attr("related_pin")[0] == "A":
            senses.add(t.attr("timing_sense")[0])
            for g in t.groups:
                if g.kind in TIME_FIGURES:
                    s, ld, out[g.kind] = _table(g, i, j)
                    points.add((s, ld))
        elif t.kind == "internal_power" and t.attr("related_pin")[0] == "A":
            pg = t.attr("related_pg_pin")[0]
            for g in t.groups:
                if g.kind in ("rise_power", "fall_power"):
                    s, ld, out[f"{pg} {g.kind}"] = _table(g, i, j)
                    points.add((s, ld))
    fsense = {"A": "positive_unate", "!A": "negative_unate"}.get(func, f"function {func}")
    out["sense"] = senses.pop() if len(senses) == 1 and fsense in senses else \
        f"timing_sense {sorted(senses)} with function {func}"
    out["point"] = points
    out["op"] = operating_point(lib)
    return out


# --------------------------------------------------------------------------- comparison

def tolerance(figure: str, ref: float) -> float:
    floor = ABS_NS if figure in TIME_FIGURES else LEAK_RES_NW if figure in LEAK_FIGURES else 0.0
    return max(REL * abs(ref), floor)


def below_resolution(figure: str, ref: float, sim: float) -> bool:
    """Agreement that holds only by the leakage resolution, not by the 5 %."""
    return (figure in LEAK_FIGURES and agree(figure, ref, sim)
            and abs(sim - ref) > REL * abs(ref))


def agree(figure: str, ref: float, sim: float) -> bool:
    return abs(sim - ref) <= tolerance(figure, ref)


def compare(lib_figs: dict, sim: dict) -> list[str]:
    """What disagrees between the Liberty's figures and the bench's: [] when all agree."""
    bad = []
    op_l, op_s = lib_figs["op"], sim["op"]
    for k in ("vdd", "vddh", "temp", "section"):
        if op_l[k] != op_s[k]:
            bad.append(f"operating point {k}: Liberty {op_l[k]}, bench {op_s[k]}")
    if lib_figs["point"] != {(sim["slew"], sim["load"])}:
        bad.append(f"tables read at {sorted(lib_figs['point'])}, bench at "
                   f"{(sim['slew'], sim['load'])}")
    if lib_figs["sense"] != sim["sense"]:
        bad.append(f"sense: Liberty {lib_figs['sense']}, bench {sim['sense']}")
    for f in FIGURES:
        if f not in lib_figs:
            bad.append(f"{f}: not in the Liberty")
        elif not agree(f, lib_figs[f], sim[f]):
            bad.append(f"{f}: Liberty {lib_figs[f]:.6g}, bench {sim[f]:.6g} "
                       f"({pct(lib_figs[f], sim[f]):+.1f} %, tolerance "
                       f"{tolerance(f, lib_figs[f]):.3g})")
    return bad


def pct(ref: float, sim: float) -> float:
    return 100.0 * (sim - ref) / abs(ref) if ref else float("inf")


# --------------------------------------------------------------------------- decks

def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Port order of `.subckt cell ...` (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)", text, re.M | re.I)
    if not m:
        raise BenchError(f"{netlist}: no .subckt {cell}")
    ports = [p for p in m.group(1).split() if "=" not in p]
    if sorted(p.upper() for p in ports) != sorted(NODES):
        raise BenchError(f"{netlist}: {cell} ports {ports}, want {sorted(NODES)}")
    return ports


def _head(netlist: Path, cell: str, op: dict, vin: str) -> str:
    inst = " ".join(NODES[p.upper()] for p in subckt_ports(netlist, cell))
    return (f"* independent bench, {cell} at {op['library']}\n"
            f".lib cornerMOSlv.lib {op['section']}\n"
            f".lib cornerMOShv.lib {op['section']}\n"
            f".include {Path(netlist).resolve()}\n"
            f"Xcell {inst} {cell}\n"
            f"Vlo vlo 0 DC {op['vdd']:.6g}\n"
            f"Vhi vhi 0 DC {op['vddh']:.6g}\n"
            f"Vin ain 0 {vin}\n"
            f".temp {op['temp']:g}\n")


def timing_plan(slew_ns: float) -> dict:
    """Edge k of A starts at t[k] (ns): 0 rise, 1 fall (they put the latch where switching
    leaves it), 2 rise and 3 fall are measured.  A is a linear ramp whose 20-80 % is the
    slew."""
    ramp = slew_ns / 0.6
    w = WINDOW_NS + 10 * ramp
    t = [PRE_NS + k * w for k in range(4)]
    # a short tail after the last window, so a FIND at its end is inside the run
    return {"ramp": ramp, "window": w, "t": t, "stop": t[-1] + w + 0.1}


def timing_deck(netlist, cell, op, slew_ns, load_pf) -> tuple[str, dict]:
    p = timing_plan(slew_ns)
    vdd, vddh = op["vdd"], op["vddh"]
    pwl = [(0.0, 0.0)]
    for k, t in enumerate(p["t"]):
        lo, hi = (0.0, vdd) if k % 2 == 0 else (vdd, 0.0)
        pwl += [(t, lo), (t + p["ramp"], hi)]
    pwl.append((p["stop"], 0.0))
    vin = "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in pwl) + ")"
    m = []
    for k in (2, 3):
        t0, t1 = p["t"][k], p["t"][k] + p["window"]
        def at(node, lvl, v):
            return f"v({node}) VAL={lvl / 100 * v:.6g} TD={t0:.6g}n CROSS=1"
        # TRIG/TARG, not two WHENs: ngspice prints 6 digits, of the difference this way
        m.append(f".meas tran d_{k} TRIG {at('ain', 50, vdd)} TARG {at('xout', 50, vddh)}")
        m.append(f".meas tran tx_{k} TRIG {at('xout', 20, vddh)} TARG {at('xout', 80, vddh)}")
        m.append(f".meas tran ta_{k} TRIG {at('ain', 20, vdd)} TARG {at('ain', 80, vdd)}")
        m.append(f".meas tran x50_{k} WHEN v(xout)={0.5 * vddh:.6g} TD={t0:.6g}n CROSS=1")
        m.append(f".meas tran xb_{k} FIND v(xout) AT={t0:.6g}n")
        m.append(f".meas tran xe_{k} FIND v(xout) AT={t1:.6g}n")
        for src in ("vin", "vlo", "vhi"):
            m.append(f".meas tran q{src}_{k} INTEG i({src}) FROM={t0:.6g}n TO={t1:.6g}n")
    tmax = p["window"] / STEPS
    deck = (_head(netlist, cell, op, vin)
            + f"Cload xout 0 {load_pf:.6g}p\n"
            + ".options method=gear reltol=1e-4\n" + "\n".join(m) + "\n"
            + ".control\nset num_threads=1\n"
            + f"tran {tmax:.6g}n {p['stop']:.6g}n 0 {tmax:.6g}n\nquit\n.endc\n.end\n")
    return deck, p


def state_deck(netlist, cell, op, a_high: bool) -> str:
    """DC operating point with A held at a rail."""
    va = op["vdd"] if a_high else 0.0
    return (_head(netlist, cell, op, f"DC {va:.6g}")
            + ".control\nset num_threads=1\nop\n"
            + "print v(xout) i(vlo) i(vhi)\nquit\n.endc\n.end\n")


# --------------------------------------------------------------------------- running

def run_deck(deck: str, folder: Path) -> dict:
    """ngspice -b in its own folder (kit .spiceinit beside the deck, one thread); every
    `name = number` it prints."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    log = r.stdout + r.stderr
    (folder / "log.txt").write_text(log)
    vals = meas_values(log)
    if r.returncode != 0:
        raise BenchError(f"ngspice failed in {folder} (rc {r.returncode}): {log[-800:]}")
    return vals


def meas_values(log: str) -> dict:
    """{name: value} of every `name = number` line ngspice printed (.meas results, print)."""
    vals = {}
    for name, v in re.findall(r"^(\S+)\s*=\s*([-+0-9.eE]+)(?:\s|$)", log, re.M):
        try:
            vals[name.lower()] = float(v)
        except ValueError:
            pass
    return vals


def _need(vals: dict, names, folder) -> None:
    miss = [n for n in names if n not in vals]
    if miss:
        raise BenchError(f"{folder}: ngspice gave no {miss} (see log.txt)")


def state_figures(vals: dict, op: dict) -> dict:
    _need(vals, ("v(xout)", "i(vlo)", "i(vhi)"), "state bench")
    return {"x": vals["v(xout)"], "p_vdd": -op["vdd"] * vals["i(vlo)"],
            "p_vddh": -op["vddh"] * vals["i(vhi)"]}


def _rail(x: float, vddh: float):
    """1 / 0 for X at VDDH / VSS within SETTLE, None between."""
    if abs(x - vddh) <= SETTLE * vddh:
        return 1
    if abs(x) <= SETTLE * vddh:
        return 0
    return None


def timing_figures(vals: dict, plan: dict, op: dict, load_pf: float, states: dict) -> dict:
    """Figures of the two measured edges; ``states`` {0: A low, 1: A high} from state_figures
    (their static power comes out of the edge energies)."""
    names = [f"{p}_{k}" for k in (2, 3)
             for p in ("d", "tx", "ta", "x50", "xb", "xe", "qvin", "qvlo", "qvhi")]
    _need(vals, names, "timing bench")
    vdd, vddh = op["vdd"], op["vddh"]
    out, edges = {}, {}
    for k, a_after in ((2, 1), (3, 0)):
        before, after = _rail(vals[f"xb_{k}"], vddh), _rail(vals[f"xe_{k}"], vddh)
        if before is None or after is None or before == after:
            raise BenchError(f"edge {k} of A: X went {vals[f'xb_{k}']:.4f} -> "
                             f"{vals[f'xe_{k}']:.4f} V, not rail to rail within the window")
        ta = abs(vals[f"ta_{k}"]) * 1e9
        if abs(ta - 0.6 * plan["ramp"]) > 1e-3 * plan["ramp"]:
            raise BenchError(f"edge {k}: A's 20-80 % is {ta:.5f} ns, the ramp asks for "
                             f"{0.6 * plan['ramp']:.5f} ns")
        edges["rise" if after else "fall"] = (k, a_after, ta)
    if edges["rise"][1] == 1:
        out["sense"] = "positive_unate"
    else:
        out["sense"] = "negative_unate"
    for tag, (k, a_after, slew) in edges.items():
        t0 = plan["t"][k] * 1e-9
        x50 = vals[f"x50_{k}"]
        out[f"cell_{tag}"] = vals[f"d_{k}"] * 1e9
        out[f"{tag}_transition"] = abs(vals[f"tx_{k}"]) * 1e9
        out[f"slew_{tag}"] = slew
        w = plan["window"] * 1e-9
        old, new = states[1 - a_after], states[a_after]
        for pg, v, q in (("VDD", vdd, "qvlo"), ("VDDH", vddh, "qvhi")):
            key = "p_vdd" if pg == "VDD" else "p_vddh"
            static = old[key] * (x50 - t0) + new[key] * (t0 + w - x50)
            e = -v * vals[f"{q}_{k}"] - static
            if pg == "VDDH" and tag == "rise":
                e -= load_pf * 1e-12 * vddh ** 2
            out[f"{pg} {tag}_power"] = e * 1e12
    out["cap_A"] = 0.5 * (abs(vals["qvin_2"]) + abs(vals["qvin_3"])) / vdd * 1e12
    return out


def leakage_figures(states: dict, sense: str, vddh: float) -> dict:
    """leak !A / leak A (nW) of the DC states; X must sit at the rail the switching bench saw
    (an operating point half way between is no state of the cell)."""
    out = {}
    for a, st in states.items():
        want = a if sense == "positive_unate" else 1 - a
        if _rail(st["x"], vddh) != want:
            raise BenchError(f"DC state A={a}: X={st['x']:.4f} V, the switching bench "
                             f"left X at {want * vddh:g} V")
        out["leak A" if a else "leak !A"] = (st["p_vdd"] + st["p_vddh"]) * 1e9
    return out


def submit(pool, netlist, cell, lib_path, folder: Path):
    """Queue one library's benches on ``pool``; returns a function that waits for them and
    gives the bench's figures (same keys as liberty_figures)."""
    lib = parse_liberty(Path(lib_path).read_text())
    op = operating_point(lib)
    i, j, slew, load = middle_point(lib, cell)
    deck, plan = timing_deck(netlist, cell, op, slew, load)
    ft = pool.submit(run_deck, deck, folder / "timing")
    fs = {a: pool.submit(run_deck, state_deck(netlist, cell, op, bool(a)), folder / f"dc_a{a}")
          for a in (0, 1)}

    def result() -> dict:
        states = {a: state_figures(f.result(), op) for a, f in fs.items()}
        sim = timing_figures(ft.result(), plan, op, load, states)
        sim.update(leakage_figures(states, sim["sense"], op["vddh"]))
        sim.update(op=op, i=i, j=j, slew=slew, load=load,
                   static_nw={a: {k: v * 1e9 for k, v in st.items() if k != "x"}
                              for a, st in states.items()})
        return sim

    return result
