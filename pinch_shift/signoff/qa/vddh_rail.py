# pinch-shift QA rule "VDDH never on a Metal1 rail" (KLayout Python script).
#
# Run stand-alone:
#   klayout -b -r vddh_rail.py -rd qa_input=CELL.gds [-rd qa_topcell=CELL] -rd qa_output=OUT.json
#           [-rd qa_net=VDDH] [-rd qa_row_height=3.78] [-rd qa_rail_half=0.22] [-rd qa_layers=JSON]
# or from Python (pinch_shift.signoff.qa runs it with runpy and the klayout module).
#
# The layer numbers are not written here: they come from pinch_shift.layers, the project's one
# table.  KLayout's own Python (klayout -b) usually cannot import the package, so the caller
# passes the table in (qa_layers: JSON of {kit layer name: [layer, datatype]}, as
# pinch_shift.signoff.qa does); without it the script imports pinch_shift.layers itself, which
# the binary finds when KLAYOUT_PYTHONPATH (not PYTHONPATH) holds the project folder.
#
# Rule, by connectivity and geometry:
#   The net carrying the label VDDH is traced through the SG13G2 stack
#   (TopMetal2 ... Metal3 -Via2- Metal2 -Via1- Metal1 -Cont- GatPoly / Activ-outside-gates),
#   labels on <metal>/25 (text) or on the metal's drawing/pin layers.
#   QA.VDDH.rail      a Metal1 shape of that net overlaps or touches a rail band: full cell width,
#                     y = ybot + k * row_height +- rail_half, k = 0 .. rows (prBoundary, else bbox)
#   QA.VDDH.side      a Metal1 shape of that net touches the cell's left or right boundary
#   QA.VDDH.label_m1  a VDDH label (text) sits on a Metal1 layer (8/0, 8/2, 8/25)
#   QA.VDDH.short     the VDDH net also carries another supply/pin label (e.g. VDD, VSS)
#   QA.VDDH.missing   no VDDH label in the cell, or a VDDH label on no conductor
# Output: JSON {"cell", "net", "violations": [{"rule", "message", "box": [x1,y1,x2,y2] um}], "info"}

import json

import pya

# the conductors by kit name, bottom up; each via joins the metals either side of it
STACK_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
STACK_VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


def layer_table(given=None):
    """{kit layer name: (layer, datatype)}: ``given`` (a dict or its JSON), else pinch_shift.layers."""
    if not given:
        try:
            from pinch_shift.layers import LAYERS as given
        except ImportError:
            raise RuntimeError("no layer table: give -rd qa_layers=JSON of pinch_shift.layers.LAYERS "
                               "(or set KLAYOUT_PYTHONPATH to the project folder)") from None
    if isinstance(given, str):
        given = json.loads(given)
    return {name: tuple(v) for name, v in given.items()}


def _norm(s):
    return s.strip().rstrip("!:").upper()


def _box_um(box, dbu):
    return [round(box.left * dbu, 4), round(box.bottom * dbu, 4), round(box.right * dbu, 4), round(box.top * dbu, 4)]


def check_vddh_rail(layout, cell, net_name="VDDH", row_height=3.78, rail_half=0.22, layers=None):
    """Return (violations, info) for one cell of a pya.Layout; ``layers`` as for layer_table."""
    table = layer_table(layers)
    # (name, drawing, pin, text) of the conductors
    METALS = [(m, table[m], table[m + ".pin"], table[m + ".text"]) for m in STACK_METALS]
    VIAS = [(v, table[v]) for v in STACK_VIAS]
    ACTIV, GATPOLY, CONT, PRBOUNDARY = (table[n] for n in ("Activ", "GatPoly", "Cont", "prBoundary"))
    dbu = layout.dbu
    want = _norm(net_name)
    viol = []

    def add(rule, msg, box):
        viol.append({"rule": rule, "message": msg, "box": _box_um(box, dbu)})

    def li(ld):
        return layout.find_layer(ld[0], ld[1])

    def texts_on(ld):
        idx = li(ld)
        if idx is None:
            return []
        out = []
        it = cell.begin_shapes_rec(idx)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = sh.text.transformed(it.trans())
                out.append((t.string, t.trans.disp))
            it.next()
        return out

    # --- frame ---------------------------------------------------------------------------
    pb = li(PRBOUNDARY)
    frame = cell.bbox_per_layer(pb) if pb is not None else pya.Box()
    if frame.empty():
        frame = cell.bbox()
    info = {"frame_um": _box_um(frame, dbu), "row_height": row_height, "rail_half": rail_half}

    # --- connectivity --------------------------------------------------------------------
    for ld in [ACTIV, GATPOLY, CONT] + [v for _, v in VIAS] + [x for m in METALS for x in m[1:]]:
        if li(ld) is None:
            layout.layer(ld[0], ld[1])  # empty layer keeps the stack uniform
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, cell, []))
    l2n.threads = 1

    def mk(ld, name):
        return l2n.make_layer(li(ld), name)

    def mk_text(ld, name):
        return l2n.make_text_layer(li(ld), name)

    activ = mk(ACTIV, "activ")
    poly = mk(GATPOLY, "poly")
    cont = mk(CONT, "cont")
    sd = activ - poly
    l2n.register(sd, "sd")
    conductors = []
    text_layers = []
    for name, drw, pin, txt in METALS:
        m = mk(drw, name) + mk(pin, name + "_pin")
        l2n.register(m, name + "_all")
        conductors.append(m)
        text_layers.append([mk_text(txt, name + "_txt"), mk_text(pin, name + "_pintxt"), mk_text(drw, name + "_drwtxt")])
    vias = [mk(ld, name) for name, ld in VIAS]
    for layer in [sd, poly, cont] + conductors + vias:
        l2n.connect(layer)
    l2n.connect(cont, sd)
    l2n.connect(cont, poly)
    l2n.connect(cont, conductors[0])
    for i, v in enumerate(vias):
        l2n.connect(conductors[i], v)
        l2n.connect(v, conductors[i + 1])
    for m, tls in zip(conductors, text_layers):
        for t in tls:
            l2n.connect(m, t)
    l2n.extract_netlist()

    # --- labels --------------------------------------------------------------------------
    vddh_nets = {}
    n_labels = 0
    for (name, drw, pin, txt), m in zip(METALS, conductors):
        for ld in (txt, pin, drw):
            for s, pt in texts_on(ld):
                if _norm(s) != want:
                    continue
                n_labels += 1
                mark = pya.Box(pt.x - 50, pt.y - 50, pt.x + 50, pt.y + 50)
                if name == "Metal1":
                    add("QA.VDDH.label_m1", f"{net_name} label '{s}' on Metal1 {ld[0]}/{ld[1]}", mark)
                net = l2n.probe_net(m, pt)
                if net is None:
                    add("QA.VDDH.missing", f"{net_name} label on {name} {ld[0]}/{ld[1]} is on no {name} shape", mark)
                    continue
                vddh_nets[net.cluster_id] = net
    info["labels"] = n_labels
    if n_labels == 0:
        add("QA.VDDH.missing", f"no {net_name} label in cell {cell.name}", frame)
    info["nets"] = [n.expanded_name() for n in vddh_nets.values()]

    # --- geometry of the traced net --------------------------------------------------------
    h = int(round(row_height / dbu))
    half = int(round(rail_half / dbu))
    rows = max(1, int(round(frame.height() / h))) if h > 0 else 0
    bands = pya.Region()
    for k in range(rows + 1):
        y = frame.bottom + k * h
        if y > frame.top + half:
            break
        bands.insert(pya.Box(frame.left, y - half, frame.right, y + half))
    sides = pya.Region()
    sides.insert(pya.Box(frame.left - 1, frame.bottom - half, frame.left + 1, frame.top + half))
    sides.insert(pya.Box(frame.right - 1, frame.bottom - half, frame.right + 1, frame.top + half))
    info["rail_bands_um"] = [_box_um(b.bbox(), dbu) for b in bands.each()]

    for net in vddh_nets.values():
        m1 = l2n.shapes_of_net(net, conductors[0], True)
        m1.merge()
        grown = m1.sized(1)  # touching counts
        for poly_ in m1.each():
            g = pya.Region(poly_).sized(1)
            hit = g & bands
            if not hit.is_empty():
                add("QA.VDDH.rail", f"Metal1 of net {net.expanded_name()} touches a rail band", hit.bbox())
            hit = g & sides
            if not hit.is_empty():
                add("QA.VDDH.side", f"Metal1 of net {net.expanded_name()} touches the cell side", hit.bbox())
        # other labels on the same net = short
        names = set()
        for (name, drw, pin, txt), m, tls in zip(METALS, conductors, text_layers):
            for ld in (txt, pin, drw):
                for s, pt in texts_on(ld):
                    if _norm(s) == want:
                        continue
                    other = l2n.probe_net(m, pt)
                    if other is not None and other.cluster_id == net.cluster_id:
                        names.add(s)
        if names:
            add("QA.VDDH.short", f"net {net.expanded_name()} also carries label(s) {sorted(names)}",
                grown.bbox() if not grown.is_empty() else frame)
    return viol, info


def run_file(path, topcell=None, output=None, net_name="VDDH", row_height=3.78, rail_half=0.22,
             layers=None):
    layout = pya.Layout()
    layout.read(path)
    if topcell:
        if not layout.has_cell(topcell):
            raise RuntimeError(f"cell {topcell} not in {path}")
        cell = layout.cell(topcell)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuntimeError(f"{path} has {len(tops)} top cells; give qa_topcell")
        cell = tops[0]
    viol, info = check_vddh_rail(layout, cell, net_name, float(row_height), float(rail_half), layers)
    report = {"cell": cell.name, "net": net_name, "violations": viol, "info": info}
    if output:
        with open(output, "w") as f:
            json.dump(report, f, indent=1)
    return report


_g = globals()
if _g.get("qa_input"):
    _rep = run_file(_g["qa_input"], _g.get("qa_topcell") or None, _g.get("qa_output") or None,
                    _g.get("qa_net") or "VDDH", _g.get("qa_row_height") or 3.78, _g.get("qa_rail_half") or 0.22,
                    _g.get("qa_layers") or None)
    print(f"QA {_rep['cell']}: {len(_rep['violations'])} violation(s)")
    for _v in _rep["violations"]:
        print(f"  {_v['rule']}: {_v['message']} at {_v['box']}")
