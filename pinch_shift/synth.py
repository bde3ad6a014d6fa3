"""synth: CDL -> placed, routed, drawn cell with GDS, CDL, LEF and cell.json.

netlist -> rules -> fold/order/place -> draw -> route -> pins -> files.  Files are written to a
temporary folder beside the target and moved into place only when every step has succeeded, so
a failed run leaves nothing half-written.
"""
from __future__ import annotations

import json
import shutil
import tempfile
from pathlib import Path

from . import PinchError
from .draw import Box, Canvas, draw
from .edges import edge_problems
from .frame import Frame, measure
from .netlist import CellSpec, Netlist, parse_cdl, require_spec, scale, write_cdl
from .place import Placement, nm, place
from .route import M1, M2, Router, apply
from .rules import Rules, load_rules

SITE_2H = "pinchSite2H"
# The floorplan template (place, draw, route) builds one frame: the row rail VDD, VSS rails, and
# a second supply VDDH on its own Metal3 pin; issue 7 replaces it with a floorplan from the spec.
TEMPLATE_SUPPLIES = (("VDD", "VDDH"), ("VSS",))


def pin_uses(spec: CellSpec) -> dict:
    """{port: {"direction", "use"}} for cell.json and the LEF: power pins POWER, ground pins
    GROUND, inputs INPUT SIGNAL, outputs OUTPUT SIGNAL."""
    return {p: dict(zip(("direction", "use"), spec.pin_use(p))) for p in spec.ports}


def _check_template(nl: Netlist) -> CellSpec:
    spec = require_spec(nl, "synth")
    if (tuple(spec.power), spec.ground) != TEMPLATE_SUPPLIES:
        raise PinchError(f"{nl.name}: power pins {' '.join(spec.power)} and ground "
                         f"{' '.join(spec.ground)}: synth's floorplan template builds only "
                         f"power {' '.join(TEMPLATE_SUPPLIES[0])} and ground "
                         f"{' '.join(TEMPLATE_SUPPLIES[1])} (a spec-driven floorplan is issue 7)")
    return spec


def build(nl: Netlist, r: Rules, fr: Frame, progress=print):
    """Placement and finished canvas of one cell (pure: writes nothing)."""
    spec = _check_template(nl)
    progress(f"{nl.name}: {len(nl.devices)} devices")
    p = place(nl, r, fr, progress=progress)
    cv = draw(p, r, fr)
    vddh_y = _vddh_y(p)
    rt = Router(cv, r, pitch=nm(fr.site_w) // 2, vddh_y=vddh_y, progress=progress)
    nets = sorted(cv.terminals, key=lambda n: (n in ("VSS", "VDD"), -len(cv.terminals[n]), n))
    routed = rt.route_all(nets)
    apply(cv, routed, r, None, rt.xs, rt.ys)
    _vddh_pin(cv, rt, r, vddh_y)
    _fix_min_area(cv, rt, r)
    _pins(cv, fr, r, spec)
    bad = edge_problems(cv, r, fr)
    if bad:
        raise PinchError(f"{cv.name}: shapes too near the cell edges to abut itself or the kit "
                         f"cells:\n  " + "\n  ".join(bad))
    return p, cv


def _vddh_y(p: Placement) -> int:
    taps = [t for t in p.taps if t.net == "VDDH"]
    if taps:
        return (taps[0].y0 + taps[0].y1) // 2
    return p.H // 2 + p.H // 4


def _vddh_pin(cv: Canvas, rt: Router, r: Rules, vddh_y: int):
    j = min(range(len(rt.ys)), key=lambda k: abs(rt.ys[k] - vddh_y))
    y = rt.ys[j]
    # 0.48 um tall so a strap's Via3 lands with room; kept 1 um off the rails (block PDN)
    h = max(nm(0.48), nm(r.v1_w + 2 * r.vn_enc2)) // 2
    if min(abs(y - k * cv.H // 2) for k in (0, 1, 2)) < nm(1.0):
        raise PinchError(f"{cv.name}: VDDH pin at y={y / 1000} um sits within 1 um of a rail")
    stripe = Box(0, y - h, cv.W, y + h)
    cv.add("Metal3", stripe, "VDDH", merge=True)    # the stripe runs on through R0/MY copies
    cv.add("Metal3.pin", stripe, "VDDH")
    cv.labels.append(("Metal3.text", "VDDH", cv.W // 2, y))
    if not rt.drops:
        raise PinchError(f"{cv.name}: VDDH never reached its Metal3 pin")
    v = nm(r.v1_w)
    for i, jj in rt.drops:
        x = rt.xs[i]
        cv.add("Via2", Box(x - v // 2, y - v // 2, x + v // 2, y + v // 2), "VDDH")


def _fix_min_area(cv: Canvas, rt: Router, r: Rules):
    """Grow metal islands below the minimum area (a via stack or a lone pad) along a free side."""
    import klayout.db as kdb
    for layer, L, amin in (("Metal1", M1, r.m1_area), ("Metal2", M2, r.m2_area)):
        by_net = {}
        for b, n in cv.of(layer):
            by_net.setdefault(n, []).append(b)
        for net, boxes in by_net.items():
            reg = kdb.Region([kdb.Box(b.x0, b.y0, b.x1, b.y1) for b in boxes]).merged()
            for poly in reg.each():
                if poly.area() * 1e-6 >= amin - 1e-9:
                    continue
                bb = poly.bbox()
                need = int(amin * 1e6 - poly.area()) + 1
                grown = None
                for d in ("up", "down", "right", "left"):
                    for ext in range(5, 1000, 5):
                        if d in ("up", "down"):
                            span = bb.width()
                            if span * ext < need:
                                continue
                            nb = (Box(bb.left, bb.top, bb.right, bb.top + ext) if d == "up" else
                                  Box(bb.left, bb.bottom - ext, bb.right, bb.bottom))
                        else:
                            span = bb.height()
                            if span * ext < need:
                                continue
                            nb = (Box(bb.right, bb.bottom, bb.right + ext, bb.top) if d == "right"
                                  else Box(bb.left - ext, bb.bottom, bb.left, bb.top))
                        if rt.legal(L, nb, net, cv.of(layer)) and 0 <= nb.y0 and nb.y1 <= cv.H:
                            grown = nb
                        break
                    if grown:
                        break
                if grown is None:
                    raise PinchError(f"{cv.name}: cannot grow a {layer} island of {net} to "
                                     f"{amin} um2")
                cv.add(layer, grown, net)


def _pins(cv: Canvas, fr: Frame, r: Rules, spec: CellSpec):
    """Pin shapes and labels: rails on Metal1, each signal pin on its Metal1, VDDH on Metal3."""
    rail_h = nm(fr.rail_w / 2)
    H, W = cv.H, cv.W
    for y, net in ((0, "VSS"), (H // 2, "VDD"), (H, "VSS")):
        cv.add("Metal1.pin", Box(0, y - rail_h, W, y + rail_h), net)
    cv.labels.append(("Metal1.text", "VSS", W // 2, 0))
    cv.labels.append(("Metal1.text", "VSS", W // 2, H))
    cv.labels.append(("Metal1.text", "VDD", W // 2, H // 2))
    for net in spec.inputs + spec.outputs:
        boxes = [b for b, n in cv.of("Metal1") if n == net]
        if not boxes:
            raise PinchError(f"{cv.name}: pin {net} has no Metal1")
        for b in boxes:
            cv.add("Metal1.pin", b, net)
        # The pin's own Metal2 belongs to the pin too: the block router may land there, and as
        # an obstruction it can hide every Via1 spot of a small Metal1 pin.
        for b in [b for b, n in cv.of("Metal2") if n == net]:
            cv.add("Metal2.pin", b, net)
        # label on the largest piece, away from its edges
        big = max(boxes, key=lambda b: (b.w * b.h, b.x0, b.y0))
        cv.labels.append(("Metal1.text", net, (big.x0 + big.x1) // 2, (big.y0 + big.y1) // 2))


def synth(cdl: str | Path, drives: list[int], out: str | Path, progress=print) -> list[Path]:
    src = parse_cdl(cdl)
    _check_template(src)
    r = load_rules()
    fr = measure()
    out = Path(out)
    done = []
    for drive in drives:
        nl = scale(src, drive)
        p, cv = build(nl, r, fr, progress)
        target = out / nl.name
        out.mkdir(parents=True, exist_ok=True)
        tmp = Path(tempfile.mkdtemp(prefix=f".{nl.name}.", dir=out))
        try:
            cv.to_gds(tmp / f"{nl.name}.gds")
            (tmp / f"{nl.name}.cdl").write_text(write_cdl(
                nl, f"Source: {Path(cdl).name} at drive {drive} (LVS schematic, not from layout)"))
            info = {
                "cell": nl.name, "source": str(cdl), "drive": drive,
                "width_um": p.W / 1000, "height_um": p.H / 1000, "sites": p.sites,
                "area_um2": round(p.W * p.H / 1e6, 4), "site": SITE_2H,
                "pins": pin_uses(nl.spec),
                "folds": {d: {"fingers": c[0], "zone": c[1]} for d, c in sorted(p.choice.items())},
            }
            (tmp / "cell.json").write_text(json.dumps(info, indent=1, sort_keys=True) + "\n")
            _write_lef(tmp, nl, info)
            if target.exists():
                shutil.rmtree(target)
            tmp.rename(target)
        except BaseException:
            shutil.rmtree(tmp, ignore_errors=True)
            raise
        progress(f"{nl.name}: {p.W / 1000:.2f} x {p.H / 1000:.2f} um ({p.sites} sites), "
                 f"written to {target}")
        done.append(target)
    return done


def _write_lef(folder: Path, nl: Netlist, info: dict):
    try:
        from .views.lef import write_lef
    except ImportError:
        return
    write_lef(folder / f"{nl.name}.gds", nl.name, folder / f"{nl.name}.lef", SITE_2H,
              info["pins"])
