"""Draw a small double-height test cell for the VDDH QA rule (written at test time; GDS is git-ignored).

Frame 2.88 x 7.56 um (prBoundary 189/4); Metal1 rails VSS y=0, VDD y=3.78, VSS y=7.56 (0.44 wide,
labels 8/25). VDDH: Metal3 pin 30/2 + label 30/25 -> Via2 -> Metal2 -> Via1 -> two Metal1 islands
(one reached only through Metal2), the lower one 0.70 um above the VDD rail band, plus a GatPoly
finger reached through a Cont. variant:
  "good"  as above: QA clean
  "side"  the lower VDDH Metal1 island extended to the cell's left side (off the rails)
  "rail"  the lower island touching the VDD rail band (y = 3.78 + 0.22)
  "m1label" an extra VDDH text on Metal1 (8/25) over the upper island
"""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

W, H = 2880, 7560


def make(path, variant: str = "good", name: str = "vddh_demo") -> Path:
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)

    def box(ld, x1, y1, x2, y2):
        c.shapes(ly.layer(*ld)).insert(db.Box(x1, y1, x2, y2))

    def text(ld, s, x, y):
        c.shapes(ly.layer(*ld)).insert(db.Text(s, db.Trans(x, y)))

    box((189, 4), 0, 0, W, H)
    for y, net in ((0, "VSS"), (3780, "VDD"), (7560, "VSS")):
        box((8, 0), 0, y - 220, W, y + 220)
        box((8, 2), 0, y - 220, W, y + 220)
        text((8, 25), net, W // 2, y)
    # upper island with the via stack to the Metal3 pin
    box((8, 0), 1000, 5200, 1600, 5700)
    box((19, 0), 1205, 5355, 1395, 5545)
    box((10, 0), 200, 5100, 1600, 5800)
    box((29, 0), 1205, 5355, 1395, 5545)
    box((30, 0), 1000, 5000, 1600, 6000)
    box((30, 2), 1000, 5000, 1600, 6000)
    text((30, 25), "VDDH", 1300, 5500)
    # lower island, reached only through Metal2 (Via1 at its top end)
    lo_y1 = 4000 if variant == "rail" else 4700
    lo_x1 = 0 if variant == "side" else 200
    box((8, 0), lo_x1, lo_y1, 700, 5450)
    box((19, 0), 355, 5200, 545, 5390)
    # a GatPoly finger contacted from the upper island
    box((5, 0), 1800, 5300, 2100, 6500)
    box((8, 0), 1600, 5400, 2050, 5600)
    box((6, 0), 1870, 5420, 2030, 5580)
    # an unrelated net A on Metal1, labelled
    box((8, 0), 2300, 1000, 2600, 2000)
    text((8, 25), "A", 2450, 1500)
    if variant == "m1label":
        text((8, 25), "VDDH", 1300, 5450)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path
