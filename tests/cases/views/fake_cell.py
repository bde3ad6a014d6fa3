"""FAKE TEST CASE: draws a small double-height cell GDS for the LEF tests (not a real layout).

lsup_xc_1 frame per docs/CONVENTIONS.md: 2.88 x 7.56 um prBoundary, Metal1 rails 0.44 wide
(VSS at y=0 and y=7.56, VDD at y=3.78), A and X pins on Metal1 (X L-shaped), VDDH on Metal3,
plus inner Metal1/Metal2/Metal3 wiring that must land in OBS.  GDS is never committed, so the
tests draw it at run time.  Beside the GDS goes the cell's CDL (fake_build's, renamed), as in a
build/<cell>/ folder: the LEF takes its pin roles from that CDL's cell spec.
"""
import re
from pathlib import Path

import klayout.db as kdb

SPEC_CDL = Path(__file__).parent / "fake_build" / "lsup_xc_1" / "lsup_xc_1.cdl"

W, H = 2880, 7560           # dbu (1 nm)
LAYERS = {"M1": (8, 0), "M1P": (8, 2), "M1L": (8, 25), "M2": (10, 0), "M3": (30, 0),
          "M3P": (30, 2), "M3L": (30, 25), "BND": (189, 4), "ACT": (1, 0), "V1": (19, 0)}


def draw(path, cell="lsup_xc_1", label_top_vss=True):
    """label_top_vss=False leaves the top VSS rail unlabelled (as a generator may): it joins the
    labelled bottom rail through Via1 and a Metal2 strap, so the LEF must still name it VSS."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(cell)
    li = {k: ly.layer(*v) for k, v in LAYERS.items()}

    def pin(metal, net, shape, label_at):
        c.shapes(li[metal]).insert(shape)
        c.shapes(li[metal + "P"]).insert(shape)
        c.shapes(li[metal + "L"]).insert(kdb.Text(net, kdb.Trans(*label_at)))

    c.shapes(li["BND"]).insert(kdb.Box(0, 0, W, H))
    pin("M1", "VSS", kdb.Box(0, -220, W, 220), (1440, 0))
    if label_top_vss:
        pin("M1", "VSS", kdb.Box(0, H - 220, W, H + 220), (1440, H))
    else:
        for k in ("M1", "M1P"):
            c.shapes(li[k]).insert(kdb.Box(0, H - 220, W, H + 220))
    for y in (0, H):
        c.shapes(li["V1"]).insert(kdb.Box(2600, y - 95, 2790, y + 95))
    c.shapes(li["M2"]).insert(kdb.Box(2570, -150, 2820, H + 150))
    pin("M1", "VDD", kdb.Box(0, 3560, W, 4000), (1440, 3780))
    pin("M1", "A", kdb.Box(300, 1500, 600, 2200), (450, 1850))
    xs = kdb.Polygon([kdb.Point(*p) for p in
                      ((2200, 4600), (2500, 4600), (2500, 6500), (1800, 6500), (1800, 6200),
                       (2200, 6200))])
    pin("M1", "X", xs, (2350, 5000))
    pin("M3", "VDDH", kdb.Box(200, 5000, 2600, 5600), (1400, 5300))
    # inner wiring (OBS): an M1 strap from a rail tap, an M2 jumper, an M3 stub
    c.shapes(li["M1"]).insert(kdb.Box(900, 220, 1160, 1300))      # joins VSS rail, not pin
    c.shapes(li["M1"]).insert(kdb.Box(1200, 4400, 1500, 6800))
    c.shapes(li["M2"]).insert(kdb.Box(1000, 4500, 2000, 4700))
    c.shapes(li["M3"]).insert(kdb.Box(200, 6000, 800, 6300))
    c.shapes(li["ACT"]).insert(kdb.Box(400, 700, 2400, 1300))
    ly.write(str(path))
    cdl = Path(path).with_name(f"{cell}.cdl")
    if not cdl.exists():
        cdl.write_text(re.sub(r"\blsup_xc_1\b", cell, SPEC_CDL.read_text()))
    return path
