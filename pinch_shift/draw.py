"""Draw a placed cell: frame (rails, taps, wells, implants, ThickGateOx) and the device chains.

Shapes are kept per layer with the net they belong to, so the router and the fault injectors can
find a net's metal without re-extracting it.  Coordinates are integer nm (GDS dbu 1 nm).

Drawing uses klayout.db boxes directly: PDKMaster's layouter places MOSFETs with vertical gates
on its own grid, while this floorplan needs horizontal gates stacked along y against the kit's
rails, so the primitives are drawn here from the same rule values (see README).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .frame import Frame
from .place import Placement, nm, pad_ext
from .rules import Rules

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25), "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25), "NWell": (31, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x0 > self.x1 or self.y0 > self.y1:
            raise ValueError(f"bad box {self}")

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0

    def dist(self, o: "Box") -> float:
        dx = max(0, max(o.x0 - self.x1, self.x0 - o.x1))
        dy = max(0, max(o.y0 - self.y1, self.y0 - o.y1))
        return (dx * dx + dy * dy) ** 0.5

    def touches(self, o: "Box") -> bool:
        return not (o.x0 > self.x1 or self.x0 > o.x1 or o.y0 > self.y1 or self.y0 > o.y1)

    def overlaps(self, o: "Box") -> bool:
        """Share area, or an edge over a length (so they merge into one polygon)."""
        ix = min(self.x1, o.x1) - max(self.x0, o.x0)
        iy = min(self.y1, o.y1) - max(self.y0, o.y0)
        return ix >= 0 and iy >= 0 and (ix > 0 or iy > 0) and not (ix == 0 and iy == 0)

    def bbox(self, o: "Box") -> "Box":
        return Box(min(self.x0, o.x0), min(self.y0, o.y0), max(self.x1, o.x1), max(self.y1, o.y1))


@dataclass
class Canvas:
    name: str
    W: int
    H: int
    shapes: dict = field(default_factory=dict)      # layer -> [(Box, net or None)]
    labels: list = field(default_factory=list)      # (layer, text, x, y)
    terminals: dict = field(default_factory=dict)   # net -> [Box on Metal1]
    # layer -> [Box] drawn to merge with a neighbour's identical shape (the kit's frame: rails,
    # their taps and contacts, pSD strips and band, the VDD NWell; the VDDH stripe); edges.py
    # keeps everything else off the cell edges
    merging: dict = field(default_factory=dict)

    def add(self, layer: str, box: Box, net: str | None = None, merge: bool = False):
        self.shapes.setdefault(layer, []).append((box, net))
        if merge:
            self.merging.setdefault(layer, []).append(box)

    def of(self, layer: str):
        return self.shapes.get(layer, [])

    def terminal(self, net: str, box: Box, merge: bool = False):
        self.add("Metal1", box, net, merge)
        self.terminals.setdefault(net, []).append(box)

    def to_gds(self, path, extra_cells=None):
        import klayout.db as kdb
        ly = kdb.Layout()
        ly.dbu = 0.001
        top = ly.create_cell(self.name)
        for layer, items in sorted(self.shapes.items()):
            li = ly.layer(*LAYERS[layer])
            for b, _ in items:
                top.shapes(li).insert(kdb.Box(b.x0, b.y0, b.x1, b.y1))
        for layer, text, x, y in self.labels:
            li = ly.layer(*LAYERS[layer])
            top.shapes(li).insert(kdb.Text(text, kdb.Trans(x, y)))
        # merge per layer so the file is compact and deterministic
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            if info.datatype == 25:
                continue
            reg = kdb.Region(top.shapes(li)).merged()
            top.shapes(li).clear()
            top.shapes(li).insert(reg)
        opt = kdb.SaveLayoutOptions()
        opt.write_context_info = False
        opt.gds2_write_timestamps = False     # two runs must give identical files
        ly.write(str(path), opt)


def contacts_in(x0: int, x1: int, r: Rules, pitch_min: int | None = None):
    """Centred row of contact x positions (left edges) in an Activ span [x0, x1]."""
    w, s, e = nm(r.cnt_w), nm(r.cnt_s), nm(r.cnt_act_enc)
    avail = x1 - x0 - 2 * e
    n = max(1, (avail + s) // (w + s))
    total = n * w + (n - 1) * s
    start = x0 + (x1 - x0 - total) // 2
    start -= start % 5
    return [start + i * (w + s) for i in range(n)]


def draw(p: Placement, r: Rules, fr: Frame) -> Canvas:
    cv = Canvas(p.name, p.W, p.H)
    W, H = p.W, p.H
    rail_h = nm(fr.rail_w / 2)
    mid = H // 2
    cv.add("prBoundary", Box(0, 0, W, H))
    for y, net in ((0, "VSS"), (mid, "VDD"), (H, "VSS")):
        cv.terminal(net, Box(0, y - rail_h, W, y + rail_h), merge=True)
    cw = nm(r.cnt_w)
    site = nm(fr.site_w)
    # substrate taps under both VSS rails, as in the kit's cells
    ta0, ta1 = nm(fr.tap_act[0]), nm(fr.tap_act[1])
    tp0, tp1 = nm(fr.tap_psd[0]), nm(fr.tap_psd[1])
    po = nm(fr.psd_over)
    for y in (0, H):
        cv.add("Activ", Box(0, y + ta0, W, y + ta1), "VSS", merge=True)
        cv.add("pSD", Box(-po, y + tp0, W + po, y + tp1), merge=True)
        for xc in range(site // 2, W, site):
            cv.add("Cont", Box(xc - cw // 2, y - cw // 2, xc + cw // 2, y + cw // 2), "VSS",
                   merge=True)
    # NWells: the VDD one is the kit row's and merges; VDDH keeps its distance (edges.py)
    for x0, y0, x1, y1, net in p.nwells:
        cv.add("NWell", Box(x0, y0, x1, y1), net, merge=net == "VDD")
    # thin-oxide region: VDD NWell tap under the VDD rail and the kit's pSD bands
    lv = [c for c in p.chains if c.column == "LV"]
    lv_x = p.columns["LV"]
    lv_w = max([c.w for c in lv] + [nm(r.act_w)])
    n0, n1 = nm(fr.ntap_act[0]), nm(fr.ntap_act[1])
    ntap_r = lv_x + lv_w
    cv.add("Activ", Box(0, n0, ntap_r, n1), "VDD", merge=True)
    for xc in range(site // 2, ntap_r - cw // 2 - nm(r.cnt_act_enc) + 1, site):
        cv.add("Cont", Box(xc - cw // 2, mid - cw // 2, xc + cw // 2, mid + cw // 2), "VDD",
               merge=True)
    b0, b1 = nm(fr.psd_band[0]), nm(fr.psd_band[1])
    psd_r = lv_x + lv_w + nm(r.psd_gate_lv)
    cv.add("pSD", Box(-po, b0, psd_r, b1), merge=True)
    cv.add("pSD", Box(-po, H - b1, psd_r, H - b0), merge=True)
    # thick oxide over the whole hv region
    if p.tgo:
        cv.add("ThickGateOx", Box(*p.tgo))
    # device chains
    pe_poly0 = nm(-r.cnt_act_enc + r.m1_cnt_enc + r.m1_s - r.cnt_poly_enc)
    pad_cx0 = nm(-r.cnt_act_enc + r.m1_cnt_enc + r.m1_s)
    pad_poly1 = pad_ext(r)
    psd_boxes = []
    for c in p.chains:
        x, w = c.x, c.w
        cv.add("Activ", Box(x, c.y0, x + w, c.y1), None)
        for (g0, g1, f) in c.gates:
            gc = (g0 + g1) // 2
            ph = max(g1 - g0, cw + 2 * nm(r.cnt_poly_enc))
            cv.add("GatPoly", Box(x - nm(r.poly_ext), g0, x + w + pe_poly0, g1), f.g)
            cv.add("GatPoly", Box(x + w + pe_poly0, gc - ph // 2, x + w + pad_poly1,
                                  gc - ph // 2 + ph), f.g)
            cx = x + w + pad_cx0
            cv.add("Cont", Box(cx, gc - cw // 2, cx + cw, gc + cw // 2), f.g)
            e = nm(r.m1_cnt_enc)
            cv.terminal(f.g, Box(cx, gc - cw // 2 - e, cx + cw, gc + cw // 2 + e))
        for (s0, s1, yc, net) in c.sds:
            if yc is None:
                continue
            xs = contacts_in(x, x + w, r)
            for cx in xs:
                cv.add("Cont", Box(cx, yc - cw // 2, cx + cw, yc + cw // 2), net)
            e = nm(r.m1_cnt_enc)
            cv.terminal(net, Box(xs[0] - e, yc - cw // 2, xs[-1] + cw + e, yc + cw // 2))
        if c.chain.fingers[0].kind == "p" and c.column != "LV":
            enc = max(nm(r.psd_gate_hv), nm(r.psd_enc_act))
            psd_boxes.append(Box(x - enc, c.y0 - nm(r.psd_enc_act), x + w + enc,
                                 c.y1 + nm(r.psd_enc_act)))
    # pSD of stacked pMOS chains: close gaps below pSD.b (no tap sits in such a gap)
    psd_boxes.sort(key=lambda b: (b.x0, b.y0))
    merged = []
    for b in psd_boxes:
        if merged and merged[-1].x0 == b.x0 and b.y0 - merged[-1].y1 < nm(r.psd_s):
            merged[-1] = merged[-1].bbox(b)
        else:
            merged.append(b)
    for b in merged:
        cv.add("pSD", b)
    # NWell taps of the VDDH well
    for t in p.taps:
        cv.add("Activ", Box(t.x0, t.y0, t.x1, t.y1), t.net)
        yc = (t.y0 + t.y1) // 2
        xs = contacts_in(t.x0, t.x1, r)
        for cx in xs:
            cv.add("Cont", Box(cx, yc - cw // 2, cx + cw, yc + cw // 2), t.net)
        e = nm(r.m1_cnt_enc)
        cv.terminal(t.net, Box(xs[0] - e, yc - cw // 2, xs[-1] + cw + e, yc + cw // 2))
    return cv
