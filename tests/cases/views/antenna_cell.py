"""FAKE TEST CASE: a hand-drawn single-height cell with known gate and diffusion areas, for the
LEF antenna tests (not a real layout: no implants or wells, not DRC-clean).

Frame 2.88 x 3.78 um (CoreSite), VSS rail at y=0, VDD rail at y=3.78 (Metal1 pins).
Three transistors, all coordinates in nm; channel = GatPoly AND Activ:
  T1 lv nMOS, gate A:   Activ x 300..1100, y 600..1100; GatPoly x 600..730
                        channel 0.13 x 0.50 = 0.065;  S/D left  0.30 x 0.50 = 0.15  -> VSS
                                                      S/D right 0.37 x 0.50 = 0.185 -> X
  T2 thick pMOS, gate A (ThickGateOx over it): Activ x 300..1500, y 2300..3100; GatPoly x 700..1150
                        channel 0.45 x 0.80 = 0.36;   S/D left  0.40 x 0.80 = 0.32  -> VDD
                                                      S/D right 0.35 x 0.80 = 0.28  -> X
  T3 lv nMOS, gate X (an output feeding a gate back), its left S/D on A (a pass device's
     diffusion on an input):
                        Activ x 1900..2600, y 600..1005; GatPoly x 2150..2280
                        channel 0.13 x 0.405 = 0.05265; S/D left 0.25 x 0.405 = 0.10125 -> A
                                                        S/D right 0.32 x 0.405 = 0.1296 -> VSS
Per pin, so:
  A: gate 0.065 + 0.36 = 0.425; diff 0.10125 (-> "0.1013" at 4 decimals, half up)
  X: gate 0.05265 (-> "0.0527");  diff 0.185 + 0.28 = 0.465
A's pin is on Metal1 and on a Metal2 pad; T3's A diffusion reaches A through
Cont-Metal1-Via1-Metal2-Via2-Metal3-Via2-Metal2-Via1-Metal1, i.e. the whole stack.

cut_gate=True leaves a 50 nm gap between T2's gate and its contacted GatPoly pad, so A drives
only T1: gate 0.065.
"""
import klayout.db as kdb

W, H = 2880, 3780           # dbu (1 nm)
LAYERS = {"ACT": (1, 0), "POLY": (5, 0), "CONT": (6, 0), "M1": (8, 0), "M1P": (8, 2),
          "M1L": (8, 25), "V1": (19, 0), "M2": (10, 0), "M2P": (10, 2), "M2L": (10, 25),
          "V2": (29, 0), "M3": (30, 0), "TGO": (44, 0), "BND": (189, 4)}


def draw(path, cell="ant_cell", cut_gate=False):
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(cell)
    li = {k: ly.layer(*v) for k, v in LAYERS.items()}

    def box(layer, *xy):
        c.shapes(li[layer]).insert(kdb.Box(*xy))

    def pin(metal, net, shape, label_at):
        c.shapes(li[metal]).insert(shape)
        c.shapes(li[metal + "P"]).insert(shape)
        c.shapes(li[metal + "L"]).insert(kdb.Text(net, kdb.Trans(*label_at)))

    box("BND", 0, 0, W, H)
    pin("M1", "VSS", kdb.Box(0, -220, W, 220), (1440, 0))
    pin("M1", "VDD", kdb.Box(0, H - 220, W, H + 220), (1440, H))
    # T1
    box("ACT", 300, 600, 1100, 1100)
    box("POLY", 600, 450, 730, 1600)
    box("POLY", 560, 1300, 800, 1600)
    box("CONT", 600, 1370, 760, 1530)          # gate -> A
    box("CONT", 380, 770, 540, 930)            # left S/D -> VSS
    box("CONT", 850, 770, 1010, 930)           # right S/D -> X
    box("M1", 330, 0, 580, 1000)
    # T2 (thick oxide)
    box("TGO", 200, 2050, 1600, 3350)
    box("ACT", 300, 2300, 1500, 3100)
    box("POLY", 700, 2150, 1150, 3250)
    box("POLY", 700, 1800, 1150, 2100 if cut_gate else 2150)
    box("CONT", 850, 1900, 1010, 2060)         # pad -> A
    box("CONT", 420, 2620, 580, 2780)          # left S/D -> VDD
    box("CONT", 1250, 2620, 1410, 2780)        # right S/D -> X
    box("M1", 330, 2550, 650, H)
    # T3
    box("ACT", 1900, 600, 2600, 1005)
    box("POLY", 2150, 450, 2280, 1250)
    box("POLY", 2110, 1250, 2320, 1550)
    box("CONT", 2135, 1320, 2295, 1480)        # gate -> X
    box("CONT", 1950, 720, 2110, 880)          # left S/D -> A (through the stack)
    box("CONT", 2360, 720, 2520, 880)          # right S/D -> VSS
    box("M1", 2330, 0, 2560, 950)
    # A: Metal1 pin over both gate contacts, and a Metal2 pin pad
    pin("M1", "A", kdb.Box(500, 1300, 1100, 2150), (800, 1700))
    pin("M2", "A", kdb.Box(600, 1900, 880, 2170), (740, 2035))
    box("V1", 650, 1950, 840, 2140)
    box("V2", 650, 1950, 840, 2140)
    box("M3", 600, 1900, 2160, 2170)
    box("V2", 1935, 1950, 2125, 2140)
    box("M2", 1900, 650, 2160, 2170)
    box("V1", 1930, 700, 2120, 890)
    box("M1", 1920, 650, 2130, 950)
    # X: T1 and T2 drains and T3's gate
    x = (kdb.Region(kdb.Box(800, 700, 1500, 1000)) + kdb.Region(kdb.Box(1200, 700, 1500, 2850))
         + kdb.Region(kdb.Box(1200, 1250, 2400, 1550))).merged()
    for p in x.each():
        pin("M1", "X", p, (1350, 2000))
    ly.write(str(path))
    return path
