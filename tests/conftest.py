"""Session fixtures shared by the test files."""
import json
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from kit import need_kit

ROOT = Path(__file__).resolve().parents[1]

# Every cell of the library, as `make synth` builds it: (CDL, drive).
LIBRARY = (("iso_and", 1), ("lsup_xc", 1), ("lsup_xc", 2), ("lsup_xc", 4),
           ("lsup_lecc_lv", 1))
# Cells the engine cannot build yet; each is a SHORTFALLS.md row (tests/test_cells.py).
REFUSED = (("lsup_lecc", 1),)


def _synth_one(args):
    """One cell in a worker process: (name, folder or None, message, CPU seconds)."""
    import time
    from pinch_shift import PinchError
    from pinch_shift.synth import synth
    cdl, drive, out = args
    t0 = time.process_time()
    log = []
    try:
        (d,) = synth(ROOT / "cells" / f"{cdl}.cdl", [drive], out, progress=log.append)
        return f"{cdl}_{drive}", str(d), "\n".join(log), time.process_time() - t0
    except PinchError as e:
        return f"{cdl}_{drive}", None, str(e), time.process_time() - t0


@pytest.fixture(scope="session")
def library(tmp_path_factory):
    """Every cell synthesised once from its CDL in this session, the workers sharing the
    cores: {cell: {"dir": Path or None, "log": str, "cpu_s": float, "info": cell.json}}."""
    need_kit()
    from pinch_shift import cores
    out = tmp_path_factory.mktemp("library")
    jobs = [(c, d, out) for c, d in LIBRARY + REFUSED]
    with ProcessPoolExecutor(max_workers=max(1, min(cores(), len(jobs)))) as ex:
        done = list(ex.map(_synth_one, jobs))
    lib = {}
    for name, d, msg, cpu in done:
        info = json.loads((Path(d) / "cell.json").read_text()) if d else None
        lib[name] = {"dir": Path(d) if d else None, "log": msg, "cpu_s": cpu, "info": info}
    return lib


@pytest.fixture(scope="session")
def xc1(library, tmp_path_factory):
    """lsup_xc_1 from the session library, copied so a test may write beside it."""
    import shutil
    d = library["lsup_xc_1"]["dir"]
    assert d is not None, library["lsup_xc_1"]["log"]
    dst = tmp_path_factory.mktemp("xc1") / d.name
    shutil.copytree(d, dst)
    return dst


@pytest.fixture(scope="session")
def rebuilt(library, tmp_path_factory):
    """The library rebuilt from source now, as `make views` builds it: the session's cells
    (synth), lsup_xc_1 characterised (Magic extraction, ngspice at every corner), the views of
    every cell.  Returns (build dir, lsup_xc_1's dir, its char summary)."""
    import shutil
    need_kit("magic", "ngspice")
    from pinch_shift.char import run_char
    from pinch_shift.corners import CORNERS
    from pinch_shift.views import write_views
    b = tmp_path_factory.mktemp("rebuilt")
    for name, c in sorted(library.items()):
        if c["dir"] is not None:
            shutil.copytree(c["dir"], b / name, ignore=shutil.ignore_patterns("signoff"))
    xc1 = b / "lsup_xc_1"
    summary = run_char(xc1, tuple(CORNERS), (1.2, 0.4, 0.3), 3.3, netlist="extracted",
                       progress=lambda *_: None)
    write_views(b, b / "views", log=lambda *_: None)
    return b, xc1, summary


STUDIED = ("lsup_lecc", "lsup_lecc_lv", "iso_and")


@pytest.fixture(scope="session")
def studied(tmp_path_factory):
    """The schematic-level study of the new cells, now, from their CDLs (pinch_shift.study):
    {cell: result as written to <out>/<cell>.json}, and the report folder."""
    need_kit("ngspice")
    from pinch_shift.study import study
    out = tmp_path_factory.mktemp("study")
    for c in STUDIED:
        study(ROOT / "cells" / f"{c}.cdl", out_dir=out, progress=lambda *_: None)
    return {c: json.loads((out / f"{c}.json").read_text()) for c in STUDIED}, out


@pytest.fixture(scope="session")
def signed(library):
    """`pinch-shift check` (DRC, abutment DRC, LVS, QA, XOR, extracted function) on every cell
    the library built: {cell: check() result}; the cells share the cores."""
    need_kit("magic", "ngspice")
    from concurrent.futures import ThreadPoolExecutor
    from pinch_shift import cores
    from pinch_shift.signoff import check
    cells = {n: c["dir"] for n, c in library.items() if c["dir"] is not None}
    with ThreadPoolExecutor(max_workers=max(1, cores() // 2)) as ex:
        futs = {n: ex.submit(check, d, lambda *_: None) for n, d in sorted(cells.items())}
        return {n: f.result() for n, f in futs.items()}
