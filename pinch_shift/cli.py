"""pinch-shift command line."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import PinchError


def _ints(text: str) -> list[int]:
    try:
        return [int(t) for t in text.split(",") if t]
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected comma-separated integers, got '{text}'")


def _floats(text: str) -> list[float]:
    try:
        return [float(t) for t in text.split(",") if t]
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected comma-separated numbers, got '{text}'")


def cmd_synth(a):
    from .synth import synth
    synth(a.cdl, a.drive, a.out)
    return 0


def cmd_check(a):
    from .signoff import check
    res = check(Path(a.cell_dir))
    return 0 if res["pass"] else 1


def cmd_char(a):
    from .corners import expand
    target = Path(a.cell_dir)
    if target.suffix.lower() == ".cdl":
        # a schematic: prove the circuit from its CDL alone (pinch_shift.study)
        from .study import study
        if not target.is_file():
            raise PinchError(f"{target}: no such netlist")
        study(target, expand(a.corner), a.vddl or (0.4, 0.3),
              out_dir=Path(a.out or "build/study"))
        return 0
    from .char import run_char
    if not (target / f"{target.name}.gds").is_file() and a.netlist == "extracted":
        raise PinchError(f"{target}: no {target.name}.gds (run pinch-shift synth first)")
    run_char(target, expand(a.corner), a.vddl or [1.2, 0.4, 0.3], a.vddh, netlist=a.netlist)
    return 0


def cmd_views(a):
    from .views import write_views
    write_views(Path(a.build_dir), Path(a.out) if a.out else Path(a.build_dir) / "views")
    return 0


def cmd_area(a):
    from .area import report
    print(report(Path(a.build_dir), a.compare))
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="pinch-shift",
                                 description="Level-shifter cells for IHP SG13G2")
    sub = ap.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("synth", help="build cells from a CDL netlist")
    s.add_argument("cdl")
    s.add_argument("--drive", type=_ints, default=[1])
    s.add_argument("--out", default="build")
    s.set_defaults(fn=cmd_synth)
    s = sub.add_parser("check", help="kit DRC, abutment DRC, kit LVS, QA rule, XOR")
    s.add_argument("cell_dir")
    s.set_defaults(fn=cmd_check)
    s = sub.add_parser("char", help="extract and characterise with ngspice (a build/<cell> "
                                    "folder), or prove a schematic (a .cdl file)")
    s.add_argument("cell_dir", help="build/<cell> folder, or cells/<name>.cdl for the "
                                    "schematic-level study (reports into --out)")
    s.add_argument("--corner", type=lambda t: t.split(","), default=["typ", "slow", "fast"],
                   help="typ, slow (125 C and -40 C), fast, all, or corner names "
                        "(typ, slow_125, slow_m40, fast_m40); default typ,slow,fast")
    s.add_argument("--vddl", type=_floats, default=None,
                   help="input supplies to check conversion at, applied as stated "
                        "(default 1.2,0.4,0.3 for a cell, 0.4,0.3 for a schematic)")
    s.add_argument("--vddh", type=float, default=None,
                   help="nominal output supply (3.3 or 1.2 V; default the nominal the cell's "
                        "*.POWER gives its outputs' power pin); each corner runs at its own "
                        "value of it (slow 3.0 V, fast 3.6 V for 3.3 V)")
    s.add_argument("--netlist", default="extracted", choices=["extracted", "schematic"])
    s.add_argument("--out", help="report folder of a schematic study (default build/study)")
    s.set_defaults(fn=cmd_char)
    s = sub.add_parser("views", help="LEF, Liberty, Verilog with specify, datasheet")
    s.add_argument("build_dir")
    s.add_argument("--out")
    s.set_defaults(fn=cmd_views)
    s = sub.add_parser("area", help="cell widths against sg13g2_stdcell")
    s.add_argument("--compare", default="sg13g2_stdcell")
    s.add_argument("--build-dir", default="build")
    s.set_defaults(fn=cmd_area)
    a = ap.parse_args(argv)
    try:
        return a.fn(a)
    except PinchError as e:
        print(f"pinch-shift: error: {e}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        return 130


if __name__ == "__main__":
    sys.exit(main())
