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
            values[name] = float(c4m.get("hv_w") or 0.3)
        else:
            key = DECK_ONLY[name]
            if key not in deck:
                problems.append(f"{name}: the kit deck has no rule {key}")
                continue
            values[name] = float(deck[key])
    if problems:
        raise PinchError("rule values disagree with the kit deck:\n  " + "\n  ".join(problems))
    return Rules(**values)
