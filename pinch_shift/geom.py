"""Geometry shared by draw, route, finish and edges: integer-nm boxes and the cell canvas.

Coordinates are integer nm (GDS dbu 1 nm); rule values are um floats and go through nm().
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .layers import LAYERS


def nm(um: float) -> int:
    return int(round(um * 1000))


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

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2

    def dist(self, o: "Box") -> float:
        dx = max(0, max(o.x0 - self.x1, self.x0 - o.x1))
        dy = max(0, max(o.y0 - self.y1, self.y0 - o.y1))
        return (dx * dx + dy * dy) ** 0.5

    def touches(self, o: "Box") -> bool:
        return not (o.x0 > self.x1 or self.x0 > o.x1 or o.y0 > self.y1 or self.y0 > o.y1)

    def bbox(self, o: "Box") -> "Box":
        return Box(min(self.x0, o.x0), min(self.y0, o.y0), max(self.x1, o.x1), max(self.y1, o.y1))

    def grown(self, d: int) -> "Box":
        return Box(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)


def growths(bb: Box, need: int) -> list:
    """Boxes that, added to an island with bounding box bb, give it ``need`` nm2 more: along
    each axis centred, then to either end, the shorter additions first."""
    out = []
    for span, vertical in ((bb.w, True), (bb.h, False)):
        ext = -(-need // span)
        ext = -(-ext // 10) * 10
        if vertical:
            cands = [Box(bb.x0, bb.y0 - ext // 2, bb.x1, bb.y1 + ext // 2),
                     Box(bb.x0, bb.y1, bb.x1, bb.y1 + ext), Box(bb.x0, bb.y0 - ext, bb.x1, bb.y0)]
        else:
            cands = [Box(bb.x0 - ext // 2, bb.y0, bb.x1 + ext // 2, bb.y1),
                     Box(bb.x1, bb.y0, bb.x1 + ext, bb.y1), Box(bb.x0 - ext, bb.y0, bb.x0, bb.y1)]
        out += [(ext, k, c) for k, c in enumerate(cands)]
    return [c for _, _, c in sorted(out, key=lambda t: (t[0], t[1]))]


def uv_box(axis: str, u0: int, u1: int, v0: int, v1: int) -> Box:
    """A box given along a region's axis u (x for rows, y for columns) and across it v."""
    if axis == "row":
        return Box(min(u0, u1), min(v0, v1), max(u0, u1), max(v0, v1))
    return Box(min(v0, v1), min(u0, u1), max(v0, v1), max(u0, u1))


@dataclass
class Canvas:
    """Shapes per layer with the net each belongs to (the router and the fault injectors find a
    net's metal without re-extracting it), labels, and the Metal1 terminals of each net."""
    name: str
    W: int
    H: int
    shapes: dict = field(default_factory=dict)      # layer -> [(Box, net or None)]
    labels: list = field(default_factory=list)      # (layer, text, x, y)
    terminals: dict = field(default_factory=dict)   # net -> [Box on Metal1]
    # layer -> [Box] drawn to merge with a neighbour's identical shape (the kit's frame: rails,
    # their taps and contacts, pSD strips and band, the row's NWell; supply stripes); edges.py
    # keeps everything else off the cell edges
    merging: dict = field(default_factory=dict)

    def add(self, layer: str, box: Box, net: str | None = None, merge: bool = False):
        if layer not in LAYERS:
            raise KeyError(f"unknown layer {layer}")
        self.shapes.setdefault(layer, []).append((box, net))
        if merge:
            self.merging.setdefault(layer, []).append(box)

    def of(self, layer: str):
        return self.shapes.get(layer, [])

    def terminal(self, net: str, box: Box, merge: bool = False):
        self.add("Metal1", box, net, merge)
        self.terminals.setdefault(net, []).append(box)

    def copy(self) -> "Canvas":
        return Canvas(self.name, self.W, self.H, {k: list(v) for k, v in self.shapes.items()},
                      list(self.labels), {k: list(v) for k, v in self.terminals.items()},
                      {k: list(v) for k, v in self.merging.items()})

    def to_gds(self, path):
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
            if ly.get_info(li).datatype == 25:
                continue
            reg = kdb.Region(top.shapes(li)).merged()
            top.shapes(li).clear()
            top.shapes(li).insert(reg)
        opt = kdb.SaveLayoutOptions()
        opt.write_context_info = False
        opt.gds2_write_timestamps = False     # two runs must give identical files
        ly.write(str(path), opt)
