"""SG13G2 rule values for the generator.

Values come from c4m-pdk-ihpsg13g2 (PDKMaster's technology) and every one is checked against the
kit deck's sg13g2_tech_default.json: the deck is what signs the cell off, so a value that drifts
from it must stop synthesis rather than produce a cell that fails later.  A few rules exist only in
the deck (PDKMaster lacks them, see kit-notes); those are read from the deck and say so.
"""
from __future__ import annotations

import json
import os
from dataclasses import dataclass, fields
from functools import lru_cache
from pathlib import Path

from . import PinchError

GRID = 0.005


def snap(v: float) -> float:
    """Round to the 5 nm manufacturing grid (PDKMaster does not snap)."""
    return round(round(v / GRID) * GRID, 4)


def pdk_root() -> Path:
    """``$PDK_ROOT/ihp-sg13g2``, checked to exist: the one place the kit is looked up (callers
    re-raise the PinchError as their own kind, message unchanged, starting 'nokit')."""
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        raise PinchError("nokit: $PDK_ROOT does not hold ihp-sg13g2 (set PDK_ROOT to the kit's root)")
    return Path(root) / "ihp-sg13g2"


def deck_json_path() -> Path:
    return (pdk_root() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")


def load_deck(path: Path | None = None) -> dict:
    path = path or deck_json_path()
    if not path.is_file():
        raise PinchError(f"nokit: kit deck values not found at {path}")
    return json.loads(path.read_text())["drc_rules"]


@dataclass(frozen=True)
class Rules:
    grid: float
    act_w: float          # Act.a
    act_s: float          # Act.b
    act_area: float       # Act.d
    poly_w: float         # Gat.a
    poly_s: float         # Gat.b
    hv_gate_s: float      # Gat.b1
    lv_l: float           # Gat.a1
    hv_l: float           # Gat.a3
    hv_w: float           # hv min W
    poly_ext: float       # Gat.c endcap
    sd_ext: float         # Act.c (Activ past gate)
    poly_act_s: float     # Gat.d
    cnt_w: float          # Cnt.a
    cnt_s: float          # Cnt.b
    cnt_act_enc: float    # Cnt.c
    cnt_poly_enc: float   # Cnt.d
    cnt_poly_act_s: float  # Cnt.e
    cnt_gate_s: float     # Cnt.f
    m1_w: float           # M1.a
    m1_s: float           # M1.b
    m1_area: float        # M1.d
    m1_cnt_enc: float     # M1.c1 (two opposite sides)
    m2_w: float           # Mn.a
    m2_s: float           # Mn.b
    m2_area: float        # Mn.d
    v1_w: float           # V1.a
    v1_s: float           # V1.b
    v1_enc: float         # V1.c
    v1_enc2: float        # V1.c1
    vn_enc: float         # Vn.c
    vn_enc2: float        # Vn.c1
    vn_s: float           # Vn.b (Via2 and up)
    nw_w: float           # NW.a
    nw_s: float           # NW.b
    nw_enc_lv: float      # NW.c
    nw_enc_hv: float      # NW.c1
    nw_sep_lv: float      # NW.d
    nw_sep_hv: float      # NW.d1
    psd_w: float          # pSD.a
    psd_s: float          # pSD.b
    psd_enc_act: float    # pSD.c
    psd_sep_act: float    # pSD.d
    psd_gate_lv: float    # pSD.i
    psd_gate_hv: float    # pSD.i1
    nsd_gate_lv: float    # pSD.j
    nsd_gate_hv: float    # pSD.j1
    tgo_enc_act: float    # TGO.a
    tgo_act_s: float      # TGO.b
    tgo_gate_enc: float   # TGO.c
    tgo_w: float          # TGO.f
    tgo_s: float          # TGO.e
    # deck-only rules (PDKMaster lacks them)
    nw_b1: float          # NW.b1 PWell between NWells of different nets
    nw_e: float           # NW.e NWell enclosure of ntap
    nw_e1: float          # NW.e1 NWell enclosure of ntap in ThickGateOx
    nw_f: float           # NW.f NWell space to ptap
    psd_tap_enc: float    # pSD.c1
    psd_ntap_s: float     # pSD.d1
    cnt_g1: float         # Cnt.g1
    cnt_g2: float         # Cnt.g2
    m1_wide_s: float      # M1.e
    m1_wide_w: float      # M1.e: Metal1 wider than this ...
    m1_wide_run: float    # M1.e: ... over a parallel run longer than this

    def __getitem__(self, k):
        return getattr(self, k)


# field -> (deck key, where it comes from).  For the c4m side a callable on (tech, prims).
def _c4m_values():
    from c4m.pdk.ihpsg13g2 import tech
    P = tech.primitives

    def enc(e, i=0):
        v = e.spec
        return v if isinstance(v, float) else v[i]

    def spacing(a, b):
        for p in P:
            if type(p).__name__ == "Spacing":
                n1 = [x.name for x in p.primitives1]
                n2 = [x.name for x in p.primitives2]
                if a in n1 and b in n2 or b in n1 and a in n2:
                    return p.min_space
        raise PinchError(f"c4m-pdk-ihpsg13g2 has no spacing rule between {a} and {b}")

    act, poly = P["Activ"], P["GatPoly"]
    lvg, hvg = P["lvmosgate"], P["hvmosgate"]
    tgo = P["ThickGateOx"]
    return {
        "grid": tech.grid,
        "act_w": act.min_width, "act_s": act.min_space, "act_area": act.min_area,
        "poly_w": poly.min_width, "poly_s": poly.min_space,
        "hv_gate_s": hvg.min_gate_space,
        "lv_l": lvg.min_width, "hv_l": hvg.min_l, "hv_w": hvg.min_w,
        "poly_ext": lvg.min_polyactive_extension, "sd_ext": lvg.min_sd_width,
        "poly_act_s": spacing("Activ", "GatPoly"),
        "cnt_w": P["Cont"].width, "cnt_s": P["Cont"].min_space,
        "cnt_act_enc": enc(P["Cont"].min_bottom_enclosure[0]),
        "cnt_poly_enc": enc(P["Cont"].min_bottom_enclosure[1]),
        "cnt_poly_act_s": spacing("Cont", "Activ"),
        "cnt_gate_s": lvg.min_contactgate_space,
        "m1_w": P["Metal1"].min_width, "m1_s": P["Metal1"].min_space,
        "m1_area": P["Metal1"].min_area,
        "m1_cnt_enc": enc(P["Cont"].min_top_enclosure[0], 1),
        "m2_w": P["Metal2"].min_width, "m2_s": P["Metal2"].min_space,
        "m2_area": P["Metal2"].min_area,
        "v1_w": P["Via1"].width, "v1_s": P["Via1"].min_space,
        "v1_enc": enc(P["Via1"].min_bottom_enclosure[0], 0),
        "v1_enc2": enc(P["Via1"].min_bottom_enclosure[0], 1),
        "vn_enc": enc(P["Via1"].min_top_enclosure[0], 0),
        "vn_enc2": enc(P["Via1"].min_top_enclosure[0], 1),
        "vn_s": P["Via2"].min_space,
        "nw_w": P["NWell"].min_width, "nw_s": P["NWell"].min_space,
        "nw_enc_lv": enc(act.min_well_enclosure[0]),
        "nw_enc_hv": enc(act.min_well_enclosure4oxide[tgo][0]),
        "nw_sep_lv": enc(act.min_substrate_enclosure),
        "nw_sep_hv": enc(act.min_substrate_enclosure4oxide[tgo]),
        "psd_w": P["pSD"].min_width, "psd_s": P["pSD"].min_space,
        "psd_enc_act": enc(act.min_implant_enclosure[0]),
        "psd_sep_act": spacing("Activ", "pSD"),
        "psd_gate_lv": enc(P["sg13g2_lv_pmos"].min_gateimplant_enclosure[0]),
        "psd_gate_hv": enc(P["sg13g2_hv_pmos"].min_gateimplant_enclosure[0]),
        "nsd_gate_lv": spacing("gate:mosfet:sg13g2_lv_nmos", "pSD"),
        "nsd_gate_hv": spacing("gate:mosfet:sg13g2_hv_nmos", "pSD"),
        "tgo_enc_act": enc(act.min_oxide_enclosure[0]),
        "tgo_act_s": spacing("Activ", "ThickGateOx"),
        "tgo_gate_enc": enc(hvg.min_gateoxide_enclosure, 0),
        "tgo_w": tgo.min_width, "tgo_s": tgo.min_space,
    }


# Each generator field and the deck key that signs it off.
DECK_KEYS = {
    "grid": "grid", "act_w": "Act_a", "act_s": "Act_b", "act_area": "Act_d", "poly_w": "Gat_a", "poly_s": "Gat_b",
    "hv_gate_s": "Gat_b1", "lv_l": "Gat_a1", "hv_l": "Gat_a3", "poly_ext": "Gat_c",
    "sd_ext": "Act_c", "poly_act_s": "Gat_d", "cnt_w": "Cnt_a", "cnt_s": "Cnt_b",
    "cnt_act_enc": "Cnt_c", "cnt_poly_enc": "Cnt_d", "cnt_poly_act_s": "Cnt_e",
    "cnt_gate_s": "Cnt_f", "m1_w": "M1_a", "m1_s": "M1_b", "m1_area": "M1_d",
    "m1_cnt_enc": "M1_c1", "m2_w": "Mn_a", "m2_s": "Mn_b", "m2_area": "Mn_d", "v1_w": "V1_a",
    "v1_s": "V1_b", "v1_enc": "V1_c", "v1_enc2": "V1_c1", "vn_enc": "Vn_c", "vn_enc2": "Vn_c1",
    "vn_s": "Vn_b",
    "nw_w": "NW_a", "nw_s": "NW_b", "nw_enc_lv": "NW_c", "nw_enc_hv": "NW_c1",
    "nw_sep_lv": "NW_d", "nw_sep_hv": "NW_d1", "psd_w": "pSD_a", "psd_s": "pSD_b",
    "psd_enc_act": "pSD_c", "psd_sep_act": "pSD_d", "psd_gate_lv": "pSD_i",
    "psd_gate_hv": "pSD_i1", "nsd_gate_lv": "pSD_j", "nsd_gate_hv": "pSD_j1",
    "tgo_enc_act": "TGO_a", "tgo_act_s": "TGO_b", "tgo_gate_enc": "TGO_c", "tgo_w": "TGO_f",
    "tgo_s": "TGO_e",
}
# Not in PDKMaster: taken from the deck itself.
DECK_ONLY = {
    "nw_b1": "NW_b1", "nw_e": "NW_e", "nw_e1": "NW_e1", "nw_f": "NW_f",
    "psd_tap_enc": "pSD_c1", "psd_ntap_s": "pSD_d1", "cnt_g1": "Cnt_g1", "cnt_g2": "Cnt_g2",
    "m1_wide_s": "M1_e", "m1_wide_w": "M1_e_w", "m1_wide_run": "M1_e_cr", "hv_w": None,
}


def load_rules(deck: dict | None = None, c4m: dict | None = None) -> Rules:
    """Rule values from c4m-pdk-ihpsg13g2, each checked against the kit deck.

    `deck` and `c4m` can be handed in (tests damage a value to prove the check bites)."""
    deck = load_deck() if deck is None else deck
    c4m = _c4m_values() if c4m is None else c4m
    values, problems = {}, []
    for f in fields(Rules):
        name = f.name
        if name in DECK_KEYS:
            key = DECK_KEYS[name]
            if name not in c4m or c4m[name] is None:
                problems.append(f"{name}: c4m-pdk-ihpsg13g2 gives no value (deck {key})")
                continue
            if key not in deck:
                problems.append(f"{name}: the kit deck has no rule {key}")
                continue
            if abs(float(deck[key]) - float(c4m[name])) > 1e-9:
                problems.append(f"{name}: c4m-pdk-ihpsg13g2 says {c4m[name]}, "
                                f"the kit deck's {key} says {deck[key]}")
                continue
            values[name] = float(c4m[name])
        elif name == "hv_w":
            if c4m.get("hv_w") is None:
                problems.append("hv_w: c4m-pdk-ihpsg13g2 gives no thick-oxide minimum W "
                                "(hvmosgate.min_w)")
                continue
            values[name] = float(c4m["hv_w"])
        else:
            key = DECK_ONLY[name]
            if key not in deck:
                problems.append(f"{name}: the kit deck has no rule {key}")
                continue
            values[name] = float(deck[key])
    if problems:
        raise PinchError("rule values disagree with the kit deck:\n  " + "\n  ".join(problems))
    return Rules(**values)


# ---------------------------------------------------------------- device minimum sizes

# Each kit device: its c4m-pdk-ihpsg13g2 MOSFET, the kit PCell whose minW/minL must agree, and
# the deck's gate-length rule.  c4m has one thick-oxide gate (hvmosgate) with one min_l, the
# nMOS rule Gat.a3 (0.45 um); the deck's Gat.a4 and the kit's pmosHV PCell allow a thick pMOS
# 0.40 um, so L is the deck's rule of that device, compared with the PCell (and with c4m where
# c4m has a value of that device's own).
DEVICE_SOURCES = {
    "sg13_lv_nmos": ("sg13g2_lv_nmos", "nmos", "Gat_a1"),
    "sg13_lv_pmos": ("sg13g2_lv_pmos", "pmos", "Gat_a1"),
    "sg13_hv_nmos": ("sg13g2_hv_nmos", "nmosHV", "Gat_a3"),
    "sg13_hv_pmos": ("sg13g2_hv_pmos", "pmosHV", "Gat_a4"),
}
C4M_OWN_L = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos"}


@dataclass(frozen=True)
class MinSize:
    """A device's smallest legal gate (um) and where each figure comes from."""
    w: float
    l: float
    w_source: str
    l_source: str


def pcell_params_path() -> Path:
    return pdk_root() / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"


_UNITS = {"u": 1.0, "n": 1e-3}


def _um(key: str, text) -> float:
    t = str(text).strip()
    try:
        return round(float(t[:-1]) * _UNITS[t[-1]], 4) if t[-1:] in _UNITS else round(float(t) * 1e6, 4)
    except ValueError:
        raise PinchError(f"the kit PCell parameter {key} = {text!r} is not a length") from None


def _pcell_minimums(path: Path | None = None) -> dict:
    """{PCell parameter: um} of the kit PCells' ``<cell>_minW`` / ``<cell>_minL`` for the
    cells of DEVICE_SOURCES."""
    path = path or pcell_params_path()
    if not path.is_file():
        raise PinchError(f"nokit: the kit PCell parameters are not at {path}")
    want = {f"{cell}_{q}" for _, cell, _ in DEVICE_SOURCES.values() for q in ("minW", "minL")}
    found = {}

    def walk(o):
        if isinstance(o, dict):
            for k, v in o.items():
                if k in want and not isinstance(v, (dict, list)):
                    found[k] = _um(k, v)
                else:
                    walk(v)
        elif isinstance(o, list):
            for v in o:
                walk(v)
    walk(json.loads(path.read_text()))
    return found


def _c4m_minimums() -> dict:
    from c4m.pdk.ihpsg13g2 import tech
    out = {}
    for model, (prim, _, _) in DEVICE_SOURCES.items():
        m = tech.primitives[prim].computed
        out[model] = (float(m.min_w), float(m.min_l))
    return out


def device_minimums(c4m: dict | None = None, pcell: dict | None = None,
                    deck: dict | None = None) -> dict:
    """{kit device: MinSize}: W from c4m-pdk-ihpsg13g2, L from the deck's gate-length rule,
    each compared with the kit PCell's minW / minL; a disagreement stops here (the arguments
    let a test hand in a damaged source)."""
    c4m = _c4m_minimums() if c4m is None else c4m
    pcell = _pcell_minimums() if pcell is None else pcell
    deck = load_deck() if deck is None else deck
    out, problems = {}, []
    for model, (prim, cell, rule) in DEVICE_SOURCES.items():
        cw, cl = c4m[model]
        dl = deck.get(rule)
        pw, pl = pcell.get(f"{cell}_minW"), pcell.get(f"{cell}_minL")
        if dl is None or pw is None or pl is None:
            problems.append(f"{model}: missing {rule} in the deck or {cell}_minW/_minL "
                            "in the kit PCell parameters")
            continue
        if abs(cw - pw) > 1e-9:
            problems.append(f"{model}: c4m-pdk-ihpsg13g2 {prim} min W {cw} um, the kit PCell "
                            f"{cell}_minW {pw} um")
        if abs(float(dl) - pl) > 1e-9:
            problems.append(f"{model}: the kit deck's {rule} {dl} um, the kit PCell "
                            f"{cell}_minL {pl} um")
        if model in C4M_OWN_L and abs(cl - float(dl)) > 1e-9:
            problems.append(f"{model}: c4m-pdk-ihpsg13g2 {prim} min L {cl} um, the kit "
                            f"deck's {rule} {dl} um")
        out[model] = MinSize(
            w=cw, l=float(dl),
            w_source=f"c4m-pdk-ihpsg13g2 {prim} min W, the kit PCell's {cell}_minW",
            l_source=f"the kit deck's {rule.replace('_', '.')}, the kit PCell's {cell}_minL")
    if problems:
        raise PinchError("device minimum sizes disagree:\n  " + "\n  ".join(problems))
    return out


@lru_cache(maxsize=1)
def kit_device_minimums() -> dict:
    """device_minimums() read once a process (c4m's import takes seconds)."""
    return device_minimums()
