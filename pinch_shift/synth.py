"""synth: CDL -> floorplan -> fold -> place -> draw -> route -> finish -> files.

Each stage is a function over the one data model (Design): it takes the design so far and
returns it with its own part filled in; synth only composes them.  A routing failure goes back
to placement (the next placement at the same width, then one site more), bounded by counts.
Files are written to a temporary folder beside the target and moved into place only when every
step has succeeded, so a failed run leaves nothing half-written.
"""
from __future__ import annotations

import dataclasses
import json
import shutil
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import PinchError
from .draw import draw
from .finish import STRIPE_KEEP_UM, family_stripes, finish, rails_y
from .floorplan import Floorplan, candidates
from .fold import fold
from .frame import Frame, measure
from .geom import Canvas, nm
from .netlist import CellSpec, Netlist, parse_cdl, require_spec, scale, write_cdl
from .place import Placement, Placer
from .route import RouteError, Routes, choose_stripes, route
from .rules import Rules, load_rules

SITE_2H = "pinchSite2H"
SITE_1H = "CoreSite"
ROUTE_TRIES = (3, 1, 1)  # placements tried at the narrowest width, and at one and two more


@dataclass(frozen=True)
class Design:
    """What flows through the stages: the netlist and rules, then each stage's product."""
    netlist: Netlist
    rules: Rules
    frame: Frame
    floorplan: Floorplan | None = None
    folds: dict | None = None
    placement: Placement | None = None
    canvas: Canvas | None = None
    routes: Routes | None = None
    cell: Canvas | None = None
    log: tuple = field(default_factory=tuple)

    @property
    def spec(self) -> CellSpec:
        return self.netlist.spec

    @property
    def layers(self) -> tuple:
        """The metals the cell is wired in (route_layers): draw and route both follow it."""
        return route_layers(self.netlist, self.floorplan.rows)

    def but(self, **kw) -> "Design":
        return dataclasses.replace(self, **kw)


# ---------------------------------------------------------------------------- stages

def stage_fold(d: Design) -> Design:
    return d.but(folds=fold(d.netlist, d.floorplan, d.rules))


def stage_draw(d: Design) -> Design:
    return d.but(canvas=draw(d.placement, d.netlist, d.rules, d.frame,
                             far=d.layers == ("Metal1",)))


def stage_route(d: Design, progress=None) -> Design:
    cv, spec = d.canvas, d.spec
    others = [p for p in spec.power if p != spec.rail]
    rows = d.floorplan.rows
    st = choose_stripes(cv, others, rails_y(cv.H, rows), nm(STRIPE_KEEP_UM),
                        family_stripes(cv.H, rows))
    r = d.rules
    track = max(nm(r.m1_w + r.m1_s), nm(r.m2_w + r.m2_s)) // 2 // 5 * 5
    return d.but(routes=route(cv, d.rules, track, st, progress,
                             pins=tuple(spec.inputs + spec.outputs),
                             layers=d.layers))


def route_layers(nl: Netlist, rows: int) -> tuple:
    """The kit wires its single-height cells in Metal1 alone (Metal2 in one of its 84 cells),
    so a block router has every Metal2 track over them and reaches each pin with a Via1: a
    single-height cell of thin oxide on the row's supplies alone does the same.  A cell with
    thick oxide, or with a supply off the rails (reached on its Metal3 stripe through Metal2
    and Via2), routes in Metal1 and Metal2."""
    spec = nl.spec
    off_rail = [p for p in spec.power if p != spec.rail]
    if rows == 1 and not any(dv.hv for dv in nl.devices) and not off_rail:
        return ("Metal1",)
    return ("Metal1", "Metal2")


def stage_finish(d: Design) -> Design:
    return d.but(cell=finish(d.canvas, d.routes, d.spec, d.rules, d.frame, d.floorplan.rows))


def place_and_route(d: Design, progress) -> Design:
    """place -> draw -> route, with routing failures fed back to placement."""
    site = nm(d.frame.site_w)
    placer = Placer(d.netlist, d.floorplan, d.folds, d.rules, site)
    if placer.problem:
        raise PinchError(f"{d.netlist.name}, {d.floorplan.rows}-row floorplan: {placer.problem}")
    strips = sum(len(t) for t in placer.model.trails.values())
    progress(f"  order: {strips} diffusion strip(s) at least (Euler trails per device class)")
    progress(f"  place: {d.floorplan.rows}-row floorplan: narrowest {placer.sites} sites "
             f"({placer.status.lower()})")
    sites = placer.sites
    last = None
    for extra, tries in enumerate(ROUTE_TRIES):
        cut = None
        for attempt in range(tries):
            p, status, new_cut = placer.placement(sites + extra, cut)
            if p is None:
                break
            dd = stage_draw(d.but(placement=p))
            try:
                return stage_route(dd, progress)
            except RouteError as e:
                last = e
                progress(f"  route: {e} (placement {attempt + 1} at {sites + extra} sites); "
                         f"next placement")
                cut = new_cut
    raise PinchError(f"{d.netlist.name}: no routable placement up to "
                     f"{sites + len(ROUTE_TRIES) - 1} sites ({last})")


def build(nl: Netlist, r: Rules, fr: Frame, progress=print) -> Design:
    """The finished design of one cell (pure: writes nothing).  Every height the spec allows
    is tried; the narrowest cell is kept (a tie goes to the lower one)."""
    require_spec(nl, "synth")
    progress(f"{nl.name}: {len(nl.devices)} devices")
    best, reasons = None, []
    for rows, fp, why in candidates(nl, r, fr):
        if fp is None:
            progress(f"  {rows}-row: {why}")
            reasons.append(why)
            continue
        try:
            d = place_and_route(stage_fold(Design(nl, r, fr, floorplan=fp)), progress)
        except PinchError as e:
            progress(f"  {rows}-row: {e}")
            reasons.append(str(e))
            continue
        if best is None or d.placement.sites < best.placement.sites:
            best = d
    if best is None:
        raise PinchError(f"{nl.name}: no floorplan holds it:\n  " + "\n  ".join(reasons))
    return stage_finish(best)


# ---------------------------------------------------------------------------- files

def pin_uses(spec: CellSpec) -> dict:
    """{port: {"direction", "use"}} for cell.json and the LEF: power pins POWER, ground pins
    GROUND, inputs INPUT SIGNAL, outputs OUTPUT SIGNAL."""
    return {p: dict(zip(("direction", "use"), spec.pin_use(p))) for p in spec.ports}


def cell_info(d: Design, cdl, drive: int) -> dict:
    p, fp = d.placement, d.floorplan
    site = SITE_1H if fp.rows == 1 else SITE_2H
    return {
        "cell": d.netlist.name, "source": str(cdl), "drive": drive,
        "width_um": p.W / 1000, "height_um": p.H / 1000, "sites": p.sites, "rows": fp.rows,
        "area_um2": round(p.W * p.H / 1e6, 4), "site": site,
        "pins": pin_uses(d.spec),
        "floorplan": fp.describe(),
        "devices": {b.device: {"region": b.region, "fingers": b.nf, "variant": b.variant,
                               "u_um": b.u / 1000} for b in sorted(p.blocks, key=lambda b: b.device)},
        "shared_sd": [[a, b] for a, b, _, _ in p.shares],
        "aligned_gates": [list(x) for x in p.aligned],
    }


def synth(cdl: str | Path, drives: list[int], out: str | Path, progress=print) -> list[Path]:
    """Build ``cdl`` at each drive into ``out``/<cell>/."""
    src = parse_cdl(cdl)
    require_spec(src, "synth")
    r = load_rules()
    fr = measure()
    out = Path(out)
    done = []
    for drive in drives:
        t0 = time.process_time()
        nl = scale(src, drive)
        d = build(nl, r, fr, progress)
        p, cv = d.placement, d.cell
        target = out / nl.name
        out.mkdir(parents=True, exist_ok=True)
        tmp = Path(tempfile.mkdtemp(prefix=f".{nl.name}.", dir=out))
        try:
            cv.to_gds(tmp / f"{nl.name}.gds")
            (tmp / f"{nl.name}.cdl").write_text(write_cdl(
                nl, f"Source: {Path(cdl).name} at drive {drive} (LVS schematic, not from layout)"))
            info = cell_info(d, cdl, drive)
            (tmp / "cell.json").write_text(json.dumps(info, indent=1, sort_keys=True) + "\n")
            _write_lef(tmp, nl, info)
            if target.exists():
                shutil.rmtree(target)
            tmp.rename(target)
        except BaseException:
            shutil.rmtree(tmp, ignore_errors=True)
            raise
        progress(f"{nl.name}: {p.W / 1000:.2f} x {p.H / 1000:.2f} um ({p.sites} sites, "
                 f"{d.floorplan.rows} row{'s' if d.floorplan.rows > 1 else ''}), "
                 f"{time.process_time() - t0:.1f} s CPU, written to {target}")
        done.append(target)
    return done


def _write_lef(folder: Path, nl: Netlist, info: dict):
    from .views.lef import write_lef
    write_lef(folder / f"{nl.name}.gds", nl.name, folder / f"{nl.name}.lef", info["site"],
              info["pins"])
