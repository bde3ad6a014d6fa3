"""Sign-off of a built cell: kit DRC, DRC of an abutment array, kit LVS, our VDDH QA rule, XOR,
the function of its Magic-extracted netlist at the typical and both slow corners, and pin
access (OpenROAD reaches every signal pin at every Metal2 track phase and orientation).

The QA rule applies to every power pin of the cell spec (its CDL's pragmas) other than the row
rail (the first *.POWER pin): for lsup_xc, VDDH.

    from pinch_shift.signoff import check
    check("build/lsup_xc_1")      # the CLI's `pinch-shift check build/lsup_xc_1`

Run folders go under ``<cell_dir>/signoff/``. A missing kit or tool raises NoKitError, whose
message contains ``nokit``.
"""

from __future__ import annotations

import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import cores
from ._kit import NoKitError, SignoffError

__all__ = ["check", "NoKitError", "SignoffError", "STEPS"]

STEPS = ("drc", "drc_abut", "lvs", "qa", "xor", "function", "access")


def _workers() -> int:
    return max(1, cores() // 2)


def _step_drc(gds, top, sdir):
    from .drc import run_drc  # noqa: PLC0415

    r = run_drc(gds, top, sdir / "drc")
    return r.ok, r.summary(), {"per_rule_nonzero": r.violations, "total": r.total, "lyrdb": str(r.lyrdb)}


def _step_abut(gds, top, sdir):
    from .abut import run_abut_drc  # noqa: PLC0415

    arr, r = run_abut_drc(gds, top, sdir / "abut")
    note = f"; notes: {'; '.join(arr.notes)}" if arr.notes else ""
    return r.ok, (f"{r.summary()} on {arr.topcell} (beside kit cells: {', '.join(arr.orientations)}; "
                  f"beside itself: rows {'/'.join(arr.self_rows)} x columns "
                  f"{'/'.join(arr.self_cols)}){note}"), {
        "per_rule_nonzero": r.violations, "total": r.total, "gds": str(arr.gds)}


def _step_lvs(gds, top, sdir, cdl):
    from .lvs import run_lvs  # noqa: PLC0415

    if not cdl.is_file():
        return False, f"no schematic {cdl}", {}
    r = run_lvs(gds, cdl, top, sdir / "lvs")
    return r.ok, r.summary(), {"outcome": r.outcome, "errors": r.errors}


def off_rail_supplies(cdl, top: str) -> list[str]:
    """The power pins of the cell spec that must stay off the Metal1 rails: all but the row
    rail (the first *.POWER pin)."""
    from ..netlist import read_spec  # noqa: PLC0415

    _, _, spec = read_spec(cdl, top)
    if spec is None:
        raise SignoffError(f"{cdl}: no cell spec (*.POWER, *.GROUND, *.RELATED, *.FUNCTION, "
                           "*.KIND): the QA rule needs the cell's supplies")
    return [p for p in spec.power if p != spec.rail]


def _step_qa(gds, top, sdir, cdl):
    from .qa import run_qa  # noqa: PLC0415

    if not cdl.is_file():
        return False, f"no schematic {cdl} (the QA rule reads the cell's supplies from it)", {}
    nets = off_rail_supplies(cdl, top)
    if not nets:
        return True, "QA: one supply, on the rail; nothing to keep off it", {"violations": []}
    rs = [run_qa(gds, top, out_json=sdir / "qa" / f"{n.lower()}_rail.json", net=n) for n in nets]
    return (all(r.ok for r in rs), "; ".join(r.summary() for r in rs),
            {"violations": [v for r in rs for v in r.violations]})


def _step_xor(gds, top, sdir):
    from .xor import xor_against_kit  # noqa: PLC0415

    r = xor_against_kit(gds, top)
    return r.ok, r.summary(), {"compared": r.compared, "equal": r.equal, "inside": r.inside,
                               "windows": r.windows}


def _step_function(gds, top, sdir, cdl):
    from .function import check_function  # noqa: PLC0415

    if not cdl.is_file():
        return False, f"no schematic {cdl} (the function check reads the cell spec from it)", {}
    r = check_function(gds, cdl, top, sdir / "function")
    return r.ok, r.summary(), {"points": r.points, "netlist": r.netlist}


def _step_access(gds, top, sdir):
    from .access import run_access  # noqa: PLC0415

    r = run_access(gds, top, sdir / "access")
    return r.ok, r.summary(), {"reached": sum(1 for n in r.results.values() if n > 0),
                               "placements": r.total, "missing": [list(k) for k in r.missing],
                               "problems": r.problems}


def check(cell_dir, progress=print) -> dict:
    """Run every sign-off step on ``cell_dir`` (holding ``<cell>.gds`` and ``<cell>.cdl``).

    Returns {"cell", "pass": bool, "steps": {step: {"pass", "summary", "seconds", ...}}}
    and writes the same to ``<cell_dir>/signoff/summary.json``.
    """
    cell_dir = Path(cell_dir).resolve()
    top = cell_dir.name
    gds = cell_dir / f"{top}.gds"
    cdl = cell_dir / f"{top}.cdl"
    if not gds.is_file():
        raise SignoffError(f"{gds} not found (build the cell first)")
    sdir = cell_dir / "signoff"
    for sub in ("drc", "abut", "lvs", "qa", "function", "access"):
        (sdir / sub).mkdir(parents=True, exist_ok=True)
    jobs = {
        "drc": lambda: _step_drc(gds, top, sdir),
        "drc_abut": lambda: _step_abut(gds, top, sdir),
        "lvs": lambda: _step_lvs(gds, top, sdir, cdl),
        "qa": lambda: _step_qa(gds, top, sdir, cdl),
        "xor": lambda: _step_xor(gds, top, sdir),
        "function": lambda: _step_function(gds, top, sdir, cdl),
        "access": lambda: _step_access(gds, top, sdir),
    }
    steps: dict[str, dict] = {}
    nokit: NoKitError | None = None
    progress(f"signoff {top}: {', '.join(jobs)} ({_workers()} at a time), runs in {sdir}")
    t_all = time.monotonic()

    def timed(name, fn):
        t0 = time.monotonic()
        try:
            ok, summary, extra = fn()
        except NoKitError:
            raise
        except Exception as exc:  # a step that cannot run has failed
            ok, summary, extra = False, f"ERROR {type(exc).__name__}: {exc}", {}
        return {"pass": bool(ok), "summary": summary, "seconds": round(time.monotonic() - t0, 1), **extra}

    with ThreadPoolExecutor(max_workers=_workers()) as ex:
        futs = {name: ex.submit(timed, name, fn) for name, fn in jobs.items()}
        for name, fut in futs.items():
            try:
                steps[name] = fut.result()
            except NoKitError as exc:
                nokit = exc
                continue
            s = steps[name]
            progress(f"  {name:9s} {'PASS' if s['pass'] else 'FAIL'}  {s['seconds']:6.1f} s  {s['summary']}")
    if nokit is not None:
        raise nokit
    result = {"cell": top, "pass": all(s["pass"] for s in steps.values()), "steps": steps,
              "seconds": round(time.monotonic() - t_all, 1)}
    progress("")
    progress(f"{'step':10s} {'result':6s} {'time':>7s}  summary")
    progress(f"{'-' * 10} {'-' * 6} {'-' * 7}  {'-' * 40}")
    for name in jobs:
        s = steps[name]
        progress(f"{name:10s} {'PASS' if s['pass'] else 'FAIL':6s} {s['seconds']:6.1f}s  {s['summary']}")
    progress(f"{top}: {'PASS' if result['pass'] else 'FAIL'} ({result['seconds']} s)")
    (sdir / "summary.json").write_text(json.dumps(result, indent=1, default=str))
    return result
