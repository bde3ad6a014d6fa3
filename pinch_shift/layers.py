"""SG13G2 GDS layers by the kit's names: the one table every module reads.

(layer, datatype) as in the kit's sg13g2.lyp; `.pin` is the pin purpose (datatype 2) and
`.text` the label purpose (datatype 25) of a metal.
"""
from __future__ import annotations

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0), "Metal5.pin": (67, 2), "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopMetal1.pin": (126, 2), "TopMetal1.text": (126, 25),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0), "TopMetal2.pin": (134, 2), "TopMetal2.text": (134, 25),
    "NWell": (31, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}

# the routing stack: metal -> (drawing, pin) and the cut above it
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
# the whole conductor stack, for tracing a net to any pad: every metal and the cut above it
FULL_METALS = METALS + ("TopMetal1", "TopMetal2")
FULL_CUT_ABOVE = {**CUT_ABOVE, "Metal5": "TopVia1", "TopMetal1": "TopVia2"}


def ld(name: str) -> tuple[int, int]:
    """(layer, datatype) of a kit layer name, e.g. ld("Metal1.pin") == (8, 2)."""
    return LAYERS[name]
