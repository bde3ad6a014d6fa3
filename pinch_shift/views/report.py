"""The schematic datasheet of a studied cell (pinch_shift.study): <cell>.json with every
figure, <cell>.md for people, <cell>_eq7.svg (delay against VDDL on a log axis with the
Eq. 7 fit per corner and edge)."""
from __future__ import annotations

import json
import math
from pathlib import Path

from ..corners import CORNERS
from ..soa import peak_text
from ..study import PAPER

ORDER = list(CORNERS)

COLOURS = {"typ": "steelblue", "slow_125": "firebrick", "slow_m40": "purple",
           "fast_m40": "forestgreen"}


def _corners(cs: dict):
    """(name, data) in the corner table's order, whatever order the JSON kept."""
    return [(k, cs[k]) for k in sorted(cs, key=lambda k: (ORDER.index(k) if k in ORDER
                                                            else len(ORDER), k))]


def _vddls(d: dict) -> list:
    """VDDL keys highest first."""
    return sorted(d, key=lambda v: -float(v))


def _f(x, fmt="{:.4g}", none="-"):
    return none if x is None else fmt.format(x)


def _khz(f):
    if f is None:
        return "-"
    return f"{f / 1e6:.4g} MHz" if f >= 1e6 else f"{f / 1e3:.4g} kHz"


REL, ABS = 0.01, 1e-12   # committed against regenerated: 1 % (or a 1e-12 floor for zeros)
SKIP = {"seconds", "source", "runs", "retries"}


def compare_reports(committed, regenerated, rel: float = REL, path: str = "") -> list[str]:
    """Differences between two study results: numbers beyond ``rel`` of the committed value,
    anything else unequal; run bookkeeping (time, runs, source path) is not a figure."""
    a, b = committed, regenerated
    out = []
    if isinstance(a, dict) and isinstance(b, dict):
        for k in sorted(set(a) | set(b)):
            if k in SKIP:
                continue
            if k not in a or k not in b:
                out.append(f"{path}/{k}: only in {'regenerated' if k in b else 'committed'}")
                continue
            out += compare_reports(a[k], b[k], rel, f"{path}/{k}")
    elif isinstance(a, list) and isinstance(b, list):
        if len(a) != len(b):
            return [f"{path}: {len(a)} entries committed, {len(b)} regenerated"]
        for i, (x, y) in enumerate(zip(a, b)):
            out += compare_reports(x, y, rel, f"{path}[{i}]")
    elif isinstance(a, bool) or isinstance(b, bool) or not (
            isinstance(a, (int, float)) and isinstance(b, (int, float))):
        if a != b:
            out.append(f"{path}: {a!r} committed, {b!r} regenerated")
    elif abs(a - b) > max(rel * abs(a), ABS):
        out.append(f"{path}: {a:.6g} committed, {b:.6g} regenerated "
                   f"({(b - a) / a * 100 if a else math.inf:+.2f} %)")
    return out


def _fmax(c: dict, v: str) -> str:
    """f max of one VDDL; ">= top" when the top of the search range still converts."""
    f, hist = c["fmax_hz"][v], c["fmax_history"][v]
    if f is not None and len(hist) == 2 and all(ok for _, ok in hist):
        return ">= " + _khz(f) + " (search top)"
    return _khz(f)


def _vmin(c: dict) -> str:
    """min VDDL; "<= bottom" when the bottom of the search range already converts."""
    v, hist = c["min_vddl"], c["min_vddl_history"]
    if v is not None and len(hist) == 2 and all(ok for _, ok in hist):
        return f"<= {v:.4f} V (search bottom)"
    return _f(v, "{:.4f} V") + f" (+-{c['min_vddl_resolution'] * 1e3:.2f} mV)"


BAR = "\\|"      # a pipe inside a markdown table cell


def write_report(res: dict, out_dir: Path) -> list[Path]:
    out_dir.mkdir(parents=True, exist_ok=True)
    cell = res["cell"]
    paths = [out_dir / f"{cell}.json", out_dir / f"{cell}.md"]
    text = json.dumps(res, indent=1, sort_keys=True, default=_jsonable) + "\n"
    paths[0].write_text(text)
    # the report is a function of the JSON as stored (tuples as lists, keys sorted), so that
    # CI can rebuild it from the committed JSON alone
    res = json.loads(text)
    svg = out_dir / f"{cell}_eq7.svg"
    if any("eq7" in c for c in res.get("corners", {}).values()):
        svg.write_text(eq7_svg(res))
        paths.append(svg)
    else:
        svg.unlink(missing_ok=True)     # a plot of an earlier study would outlive its data
        svg = None
    paths[1].write_text(markdown(res, svg.name if svg else None))
    return paths


def _jsonable(x):
    if isinstance(x, float) and (math.isinf(x) or math.isnan(x)):
        return str(x)
    raise TypeError(type(x))


def markdown(res: dict, svg_name: str | None) -> str:
    cell = res["cell"]
    L = [f"# {cell} (schematic)", "",
         f"Source `{res['source']}`, {res['devices']} devices ("
         + ", ".join(f"{n} {k}" for k, n in res["device_counts"].items()) + "). "
         f"Kit models, ngspice, one thread a run; each output loaded by a minimum inverter on "
         f"its own supply. Written by `pinch-shift char {res['source']}` "
         f"({res['runs']} runs).", ""]
    if res["kind"] == "level_shifter":
        L += _ls(res, svg_name)
    else:
        L += _iso(res)
    return "\n".join(L) + "\n"


def _ls(res, svg_name):
    cs = res["corners"]
    first = next(iter(cs.values()))
    L = []
    if "conversion" in first:
        L += ["## Conversion", "",
              "X within 10 % of its rails at the end of every half period, SOA clean. "
              "Delays 50 % A to 50 % X (ns), the last rise and fall of the bench.", "",
              "| corner | VDDH | VDDL | frequency | converts | rise ns | fall ns | "
              "thin-oxide SOA margin |",
              "|---|---|---|---|---|---|---|---|"]
        for name, c in _corners(cs):
            for v in _vddls(c["conversion"]):
                byf = c["conversion"][v]
                for f in sorted(byf, key=float):
                    x = byf[f]
                    L.append(f"| {name} | {c['vddh']:g} V | {v} V | {_khz(float(f))} | "
                             f"{'yes' if x['ok'] else 'NO'} | {_f(x['rise_ns'])} | "
                             f"{_f(x['fall_ns'])} | {_f(x['thin_margin'], '{:+.3f} V')} |")
        L.append("")
    cols = [(f"f max at {v} V", lambda c, v=v: _fmax(c, v))
            for v in _vddls(first.get("fmax_hz", {}))]
    if "min_vddl" in first:
        cols.append(("min VDDL (10 kHz)", _vmin))
    if "thin_margin_worst" in first:
        cols.append(("thin-oxide margin", lambda c: _f(c["thin_margin_worst"], "{:+.3f} V")))
    L += ["## " + ", ".join(h for h, _ in cols), "",
          "Bisected by count, then confirmed on the safe side: the five points 5 % apart "
          "below f max and 1 mV apart above the minimum VDDL convert too (near these limits "
          "the outcome is mixed: the delay is about the half period).", "",
          "| corner | VDDH | " + " | ".join(h for h, _ in cols) + " |",
          "|---|---|" + "---|" * len(cols)]
    for name, c in _corners(cs):
        L.append(f"| {name} | {c['vddh']:g} V | " + " | ".join(fn(c) for _, fn in cols) + " |")
    t = res.get("typ_figures")
    if t:
        p, m = PAPER["sim_1p8"], PAPER["meas_3p3"]
        L += ["", f"## {t['vddl']} V -> {t['vddh']} V, {t['corner']}, {t['freq_hz'] / 1e3:g} kHz",
              "", "Beside the paper's figures as context, not as a pass mark (0.18 um CMOS).", "",
              "| figure | this cell | paper, sim. 1.8 V, 100 kHz | paper, meas. 3.3 V, 10 kHz |",
              "|---|---|---|---|",
              f"| delay rise / fall | {t['rise_ns']:.2f} / {t['fall_ns']:.2f} ns | "
              f"{p['delay_ns']} ns | - |",
              f"| energy per transition | {t['energy_per_transition_pj']:.4g} pJ "
              f"(rise {t['energy']['rise']['total_pj']:.4g}, fall "
              f"{t['energy']['fall']['total_pj']:.4g}) | {p['energy_pj']} pJ | "
              f"{m['energy_pj']} pJ |"]
        for edge in ("rise", "fall"):
            e = t["energy"][edge]
            L.append(f"| energy, X {edge}, per supply | "
                     + ", ".join(f"{k[:-3]} {v:.4g} pJ" for k, v in e.items()
                                 if k.endswith("_pj") and k not in ("total_pj", "dynamic_pj"))
                     + " | - | - |")
        L.append(f"| static power (hold {t['hold_s'] * 1e6:g} us per state) | "
                 + ", ".join(f"{w}: {s['total_nw']:.4g} nW" for w, s in t["static"].items())
                 + f" | {p['static_nw']} nW | {m['static_nw']} nW |")
        L.append(f"| minimum VDDL | {_f(cs.get('typ', {}).get('min_vddl'), '{:.3f} V')} (typ, "
                 f"10 kHz) | - | {m['min_vddl']} V |")
        L.append(f"| area | (no layout yet) | {p['area_um2']} um^2 | {p['area_um2']} um^2 |")
    if any("eq7" in c for c in cs.values()):
        L += ["", "## Eq. 7: delay against VDDL", "",
              "ln(t) = a - VDDL / (eta kT/q), least squares per corner and edge, 10 kHz, from "
              "the minimum VDDL up to 0.5 V.", "",
              "| corner | points | eta rise | R^2 rise | eta fall | R^2 fall |",
              "|---|---|---|---|---|---|"]
        for name, c in _corners(cs):
            e = c.get("eq7")
            if not e:
                L.append(f"| {name} | 0 | - | - | - | - |")
                continue
            L.append(f"| {name} | {len(e['points'])} | {_f(e['rise'].get('eta'), '{:.3f}')} | "
                     f"{_f(e['rise'].get('r2'), '{:.4f}')} | {_f(e['fall'].get('eta'), '{:.3f}')}"
                     f" | {_f(e['fall'].get('r2'), '{:.4f}')} |")
        if svg_name:
            L += ["", f"![delay against VDDL with the Eq. 7 fit]({svg_name})"]
    ov = res.get("overshoot")
    if ov:
        one = next(iter(ov.values()))
        L += ["", "## Thick-oxide overshoot beside the kit's sg13g2_LevelUp", "",
              f"The worst instantaneous |V| over any thick-oxide terminal pair, the same bench "
              f"for both cells (VDDL {one['vddl']:g} V, the kit cell's input supply; "
              f"{_khz(one['freq_hz'])}; minimum-inverter load), and how long that pair stays "
              "past the corner's VDDH. Reported, not gated: the project's thick-oxide limit is "
              "on settled voltages (docs/CONVENTIONS.md, \"Safe operating area\").", "",
              "| corner | VDDH | this cell | sg13g2_LevelUp |", "|---|---|---|---|"]
        for name, o in _corners(ov):
            vh = cs.get(name, {}).get("vddh")
            L.append(f"| {name} | {_f(vh, '{:g} V')} | {peak_text(o['cell'], BAR)} | "
                     f"{peak_text(o['kit'], BAR)} |")
    lecc = res.get("lecc")
    if lecc:
        t0 = next(iter(lecc["tau_p"].values()))
        L += ["", f"## tau_p = C_P / g_m of the mirrors ({t0['corner']}, {t0['vddl']:g} V, error "
                  "state held)", "",
              "| mirror | diode | W | node | C_P | g_m | tau_p |", "|---|---|---|---|---|---|---|"]
        for m, t in lecc["tau_p"].items():
            L.append(f"| {m} | {t['diode']} | {t['w_um']:.2f} um | {t['node']} | "
                     f"{t['c_f'] * 1e15:.3f} fF | {t['gm_s'] * 1e9:.3f} nS | "
                     f"{t['tau_s'] * 1e9:.3f} ns |")
        s = lecc["sweep"]
        L += ["", f"### MP1 = MP3 width sweep (tau_p as above; conversion at {s['corner']}, "
                  f"{s['vddl']} V, {s['freq_hz'] / 1e3:g} kHz)", "",
              "| W | tau_p | C_P | g_m | converts | rise | fall |", "|---|---|---|---|---|---|---|"]
        for r in s["rows"]:
            L.append(f"| {r['w_um']:.2f} um{' (chosen)' if r['chosen'] else ''} | "
                     f"{r['tau_ns']:.3f} ns | {r['c_ff']:.3f} fF | {r['gm_ns']:.3f} nS | "
                     f"{'yes' if r['converts'] else 'NO'} | {_f(r['rise_ns'], '{:.4g} ns')} | "
                     f"{_f(r['fall_ns'], '{:.4g} ns')} |")
        L += ["", "The delays of this table sit in the mixed band near the corner's limit: they "
                  "moved by up to a third when only the deck's text changed (a parameter order), "
                  "while tau_p and whether each size converts did not."]
        L += ["", f"The chosen width's tau_p, {s['chosen_tau_ns']:.3f} ns, is "
                  + ("within" if s["chosen_near_smallest"] else "NOT within")
                  + f" {s['near'] * 100:g} % of the smallest that converts, "
                  f"{s['smallest_tau_ns']:.3f} ns."]
        L += ["", "## Schematic faults (typ, 0.4 V, 10 kHz)", "",
              "| fault | converts | |", "|---|---|---|"]
        for n, f in lecc["faults"].items():
            L.append(f"| {n} | {'yes (NOT caught)' if f['converts'] else 'no (caught)'} | "
                     f"{f['reason'].split('; ')[0]} |")
    return L


def _iso(res):
    L = ["## Truth table and clamp at every corner", ""]
    for name, c in _corners(res["corners"]):
        L.append(f"### {name} ({', '.join(f'{k} {v:g} V' for k, v in c['supplies'].items())})")
        L.append("")
        rows = c["rows"]
        keys = [k for k in rows[0] if k != "ok"]
        L.append("| " + " | ".join(keys) + " | ok |")
        L.append("|" + "---|" * (len(keys) + 1))
        for r in rows:
            L.append("| " + " | ".join(f"{r[k]:g}" if isinstance(r[k], float) else str(r[k])
                                       for k in keys) + f" | {'yes' if r['ok'] else 'NO'} |")
        L.append("")
        L.append(f"Clamp (enable low, data toggling): {'held' if c['clamp_ok'] else 'FAILS'}, "
                 "output range " + ", ".join(f"{o} {lo:.4f}..{hi:.4f} V"
                                             for o, (lo, hi) in c["clamp_extremes"].items()))
        L.append("")
    return L


def eq7_svg(res: dict, w: int = 640, h: int = 420) -> str:
    """Delay (log) against VDDL per corner: measured points (circles rise, squares fall) and
    the fitted Eq. 7 lines."""
    pts = [(name, p) for name, c in _corners(res["corners"]) if c.get("eq7")
           for p in c["eq7"]["points"]]
    xs = [p[0] for _, p in pts]
    ys = [t for _, p in pts for t in p[1:] if t]
    x0, x1 = min(xs) - 0.01, max(xs) + 0.01
    d0, d1 = math.floor(math.log10(min(ys))), math.ceil(math.log10(max(ys)))
    if d1 == d0:
        d1 += 1
    ml, mr, mt, mb = 70, 150, 20, 50

    def X(v):
        return ml + (v - x0) / (x1 - x0) * (w - ml - mr)

    def Y(t):
        return mt + (d1 - math.log10(t)) / (d1 - d0) * (h - mt - mb)
    S = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{w}" height="{h}" '
         f'font-family="sans-serif" font-size="12">',
         f'<rect width="{w}" height="{h}" fill="white"/>',
         f'<text x="{ml}" y="14">{res["cell"]}: delay against VDDL, Eq. 7 fit '
         '(circles rise, squares fall)</text>']
    for k in range(d0, d1 + 1):
        y = Y(10 ** k)
        S.append(f'<line x1="{ml}" y1="{y:.1f}" x2="{w - mr}" y2="{y:.1f}" style="stroke:lightgray"/>')
        S.append(f'<text x="{ml - 6}" y="{y + 4:.1f}" text-anchor="end">1e{k} ns</text>')
    v = math.ceil(x0 * 20) / 20
    while v <= x1 + 1e-9:
        x = X(v)
        S.append(f'<line x1="{x:.1f}" y1="{mt}" x2="{x:.1f}" y2="{h - mb}" style="stroke:gainsboro"/>')
        S.append(f'<text x="{x:.1f}" y="{h - mb + 16}" text-anchor="middle">{v:.2f}</text>')
        v += 0.05
    S.append(f'<text x="{(ml + w - mr) / 2:.0f}" y="{h - 12}" text-anchor="middle">VDDL (V)'
             '</text>')
    S.append(f'<rect x="{ml}" y="{mt}" width="{w - ml - mr}" height="{h - mt - mb}" '
             'style="fill:none;stroke:black"/>')
    ly = mt + 10
    for name, c in _corners(res["corners"]):
        e = c.get("eq7")
        if not e:
            continue
        col = COLOURS.get(name, "black")
        for p in e["points"]:
            if p[1]:
                S.append(f'<circle cx="{X(p[0]):.1f}" cy="{Y(p[1]):.1f}" r="3.5" '
                         f'style="fill:none;stroke:{col}"/>')
            if p[2]:
                S.append(f'<rect x="{X(p[0]) - 3:.1f}" y="{Y(p[2]) - 3:.1f}" width="6" '
                         f'height="6" style="fill:none;stroke:{col}"/>')
        vs = [p[0] for p in e["points"]]
        for edge, dash in (("rise", ""), ("fall", ";stroke-dasharray:5,3")):
            f = e.get(edge) or {}
            if "a" not in f:
                continue
            a, s = f["a"], f["slope_per_v"]
            xa, xb = min(vs), max(vs)
            S.append(f'<line x1="{X(xa):.1f}" y1="{Y(math.exp(a + s * xa)):.1f}" '
                     f'x2="{X(xb):.1f}" y2="{Y(math.exp(a + s * xb)):.1f}" style="stroke:{col}{dash}"/>')
        S.append(f'<text x="{w - mr + 8}" y="{ly}" fill="{col}">{name}</text>')
        S.append(f'<text x="{w - mr + 8}" y="{ly + 14}" fill="{col}">eta {e["rise"].get("eta", 0):.2f}'
                 f' / {e["fall"].get("eta", 0):.2f}</text>')
        ly += 34
    S.append("</svg>")
    return "\n".join(S) + "\n"
