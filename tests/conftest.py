"""Session fixtures shared by the test files."""
from pathlib import Path

import pytest

from kit import need_kit

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def rebuilt(tmp_path_factory):
    """lsup_xc_1 rebuilt from source now: synth, Magic extraction, ngspice at every corner,
    views.  Returns (build dir, cell dir, char summary)."""
    need_kit("magic", "ngspice")
    from pinch_shift.char import run_char
    from pinch_shift.corners import CORNERS
    from pinch_shift.synth import synth
    from pinch_shift.views import write_views
    b = tmp_path_factory.mktemp("build")
    (cell,) = synth(ROOT / "cells/lsup_xc.cdl", [1], b, progress=lambda *_: None)
    summary = run_char(cell, tuple(CORNERS), (1.2, 0.4, 0.3), 3.3, netlist="extracted",
                       progress=lambda *_: None)
    write_views(b, b / "views", log=lambda *_: None)
    return b, cell, summary


STUDIED = ("lsup_lecc", "lsup_lecc_lv", "iso_and")


@pytest.fixture(scope="session")
def studied(tmp_path_factory):
    """The schematic-level study of the new cells, now, from their CDLs (pinch_shift.study):
    {cell: result as written to <out>/<cell>.json}, and the report folder."""
    need_kit("ngspice")
    import json
    from pinch_shift.study import study
    out = tmp_path_factory.mktemp("study")
    for c in STUDIED:
        study(ROOT / "cells" / f"{c}.cdl", out_dir=out, progress=lambda *_: None)
    return {c: json.loads((out / f"{c}.json").read_text()) for c in STUDIED}, out
