"""Short markdown datasheet per cell: pins, area, supplies, and per library (corner) each input
pin's capacitance, leakage per input state, internal energy per supply and arc, the worst
safe-operating-area margins and a delay table excerpt per arc."""
from __future__ import annotations

from pathlib import Path

from pinch_shift.soa import peak_text
from pinch_shift.views.lef import parse_lef
from pinch_shift.views.liberty import Group, arc_tables, fnum, parse_liberty, timing_arcs


def _soa_lines(soa: dict | None) -> list[str]:
    if not soa:
        return []
    L = ["| SOA (worst over every bench) | device | model | quantity | peak V | limit V | "
         "margin V |", "|---|---|---|---|---|---|---|"]
    for key, what in (("thin", "thin oxide, peak vs model card"),
                      ("thick", "thick oxide, settled vs VDDH (the limit)"),
                      ("thick_peak", "thick oxide, instantaneous peak vs VDDH (reported)")):
        w = soa.get(key)
        if w:
            L.append(f"| {what} | {w['device']} | {w['model']} | {w['quantity'].capitalize()} | "
                     f"{fnum(w['peak'])} | {fnum(w['limit'])} | {fnum(w['margin'])} |")
    return L + [""]


def _overshoot_lines(ov: dict | None) -> list[str]:
    """This cell's and the kit's sg13g2_LevelUp's thick-oxide overshoot in one bench."""
    if not ov:
        return []
    bench = f"VDDL {fnum(ov['vddl'])} V"
    if "freq_hz" in ov:
        bench += f", {fnum(ov['freq_hz'] / 1e3)} kHz, {fnum(ov['cload_f'] * 1e15)} fF on X"
    return [f"Thick-oxide overshoot in the conversion bench ({bench}; reported, not gated): "
            f"this cell {peak_text(ov['cell'])}; the kit's sg13g2_LevelUp in the same bench "
            f"{peak_text(ov['kit'])}.", ""]


def datasheet_text(cell: str, lef_path, libs: dict, chars: dict | None = None) -> str:
    """libs: {library name: liberty path}; chars: {library name: char dict} (SOA, energies)."""
    chars = chars or {}
    mac = parse_lef(lef_path)[cell]
    w, h = mac.size
    L = [f"# {cell}", "",
         f"Size {fnum(w)} x {fnum(h)} um = {fnum(w * h)} um^2, SITE {mac.site}.", "",
         "| pin | direction | use | layers |", "|---|---|---|---|"]
    for name, p in sorted(mac.pins.items()):
        layers = ", ".join(sorted({r[0] for r in p["rects"]}))
        L.append(f"| {name} | {p['direction']} | {p['use']} | {layers} |")
    L.append("")
    for corner, lp in libs.items():   # caller's order (typ first)
        lib = parse_liberty(lp)
        c = lib.find("cell", cell)
        if c is None:
            continue
        vm = {x[1][0]: x[1][1] for x in lib.items
              if not isinstance(x, Group) and x[0] == "voltage_map"}
        temp = (lib.attr("nom_temperature") or ["?"])[0]
        leak = (c.attr("cell_leakage_power") or ["?"])[0]
        states = ", ".join(f"{(g.attr('when') or ['?'])[0]}: {(g.attr('value') or ['?'])[0]}"
                           for g in c.groups if g.kind == "leakage_power")
        ins = [g for g in c.groups if g.kind == "pin"
               and (g.attr("direction") or [""])[0] == "input"]
        caps = ", ".join(f"{g.args[0]} capacitance {(g.attr('capacitance') or ['?'])[0]} pF"
                         for g in ins)
        supplies = ", ".join(f"{pg} {v} V" for pg, v in vm.items() if _power(c, pg))
        L += [f"## {corner}: {supplies}, {temp} C", "",
              f"{caps}, leakage {leak} nW (mean; per state {states} nW).", ""]
        ch = chars.get(corner, {})
        L += _energy_lines(ch)
        L += _soa_lines(ch.get("soa"))
        L += _overshoot_lines(ch.get("overshoot"))
        arcs = timing_arcs(lib, cell)
        for rel, pin in arcs:
            L += _delay_lines(arc_tables(lib, cell, pin, rel), rel, pin, len(arcs) > 1)
    return "\n".join(L)


def _power(c: Group, pg: str) -> bool:
    """Is ``pg`` a power (not ground) pg_pin of the cell?"""
    g = c.find("pg_pin", pg)
    return g is not None and (g.attr("pg_type") or [""])[0] == "primary_power"


def _energy_lines(ch: dict) -> list[str]:
    """Internal energy per supply at the middle table point, one table per arc."""
    ip = ch.get("internal_power") or []
    if not ip:
        return []
    a, b = len(ch["index_1"]) // 2, len(ch["index_2"]) // 2
    L = [f"Internal energy per output edge at {fnum(ch['index_1'][a])} ns, "
         f"{fnum(ch['index_2'][b])} pF (pJ; the load's C V^2 excluded):", ""]
    arcs = list(dict.fromkeys((p["related_pin"], p["pin"]) for p in ip))
    for rel, pin in arcs:
        if len(arcs) > 1:
            L += [f"{rel} -> {pin}:", ""]
        L += [f"| supply | {pin} rise | {pin} fall |", "|---|---|---|"]
        for p in ip:
            if (p["related_pin"], p["pin"]) == (rel, pin):
                L.append(f"| {p['related_pg_pin']} | {fnum(p['rise_power'][a][b])} | "
                         f"{fnum(p['fall_power'][a][b])} |")
        L.append("")
    return L


def _delay_lines(t: dict, rel: str, pin: str, label: bool) -> list[str]:
    i1, i2, _ = t["cell_rise"]
    cols = sorted({0, len(i2) // 2, len(i2) - 1})
    rows = sorted({0, len(i1) // 2, len(i1) - 1})
    L = [f"{rel} -> {pin}:", ""] if label else []
    L += [f"| {rel} slew ns | load pF | cell_rise ns | cell_fall ns | rise_tr ns | fall_tr ns |",
          "|---|---|---|---|---|---|"]
    for a in rows:
        for b in cols:
            L.append(f"| {fnum(i1[a])} | {fnum(i2[b])} | "
                     + " | ".join(fnum(t[k][2][a][b]) for k in
                                  ("cell_rise", "cell_fall", "rise_transition",
                                   "fall_transition")) + " |")
    L.append("")
    return L


def write_datasheet(cell: str, lef_path, libs: dict, out_path, chars: dict | None = None) -> Path:
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(datasheet_text(cell, lef_path, libs, chars))
    return out


def render_png(gds, out_path, size: int = 900) -> Path | None:
    """A picture of the cell's layout with the kit's layer colours (people look before they
    read).  Returns None where KLayout's view module is not available."""
    try:
        import klayout.lay as lay
    except ImportError:
        return None
    from pinch_shift import PinchError, kit
    from pinch_shift.rules import pdk_root
    v = lay.LayoutView()
    v.load_layout(str(gds))
    try:
        v.load_layer_props(str(kit.lyp()))
    except PinchError:
        pdk_root()   # no kit is an error; a kit without its .lyp only costs the colours
    v.max_hier()
    v.zoom_fit()
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    v.save_image(str(out), size, size)
    return out
