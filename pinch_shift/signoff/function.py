"""Function of the laid-out cell: its Magic-extracted netlist (R and C) simulated at the typical
and both slow corners must do what the cell spec says.

A level shifter converts its input swing on the inputs' supply into a full swing on the
outputs' supply at each corner's nominal supplies; any other cell (an isolation clamp, plain
logic) runs its truth table, every input state in Gray order, at the corner's supplies.  The
bench is char.converts (a capacitive load, every output within char.SWING of its rail at the
end of each half period, SOA clean), so a cell that only switches by overstressing a device
fails here too.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ._kit import NoKitError, SignoffError

CORNERS = ("typ", "slow_125", "slow_m40")


@dataclass
class FunctionResult:
    ok: bool
    netlist: str
    points: list = field(default_factory=list)     # {"corner", "vddl", "vddh", "ok", "reason"}

    def summary(self) -> str:
        bad = [p for p in self.points if not p["ok"]]
        where = ", ".join(f"{p['corner']} {p['what']}" for p in self.points)
        if not bad:
            return f"function ok on the extracted netlist: {where}"
        return ("function FAILS on the extracted netlist: "
                + "; ".join(f"{p['corner']} {p['what']}: {p['reason']}" for p in bad))


def check_function(gds, cdl, top: str, run_dir, corners=CORNERS, runner=None) -> FunctionResult:
    """Extract ``top`` from ``gds`` (Magic, R and C) and simulate it at ``corners``."""
    import shutil
    from .. import PinchError
    from ..char import converts, load_dut
    from ..corners import CORNERS as TABLE
    from ..extract import extract
    from ..netlist import read_spec
    for tool in ("magic", "ngspice"):
        if shutil.which(tool) is None:
            raise NoKitError(f"nokit: {tool} not on PATH (the function check needs it)")
    _, _, spec = read_spec(cdl, top)
    if spec is None:
        raise SignoffError(f"{cdl}: no cell spec: the function check needs *.FUNCTION")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        net = extract(gds, top, run_dir, cdl=cdl)
    except PinchError as e:
        if "nokit" in str(e):
            raise NoKitError(str(e)) from None
        raise
    dut = load_dut(net, top, spec)
    points = []
    for name in corners:
        c = TABLE[name]
        if spec.kind == "level_shifter":
            pin_l, pin_h = spec.input_supply, spec.output_supply
            vl, vh = c.supply(spec.power[pin_l]), c.supply(spec.power[pin_h])
            ok, det = converts(dut, c, vl, vh, runner=runner)
            what = f"{vl:g} V -> {vh:g} V"
        else:
            sup = {p: c.supply(v) for p, v in spec.power.items()}
            ok, det = converts(dut, c, supplies=sup, vddl=None, vddh=None, runner=runner)
            what = "truth table at " + ", ".join(f"{p} {v:g} V" for p, v in sup.items())
        points.append({"corner": name, "what": what, "ok": bool(ok),
                       "reason": det["reason"], "delay_ns": det["delay_ns"]})
    return FunctionResult(all(p["ok"] for p in points), str(net), points)
