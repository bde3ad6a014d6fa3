"""floorplan: the strips and regions a cell's devices may go to, as a value (docs/FLOORPLAN.md).

A floorplan is built from the cell spec (its supplies) and each device's oxide, type and bulk
net: wells are derived, never named in code, so a cell may have any number of NWells.  Every
number is a rule value (rules.Rules) or a measure of the kit's rows (frame.Frame); the
docstrings give today's values only to make the derivations readable.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from . import PinchError
from .frame import Frame
from .geom import nm
from .netlist import Device, Netlist
from .rules import Rules

K_COLUMNS = 3           # columns a gap or well strip may hold at double height


@dataclass(frozen=True)
class Region:
    """Where blocks of one device class go.  A row runs along x (gates vertical), a column along
    y (gates horizontal); ``pad`` is the side of the pad line P the gate pads are on (+1: +y for
    rows, +x for columns; -1: -y).  Rows: P in [near_lo, near_hi]; on the far side of P,
    Activ and gate keep ``far_act`` / ``far_gate`` (pad +1: P - ext >= far_act, P - W >=
    far_gate; pad -1: P + ext <= far_act, P + W <= far_gate).  Columns: Activ u in
    [act_lo, act_hi], gates in [gate_lo, gate_hi]."""
    name: str
    strip: int
    oxide: str                  # thin | thick
    kind: str                   # n | p
    well: str | None            # NWell net of a p region
    axis: str                   # row | col
    pad: int = 1
    near_lo: int = 0
    near_hi: int = 10 ** 6
    far_act: int = 0
    far_gate: int = 0
    tap_far: int | None = None  # where a tap block may go: its far Activ bound (rows)
    act_lo: int = 0
    act_hi: int = 0
    gate_lo: int = 0
    gate_hi: int = 0
    column: int = 0
    holds_tap: bool = False     # the well's tap block may be placed here
    tap_at_end: bool = False    # ... only before or after every block (a shared pSD box)

    @property
    def thick(self) -> bool:
        return self.oxide == "thick"


@dataclass(frozen=True)
class Strip:
    """[X_k, X_k+1] across the cell: an NWell's extent (cmos, well) or the PWell between two
    (gap).  ``margin``: how far inside the strip each Activ kind stays (n, p, tap)."""
    name: str
    kind: str                   # cmos | gap | well
    oxide: str
    well: str | None
    margin: dict
    min_width: int


@dataclass(frozen=True)
class Floorplan:
    rows: int
    H: int
    strips: tuple
    regions: tuple
    channels: tuple             # (region below, region above, min P distance)
    left: int                   # X_0 (absolute)
    right: int                  # X_end - W
    cnt_band: tuple | None      # columns: no contact-row centre strictly inside (lo, hi)
    pad_band: tuple | None      # columns: no pad-contact centre strictly inside (lo, hi)
    tgo_y: tuple | None         # ThickGateOx y range
    edge_act: int               # Activ keeps this from the left and right cell edges
    edge_p: int                 # ... and a cmos p Activ this (pSD.c inside the band's end)
    col_pitch_m1: int           # P' >= P + col_pitch_m1 + ext' (next column)
    col_pitch_poly: int         # P' >= P + col_pitch_poly + W'
    notes: tuple = field(default_factory=tuple)

    def region(self, name: str) -> Region:
        for r in self.regions:
            if r.name == name:
                return r
        raise KeyError(name)

    def describe(self) -> dict:
        """Plain data for cell.json."""
        return {"rows": self.rows, "height_um": self.H / 1000,
                "strips": [{"name": s.name, "kind": s.kind, "oxide": s.oxide, "well": s.well}
                           for s in self.strips],
                "regions": [{"name": g.name, "strip": self.strips[g.strip].name,
                             "oxide": g.oxide, "type": g.kind, "well": g.well,
                             "axis": g.axis} for g in self.regions]}


# --------------------------------------------------------------------------------------------
# rule-derived constants shared by place and draw

def pad_geometry(r: Rules) -> dict:
    """Offsets of a gate pad from the pad line P, away from the Activ (docs/FLOORPLAN.md 2)."""
    cw, cpe = nm(r.cnt_w), nm(r.cnt_poly_enc)
    # the pad contact keeps M1.b from the SD contacts' Metal1 (which ends M1.c1 - Cnt.c inside
    # the Activ) and Cnt.e from the Activ
    c0 = max(nm(r.cnt_poly_act_s), nm(r.m1_s) - nm(r.cnt_act_enc) + nm(r.m1_cnt_enc))
    return {"cnt0": c0, "cnt1": c0 + cw, "poly0": c0 - cpe, "poly1": c0 + cw + cpe,
            "m1_half_u": cw // 2 + nm(r.m1_cnt_enc), "pad_min": cw + 2 * cpe}


def channel(r: Rules) -> int:
    """Pad lines of two rows facing each other: two pads and Gat.b between them."""
    return 2 * pad_geometry(r)["poly1"] + nm(r.poly_s)


def well_margins(r: Rules, oxide: str) -> dict:
    thick = oxide == "thick"
    return {"nw_d": nm(r.nw_sep_hv if thick else r.nw_sep_lv),      # n Activ outside a well
            "nw_c": nm(r.nw_enc_hv if thick else r.nw_enc_lv),      # p Activ inside
            "nw_e": nm(r.nw_e1 if thick else r.nw_e)}               # NWell tie inside


# --------------------------------------------------------------------------------------------
# device classes

def device_class(d: Device, rail: str) -> tuple:
    """(oxide, type, well): the well is the bulk net of a pMOS, None for an nMOS."""
    oxide = "thick" if d.hv else "thin"
    return (oxide, d.kind, d.b if d.kind == "p" else None)


def wells_of(nl: Netlist, rail: str) -> list:
    """Wells other than the rail's, in order of first appearance: [(net, oxide)]."""
    out = []
    for d in nl.devices:
        ox, kind, well = device_class(d, rail)
        if kind != "p" or well == rail:
            continue
        for w, o in out:
            if w == well and o != ox:
                raise PinchError(f"{nl.name}: the NWell of {well} would hold thin and thick "
                                 f"pMOS ({d.name} is {d.model}): one oxide per well")
        if (well, ox) not in out:
            out.append((well, ox))
    return out


def _strip_sequence(nl: Netlist, rail: str) -> list:
    """[(kind, oxide, well net)] left to right (docs/FLOORPLAN.md 3)."""
    classes = [device_class(d, rail) for d in nl.devices]
    has_cmos = any(ox == "thin" and (k == "n" or w == rail) for ox, k, w in classes)
    thick_n = any(ox == "thick" and k == "n" for ox, k, _ in classes)
    wells = wells_of(nl, rail)
    seq = [("cmos", "thin", rail)] if has_cmos else []
    for net, ox in wells:
        seq += [("gap", None, None), ("well", ox, net)]
    if wells:
        seq.append(("gap", None, None))
    if not seq:
        raise PinchError(f"{nl.name}: no device for a cmos strip and no well: nothing to place")
    out = []
    for i, (kind, ox, well) in enumerate(seq):
        if kind == "gap":
            near = {seq[j][1] for j in (i - 1, i + 1) if 0 <= j < len(seq)}
            ox = "thick" if (thick_n or "thick" in near) else "thin"
        out.append((kind, ox, well))
    return out


# --------------------------------------------------------------------------------------------
# regions of each strip kind

def _frame_nm(fr: Frame) -> dict:
    row = nm(fr.row_h)
    return {"row": row, "tap_act": nm(fr.tap_act[1]), "tap_psd": nm(fr.tap_psd[1]),
            "band0": nm(fr.psd_band[0]), "band1": nm(fr.psd_band[1]),
            "nw0": nm(fr.nwell[0]), "nw1": nm(fr.nwell[1]), "ntap0": nm(fr.ntap_act[0]),
            "rail_half": nm(fr.rail_w / 2), "over": nm(fr.nwell_over)}


def _cmos_rows(r: Rules, F: dict, k: int, H: int, rows: int, rail: str) -> tuple[list, list]:
    """n and p rows of a cmos strip; double height mirrors the lower row above the VDD rail."""
    n = dict(kind="n", well=None, pad=1,
             far_act=max(F["tap_act"] + nm(r.act_s), F["tap_psd"] + nm(r.psd_sep_act)),
             far_gate=F["tap_psd"] + nm(r.nsd_gate_lv),
             near_hi=min(F["nw0"] - nm(r.nw_sep_lv), F["band0"] - nm(r.psd_sep_act),
                         F["band0"] - nm(r.nsd_gate_lv)))
    p = dict(kind="p", well=rail, pad=-1,
             far_act=min(F["band1"] - nm(r.psd_enc_act), F["ntap0"] - nm(r.act_s)),
             far_gate=F["band1"] - nm(r.psd_gate_lv),
             near_lo=max(F["nw0"] + nm(r.nw_enc_lv), F["band0"] + nm(r.psd_enc_act),
                         F["band0"] + nm(r.psd_gate_lv)))
    regs = [("n0", n), ("p0", p)]
    if rows == 2:
        regs += [("p1", _mirror(p, H)), ("n1", _mirror(n, H))]
    out = [Region(name=f"s{k}.{name}", strip=k, oxide="thin", axis="row", **kw)
           for name, kw in regs]
    ch = channel(r)
    chans = [(f"s{k}.n0", f"s{k}.p0", ch)]
    if rows == 2:
        chans.append((f"s{k}.p1", f"s{k}.n1", ch))
    return out, chans


def _mirror(kw: dict, H: int) -> dict:
    """The same row reflected about the middle of a double-height cell (y -> H - y)."""
    m = {k: v for k, v in kw.items() if k not in ("near_lo", "near_hi")}
    m["pad"] = -kw["pad"]
    m["far_act"] = H - kw["far_act"]
    m["far_gate"] = H - kw["far_gate"]
    if "near_hi" in kw:
        m["near_lo"] = H - kw["near_hi"]
    if "near_lo" in kw:
        m["near_hi"] = H - kw["near_lo"]
    return m


def _single_gap(r: Rules, F: dict, k: int, oxide: str) -> list:
    row = F["row"]
    above_nw = 2 * row - F["nw1"]           # the upper (mirrored) row's NWell bottom
    pg = pad_geometry(r)
    pad_m1_top = row - F["rail_half"] - nm(r.m1_wide_s) - pg["cnt1"]
    if oxide == "thin":
        kw = dict(far_act=max(F["tap_act"] + nm(r.act_s), F["tap_psd"] + nm(r.psd_sep_act)),
                  far_gate=F["tap_psd"] + nm(r.nsd_gate_lv),
                  near_hi=min(above_nw - nm(r.nw_sep_lv), pad_m1_top))
    else:
        t0, t1 = _tgo_y(r, F, row)
        kw = dict(far_act=max(t0 + nm(r.tgo_enc_act), F["tap_psd"] + nm(r.psd_sep_act)),
                  far_gate=max(t0 + nm(r.tgo_gate_enc), F["tap_psd"] + nm(r.nsd_gate_hv)),
                  near_hi=min(above_nw - nm(r.nw_sep_hv), t1 - nm(r.tgo_enc_act),
                              t1 - nm(r.tgo_gate_enc), pad_m1_top))
    return [Region(name=f"s{k}.n", strip=k, oxide=oxide, kind="n", well=None, axis="row",
                   pad=1, **kw)]


def _tgo_y(r: Rules, F: dict, H: int) -> tuple[int, int]:
    """ThickGateOx clears the rail taps (TGO.b) and keeps half of TGO.e from the top and bottom
    edges, so a copy stacked or mirrored across a rail is TGO.e-clean too."""
    lo = max(F["tap_act"] + nm(r.tgo_act_s), math.ceil(nm(r.tgo_s) / 2 / 5) * 5)
    hi = H - lo
    if H == F["row"]:               # single height: the upper row's NWell tie is thin Activ
        hi = min(hi, F["ntap0"] - nm(r.tgo_act_s))
    return lo, hi


def _single_well(r: Rules, F: dict, k: int, oxide: str, net: str) -> tuple[list, list, str | None]:
    """The flipped single-height well: the well at the bottom between the rows' VDD wells."""
    row = F["row"]
    above_nw = 2 * row - F["nw1"]
    w0 = F["tap_act"] + nm(r.nw_f)
    w1 = above_nw - nm(r.nw_b1)
    m = well_margins(r, oxide)
    if w0 + m["nw_c"] + nm(r.act_w) > w1 - m["nw_c"]:
        return [], [], (f"a {oxide}-oxide pMOS in an NWell of {net}: at single height that well "
                        f"fits only y {w0 / 1000:g}..{w1 / 1000:g} um (NW.f from the VSS tap, "
                        f"NW.b1 from the upper row's VDD well), less than Activ plus "
                        f"{m['nw_c'] / 1000:g} um on both sides (NW.c{'1' if oxide == 'thick' else ''})")
    p = Region(name=f"s{k}.p", strip=k, oxide=oxide, kind="p", well=net, axis="row", pad=1,
               far_act=w0 + m["nw_c"], far_gate=w0 + m["nw_c"], near_hi=w1 - m["nw_c"],
               tap_far=w0 + m["nw_e"], holds_tap=True, tap_at_end=True)
    n = Region(name=f"s{k}.n", strip=k, oxide=oxide, kind="n", well=None, axis="row", pad=-1,
               near_lo=w1 + well_margins(r, oxide)["nw_d"],
               far_act=above_nw - well_margins(r, oxide)["nw_d"],
               far_gate=above_nw - well_margins(r, oxide)["nw_d"])
    return [p, n], [(p.name, n.name, channel(r))], None


def _double_columns(r: Rules, F: dict, k: int, kind: str, oxide: str, net, H: int) -> list:
    if kind == "gap":
        if oxide == "thick":
            t0, _ = _tgo_y(r, F, H)
            a0 = max(t0 + nm(r.tgo_enc_act), F["tap_psd"] + nm(r.psd_sep_act))
            g0 = max(t0 + nm(r.tgo_gate_enc), F["tap_psd"] + nm(r.nsd_gate_hv))
        else:
            a0 = max(F["tap_act"] + nm(r.act_s), F["tap_psd"] + nm(r.psd_sep_act))
            g0 = F["tap_psd"] + nm(r.nsd_gate_lv)
        typ, well, tap = "n", None, False
    else:
        w0 = F["tap_act"] + nm(r.nw_f)
        m = well_margins(r, oxide)
        a0 = g0 = w0 + max(m["nw_c"], m["nw_e"])
        if oxide == "thick":
            t0, _ = _tgo_y(r, F, H)
            a0 = g0 = max(a0, t0 + nm(r.tgo_enc_act), t0 + nm(r.tgo_gate_enc))
        typ, well, tap = "p", net, True
    return [Region(name=f"s{k}.c{j}", strip=k, oxide=oxide, kind=typ, well=well, axis="col",
                   act_lo=a0, act_hi=H - a0, gate_lo=g0, gate_hi=H - g0, column=j,
                   holds_tap=tap) for j in range(K_COLUMNS)]


def build(nl: Netlist, r: Rules, fr: Frame, rows: int) -> Floorplan:
    """The floorplan of ``nl`` at ``rows`` kit rows; PinchError says why none exists."""
    spec = nl.spec
    rail = spec.rail if spec is not None else "VDD"
    F = _frame_nm(fr)
    H = rows * F["row"]
    seq = _strip_sequence(nl, rail)
    strips, regions, chans, notes = [], [], [], []
    for k, (kind, ox, well) in enumerate(seq):
        m = well_margins(r, ox)
        if kind == "cmos":
            margin = {"n": 0, "p": m["nw_c"], "tap": m["nw_e"]}
            regs, ch = _cmos_rows(r, F, k, H, rows, rail)
            minw = nm(r.nw_w)
        elif kind == "gap":
            margin = {"n": m["nw_d"], "p": None, "tap": None}
            regs = (_single_gap(r, F, k, ox) if rows == 1 else
                    _double_columns(r, F, k, "gap", ox, None, H))
            ch = []
            minw = nm(r.nw_b1)
        else:
            margin = {"n": 0, "p": m["nw_c"], "tap": m["nw_e"]}
            if rows == 1:
                regs, ch, why = _single_well(r, F, k, ox, well)
                if why:
                    raise PinchError(f"{nl.name}: no single-height floorplan: {why}")
            else:
                regs, ch = _double_columns(r, F, k, "well", ox, well, H), []
            minw = nm(r.nw_w)
        strips.append(Strip(name=f"s{k}", kind=kind, oxide=ox, well=well, margin=margin,
                            min_width=minw))
        regions += regs
        chans += ch
    over = F["over"]
    left = -over if seq[0][0] == "cmos" else over
    right = over if seq[-1][0] == "cmos" else -over
    cnt_band = pad_band = None
    if rows == 2:
        row = F["row"]
        d = F["rail_half"] + nm(r.m1_wide_s)
        cnt_band = (row - d - nm(r.cnt_w) // 2, row + d + nm(r.cnt_w) // 2)
        ph = pad_geometry(r)["m1_half_u"]
        pad_band = (row - d - ph, row + d + ph)
    tgo = _tgo_y(r, F, H) if any(s.oxide == "thick" for s in strips) else None
    pg = pad_geometry(r)
    fp = Floorplan(rows=rows, H=H, strips=tuple(strips), regions=tuple(regions),
                   channels=tuple(chans), left=left, right=right, cnt_band=cnt_band,
                   pad_band=pad_band, tgo_y=tgo, edge_act=nm(r.act_s) // 2,
                   edge_p=max(nm(r.act_s) // 2, nm(r.psd_enc_act) - nm(fr.psd_over)),
                   col_pitch_m1=pg["cnt1"] + nm(r.m1_s) - (nm(r.cnt_act_enc) - nm(r.m1_cnt_enc)),
                   col_pitch_poly=pg["poly1"] + nm(r.poly_s) + nm(r.poly_ext),
                   notes=tuple(notes))
    _check_classes(nl, fp, rail)
    return fp


def regions_for(fp: Floorplan, d: Device, rail: str) -> list:
    ox, kind, well = device_class(d, rail)
    return [g for g in fp.regions if g.oxide == ox and g.kind == kind and g.well == well]


def _check_classes(nl: Netlist, fp: Floorplan, rail: str):
    for d in nl.devices:
        if not regions_for(fp, d, rail):
            ox, kind, well = device_class(d, rail)
            where = f" in an NWell of {well}" if well else ""
            raise PinchError(f"{nl.name}: {d.name} ({d.model}) has no region at "
                             f"{fp.rows}-row height: no {ox}-oxide {kind}MOS region{where}")


def allowed_rows(nl: Netlist) -> tuple:
    """Heights the engine tries: thin-oxide cells are single height; a cell with thick oxide
    may be either (docs/FLOORPLAN.md 1)."""
    return (1,) if not any(d.hv for d in nl.devices) else (1, 2)


def candidates(nl: Netlist, r: Rules, fr: Frame) -> list:
    """[(rows, Floorplan or None, reason)] for every allowed height."""
    out = []
    for rows in allowed_rows(nl):
        try:
            out.append((rows, build(nl, r, fr, rows), None))
        except PinchError as e:
            out.append((rows, None, str(e)))
    return out
