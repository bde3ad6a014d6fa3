"""Safe operating area of every MOSFET in a transient bench.

A cell can "convert" while a device in it sees more than its oxide allows, so every bench
records, per MOSFET, the peak |Vgs|, |Vgd|, |Vds|, |Vgb|, |Vdb| and |Vsb| over the run and
judges them against:

* thin oxide (sg13_lv_*): the ``*_MAX`` parameters the kit's model card gives the device's
  model (``VGS_MAX`` ... ``VSB_MAX`` in ``sg13g2_moslv_parm.lib``), read from the kit at run
  time (the file the device's ``.subckt`` includes, the model its instance line names), on the
  instantaneous peak over every sample of the run;
* thick oxide (sg13_hv_*): the VDDH applied at the corner, on the settled terminal voltages:
  the bench's own check instants, where every node has come to rest.  This is the project's
  limit; docs/CONVENTIONS.md ("Safe operating area") gives its source (the SG13G2 Process
  Specification's thick-oxide maximum) and why the hv model cards' 3.0 V is not used.

Why thick oxide is judged settled: a node switching rail to rail overshoots its rail through
the gate-drain capacitance of the device that drives it (Miller kick), by millivolts on X and
by 0.2 V on lsup_xc's latch node Q when AN falls.  A latch that flips does not keep its
instantaneous peaks at or below its own supply (the kit's sg13g2_LevelUp passes VDDH by 0.33-0.40 V
in our bench: pinch_shift/kitref.py, reports/lsup_lecc.md),
and the specification gives its thick-oxide limit as a maximum with no transient allowance.
The instantaneous thick-oxide peaks are recorded and reported (``thick_peak``, with the time
past VDDH), never gated.

``check(devices, waves, vddh, settled, times)`` is pure: terminal nets of each device, the node
waveforms, the indices of the settled samples and the sample times; it returns the worst device
and its margin (limit - peak, V; negative is a violation).  The worst thick-oxide instantaneous
peak also carries how long that terminal pair stays past VDDH (``over_ns``: the longest single
excursion, its crossings interpolated between samples), the figure the datasheets report.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from . import PinchError
from .netlist import joined_lines
from .kit import ngspice_models

# a limit is passed when the peak exceeds it by more than the simulator resolves (the benches
# run at reltol 1e-4): a node resting on VDDH reads 3.3000001 V, which is not an overstress
RESOLUTION = 1e-4

QUANTITIES = ("vgs", "vgd", "vds", "vgb", "vdb", "vsb")
_PAIRS = {"vgs": ("g", "s"), "vgd": ("g", "d"), "vds": ("d", "s"), "vgb": ("g", "b"),
          "vdb": ("d", "b"), "vsb": ("s", "b")}


class SoaError(PinchError):
    """The kit's model files do not give the limits of a device (message may start 'nokit')."""


@dataclass(frozen=True)
class Mosfet:
    name: str
    model: str          # sg13_lv_nmos, sg13_hv_pmos, ...
    d: str
    g: str
    s: str
    b: str

    @property
    def thin(self) -> bool:
        return "_lv_" in self.model


@dataclass
class SoaResult:
    ok: bool
    device: str = ""          # worst device (smallest margin)
    model: str = ""
    quantity: str = ""        # vgs, vds, ...
    peak: float = 0.0         # V
    limit: float = 0.0        # V
    margin: float = float("inf")   # limit - peak, V
    thin: dict = field(default_factory=dict)        # worst thin-oxide device (peaks)
    thick: dict = field(default_factory=dict)       # worst thick-oxide device (settled)
    thick_peak: dict = field(default_factory=dict)  # worst thick-oxide instantaneous peak
    violations: list = field(default_factory=list)  # "MN1 vds 3.41 V > 3.30 V"

    def as_dict(self) -> dict:
        return {"ok": self.ok, "device": self.device, "model": self.model,
                "quantity": self.quantity, "peak": round(self.peak, 4),
                "limit": round(self.limit, 4), "margin": round(self.margin, 4),
                "thin": self.thin, "thick": self.thick, "thick_peak": self.thick_peak,
                "violations": self.violations[:8]}


def _models_dir() -> Path:
    try:
        return ngspice_models()
    except PinchError as e:
        raise SoaError(str(e)) from None


def _join(text: str) -> list[str]:
    return [s.strip() for s in joined_lines(text) if s.strip() and not s.lstrip().startswith("*")]


@lru_cache(maxsize=None)
def model_limits(device: str, models_dir: str | None = None) -> dict:
    """{quantity: V} of a thin-oxide device from the kit's model card.

    The device's ``.subckt`` (in one of the kit's ``*_mod.lib``) includes a parameter file and
    instantiates a compact model; that model's card carries ``VGS_MAX`` ... ``VSB_MAX``."""
    d = Path(models_dir) if models_dir else _models_dir()
    for lib in sorted(d.glob("*_mod.lib")):
        lines = _join(lib.read_text(errors="replace"))
        start = next((i for i, s in enumerate(lines)
                      if re.match(rf"\.subckt\s+{re.escape(device)}\s", s, re.I)), None)
        if start is None:
            continue
        inc, model = None, None
        for s in lines[start + 1:]:
            if s.lower().startswith(".ends"):
                break
            m = re.match(r"\.include\s+(\S+)", s, re.I)
            if m and inc is None:
                inc = m.group(1).strip("'\"")
            f = s.split()
            if model is None and f[0][0] in "nN" and len(f) >= 6:
                model = f[5]
        if not inc or not model:
            raise SoaError(f"{lib}: subckt {device} names no parameter file or model")
        parm = (lib.parent / inc)
        for s in _join(parm.read_text(errors="replace")):
            if re.match(rf"\.model\s+{re.escape(model)}\s", s, re.I):
                vals = dict(re.findall(r"\b(V[GDS][SDB]_MAX)\s*=\s*([-\d.eE+]+)", s))
                out = {q: float(vals[f"{q.upper()}_MAX"]) for q in QUANTITIES
                       if f"{q.upper()}_MAX" in vals}
                if len(out) != len(QUANTITIES):
                    raise SoaError(f"{parm}: model {model} lacks "
                                   f"{[q.upper() + '_MAX' for q in QUANTITIES if q not in out]}")
                return out
        raise SoaError(f"{parm}: no .model {model}")
    raise SoaError(f"nokit: no .subckt {device} in {d}/*_mod.lib")


def limits(dev: Mosfet, vddh: float) -> dict:
    if dev.thin:
        return model_limits(dev.model)
    return {q: float(vddh) for q in QUANTITIES}


def peaks(dev: Mosfet, waves: dict) -> dict:
    """{quantity: peak |v(a) - v(b)|} over the run; waves maps a net to its samples."""
    out = {}
    for q, (a, b) in _PAIRS.items():
        va, vb = waves[getattr(dev, a)], waves[getattr(dev, b)]
        out[q] = max(abs(x - y) for x, y in zip(va, vb))
    return out


def judge(dev: Mosfet, pk: dict, lim: dict):
    """[(margin, quantity, peak, limit)] of one device, worst first (pure)."""
    return sorted((lim[q] - pk[q], q, pk[q], lim[q]) for q in QUANTITIES)


def exceeds(peak: float, limit: float) -> bool:
    """The gate (pure): a peak past its limit by more than the simulator's resolution."""
    return peak > limit * (1 + RESOLUTION)


def time_over(times, values, limit: float) -> float:
    """The longest single stretch of time (s) that ``values`` stays past ``limit`` by more than
    the resolution (pure); each crossing is interpolated linearly between its two samples."""
    lim = limit * (1 + RESOLUTION)
    best, start = 0.0, None

    def cross(i):   # time at which the segment i-1 -> i crosses lim
        v0, v1 = values[i - 1], values[i]
        t0, t1 = times[i - 1], times[i]
        return t0 if v1 == v0 else t0 + (lim - v0) / (v1 - v0) * (t1 - t0)
    for i, v in enumerate(values):
        if v > lim and start is None:
            start = times[0] if i == 0 else cross(i)
        elif v <= lim and start is not None:
            best = max(best, cross(i) - start)
            start = None
    if start is not None:
        best = max(best, times[-1] - start)
    return best


def shown_name(device: str) -> str:
    """A device's name as a person knows it: ngspice's X prefix off a schematic name (XMP2 ->
    MP2); an extracted device keeps its own (X4)."""
    return device[1:] if device[:1] == "X" and device[1:2].isalpha() else device


def peak_text(r: dict, bar: str = "|") -> str:
    """One worst thick-oxide peak for people: '3.891 V, MP5 |vdb|, 1.23 ns past VDDH' (``bar``
    is the pipe as the text's format needs it: a markdown table cell escapes it)."""
    if not r.get("device"):
        return "-"
    over = (f"{r['over_ns']:.4g} ns past VDDH" if r.get("over_ns") is not None
            else "time past VDDH not recorded")
    return (f"{r['peak']:.4g} V, {shown_name(r['device'])} {bar}{r['quantity']}{bar}, {over}"
            + ("" if r.get("converts", True) else ", NOT converting"))


def overshoot_text(corner: str, o: dict) -> str:
    """The progress line of one corner's overshoot beside the kit's LevelUp."""
    return (f"  {corner}: thick-oxide peak at VDDL {o['vddl']:g} V: this cell "
            f"{peak_text(o['cell'])}; the kit's sg13g2_LevelUp {peak_text(o['kit'])}")


def _worst_dict(w):
    if w is None:
        return {}
    m, n, mo, q, pk, lim = w[:6]
    out = {"device": n, "model": mo, "quantity": q, "peak": round(pk, 4),
           "limit": round(lim, 4), "margin": round(m, 4)}
    if len(w) > 6 and w[6] is not None:
        out["over_ns"] = round(w[6] * 1e9, 4)
    return out


def check(devices, waves: dict, vddh: float, settled=None, times=None) -> SoaResult:
    """Judge every device of a run; the worst margin of the gating judgments decides.

    ``settled``: indices of the samples at which the bench has come to rest (all samples if
    None); thick-oxide devices are gated on those, thin-oxide devices on every sample.
    ``times``: the sample times (s), for the worst thick-oxide peak's time past VDDH."""
    res = SoaResult(ok=True)
    n = len(next(iter(waves.values()))) if waves else 0
    idx = list(range(n)) if settled is None else sorted(set(settled))
    rest = {k: [v[i] for i in idx] for k, v in waves.items()}
    worst = {"thin": None, "thick": None, "thick_peak": None}
    for dev in devices:
        lim = limits(dev, vddh)
        gate_on = waves if dev.thin else rest
        kinds = [("thin" if dev.thin else "thick", judge(dev, peaks(dev, gate_on), lim))]
        if not dev.thin:
            kinds.append(("thick_peak", judge(dev, peaks(dev, waves), lim)))
        for kind, js in kinds:
            m, q, pk, li = js[0]
            if worst[kind] is None or m < worst[kind][0]:
                worst[kind] = (m, dev.name, dev.model, q, pk, li)
            if kind == "thick_peak":
                continue
            for m, q, pk, li in js:
                if exceeds(pk, li):
                    res.ok = False
                    res.violations.append(f"{dev.name} ({dev.model}) |{q}| {pk:.3f} V > "
                                          f"{li:.3f} V" + ("" if dev.thin else " settled"))
                if m < res.margin:
                    res.device, res.model, res.quantity = dev.name, dev.model, q
                    res.peak, res.limit, res.margin = pk, li, m
    tp = worst["thick_peak"]
    if tp is not None and times is not None:
        dev = next(d for d in devices if d.name == tp[1])
        a, b = _PAIRS[tp[3]]
        va, vb = waves[getattr(dev, a)], waves[getattr(dev, b)]
        tp = tp + (time_over(times, [abs(x - y) for x, y in zip(va, vb)], tp[5]),)
    res.thin = _worst_dict(worst["thin"])
    res.thick = _worst_dict(worst["thick"])
    res.thick_peak = _worst_dict(tp)
    return res


def worst(results) -> SoaResult | None:
    """The result with the smallest margin of several runs (None if there are none); its
    per-kind worsts are the worsts over all runs."""
    rs = [r for r in results if r is not None]
    if not rs:
        return None
    w = min(rs, key=lambda r: r.margin)
    out = SoaResult(ok=all(r.ok for r in rs), device=w.device, model=w.model,
                    quantity=w.quantity, peak=w.peak, limit=w.limit, margin=w.margin,
                    violations=[v for r in rs for v in r.violations][:8])
    for kind in ("thin", "thick", "thick_peak"):
        ds = [getattr(r, kind) for r in rs if getattr(r, kind)]
        if ds:
            setattr(out, kind, min(ds, key=lambda t: t["margin"]))
    return out
