"""Routed block: `make -C block` places and routes pinch_block (kit cells + lsup_xc_1) with
OpenROAD-flow-scripts on ihp-sg13g2; the merged GDS must be kit-DRC clean and LVS-match.

Slow (a few minutes).  A missing kit or tool is a failure tagged "nokit", never a skip.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
RUN_DIR = REPO / "runs" / "block"


def _nokit_reason():
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root or not (Path(pdk_root) / "ihp-sg13g2").is_dir():
        return f"kit ihp-sg13g2 not found under PDK_ROOT={pdk_root!r}"
    flow = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not (Path(flow) / "platforms" / "ihp-sg13g2").is_dir():
        return f"OpenROAD-flow-scripts ihp-sg13g2 platform not found under {flow!r}"
    for tool in ("make", "openroad", "yosys", "klayout"):
        if not shutil.which(tool):
            return f"{tool} not on PATH"
    return None


def test_block_drc_lvs():
    reason = _nokit_reason()
    if reason:
        pytest.fail(f"nokit: {reason}")
    r = subprocess.run(["make", "-C", str(REPO / "block")], capture_output=True, text=True)
    out = r.stdout + r.stderr
    if "nokit:" in out:
        pytest.fail("nokit: " + out.split("nokit:", 1)[1].strip().splitlines()[0])
    report = RUN_DIR / "report.txt"
    assert report.is_file(), f"no report (make rc={r.returncode}):\n{out[-3000:]}"
    txt = report.read_text()
    m = re.search(r"^DRC: (\d+) errors", txt, re.M)
    assert m, f"no DRC count in report:\n{txt}"
    assert int(m.group(1)) == 0, f"kit DRC errors on the routed block:\n{txt}"
    assert re.search(r"^LVS: MATCH", txt, re.M), f"LVS does not match:\n{txt}"
    assert re.search(r"^VDDH below Metal3: none", txt, re.M), txt
    m = re.search(r"^cells: .*?(\d+) level shifters", txt, re.M)
    assert m and int(m.group(1)) >= 1, f"no level shifter in the routed block:\n{txt}"
    assert r.returncode == 0, f"make -C block failed (rc={r.returncode}):\n{out[-3000:]}"
