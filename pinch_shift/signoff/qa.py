"""Our QA rule: the VDDH net never touches a Metal1 rail (script: qa/vddh_rail.py).

``net`` names the supply checked; ``signoff.check`` runs it for every power pin of the cell
spec other than the row rail.

The rule itself lives in a KLayout Python script so it can run in the KLayout binary
(``klayout -b -r``) as well as with the klayout Python module (default, no binary needed).
The row height and rail half-width are measured from the kit's sg13g2_inv_1 at run time; they
and the layer table (pinch_shift.layers, which the KLayout binary's Python cannot import) are
handed to the script.
"""

from __future__ import annotations

import functools
import json
import runpy
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..layers import LAYERS, ld
from ._kit import NoKitError, SignoffError, klayout_db, stdcell_gds

SCRIPT = Path(__file__).with_name("qa") / "vddh_rail.py"


@dataclass
class QaResult:
    gds: Path
    topcell: str
    violations: list[dict] = field(default_factory=list)
    info: dict = field(default_factory=dict)
    seconds: float = 0.0
    net: str = "VDDH"

    @property
    def ok(self) -> bool:
        return not self.violations

    def summary(self) -> str:
        if self.ok:
            return f"QA clean ({self.net} net {self.info.get('nets')}, {self.info.get('labels')} label(s))"
        rules = sorted({v["rule"] for v in self.violations})
        return f"QA {len(self.violations)} violation(s): {', '.join(rules)}"


@functools.lru_cache(maxsize=1)
def kit_frame() -> tuple[float, float]:
    """(row height, rail half width) in um, measured on the kit's sg13g2_inv_1."""
    db = klayout_db()
    ly = db.Layout()
    ly.read(str(stdcell_gds()))
    cell = ly.cell("sg13g2_inv_1")
    if cell is None:
        raise NoKitError("sg13g2_inv_1 missing from sg13g2_stdcell.gds")
    frame = cell.bbox_per_layer(ly.layer(*ld("prBoundary")))
    m1 = db.Region(cell.begin_shapes_rec(ly.layer(*ld("Metal1")))).merged()
    # a 1-dbu column at the cell's left edge around y=bottom cuts only the full-width VSS rail
    col = (m1 & db.Region(db.Box(frame.left, frame.bottom - 1000, frame.left + 1, frame.bottom + 1000))).bbox()
    if col.empty():
        raise NoKitError("cannot measure the Metal1 rail of sg13g2_inv_1")
    half = max(col.top - frame.bottom, frame.bottom - col.bottom) * ly.dbu
    return round(frame.height() * ly.dbu, 4), round(half, 4)


def run_qa(gds, topcell: str | None = None, out_json=None, net: str = "VDDH",
           use_binary: bool = False) -> QaResult:
    """Run the VDDH-rail rule on ``gds``; returns a QaResult whose ``violations`` is the list."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise SignoffError(f"QA input {gds} does not exist")
    row_h, half = kit_frame()
    t0 = time.monotonic()
    if use_binary:
        exe = shutil.which("klayout")
        if not exe:
            raise NoKitError("klayout binary not on PATH")
        out = Path(out_json) if out_json else gds.with_suffix(".qa.json")
        cmd = [exe, "-b", "-r", str(SCRIPT), "-rd", f"qa_input={gds}", "-rd", f"qa_output={out}",
               "-rd", f"qa_net={net}", "-rd", f"qa_row_height={row_h}", "-rd", f"qa_rail_half={half}",
               "-rd", f"qa_layers={json.dumps(LAYERS)}"]
        if topcell:
            cmd += ["-rd", f"qa_topcell={topcell}"]
        proc = subprocess.run(cmd, capture_output=True, text=True)
        if proc.returncode != 0 or not out.is_file():
            raise SignoffError(f"QA script failed (exit {proc.returncode}): {proc.stderr.strip()[-400:]}")
        report = json.loads(out.read_text())
    else:
        klayout_db()  # nokit check
        mod = runpy.run_path(str(SCRIPT), run_name="pinch_shift_qa")
        report = mod["run_file"](str(gds), topcell, str(out_json) if out_json else None, net, row_h, half,
                                 LAYERS)
    return QaResult(gds=gds, topcell=report["cell"], violations=report["violations"], info=report["info"],
                    seconds=time.monotonic() - t0, net=net)
