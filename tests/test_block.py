"""Routed block: `make -C block` places and routes pinch_block (kit cells + lsup_xc_1) with
OpenROAD-flow-scripts on ihp-sg13g2; the merged GDS must be kit-DRC clean and LVS-match.

Slow (a few minutes).  A missing kit or tool is a failure tagged "nokit", never a skip.
"""
import os
import re
import shutil
import subprocess
import tomllib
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


@pytest.fixture(scope="module")
def block(library):
    """`make -C block` on the cells as synthesised now (conftest's library, copied into
    build/), timed with the Liberty block/spec.toml names per corner (build/views,
    lib/liberty, or $PINCH_LIBERTY_DIR alone)."""
    reason = _nokit_reason()
    if reason:
        pytest.fail(f"nokit: {reason}", pytrace=False)
    src = library["lsup_xc_1"]["dir"]
    assert src is not None, library["lsup_xc_1"]["log"]
    dst = REPO / "build" / "lsup_xc_1"
    if dst.exists():
        shutil.rmtree(dst)
    shutil.copytree(src, dst)
    r = subprocess.run(["make", "-C", str(REPO / "block")], capture_output=True,
                       text=True)
    out = r.stdout + r.stderr
    if "nokit:" in out:
        pytest.fail("nokit: " + out.split("nokit:", 1)[1].strip().splitlines()[0], pytrace=False)
    return r.returncode, out


def test_block_drc_lvs(block):
    rc, out = block
    report = RUN_DIR / "report.txt"
    assert report.is_file(), f"no report (make rc={rc}):\n{out[-3000:]}"
    txt = report.read_text()
    m = re.search(r"^DRC: (\d+) errors", txt, re.M)
    assert m, f"no DRC count in report:\n{txt}"
    assert int(m.group(1)) == 0, f"kit DRC errors on the routed block:\n{txt}"
    assert re.search(r"^LVS: MATCH", txt, re.M), f"LVS does not match:\n{txt}"
    assert re.search(r"^VDDH below Metal3: none", txt, re.M), txt
    assert re.search(r"^views: real \(", txt, re.M), f"block not built from the real cell:\n{txt}"
    # every corner the spec runs, with the spec's Liberty file for it
    spec = tomllib.loads((REPO / "block" / "spec.toml").read_text())
    want = ", ".join(f"{c} ({v['lib']})" for c, v in spec["corner"].items() if v.get("run"))
    assert re.search(rf"^corners: {re.escape(want)}$", txt, re.M), f"corners not {want}:\n{txt}"
    m = re.search(r"^cells: .*?(\d+) level shifters", txt, re.M)
    assert m and int(m.group(1)) >= 1, f"no level shifter in the routed block:\n{txt}"
    assert rc == 0, f"make -C block failed (rc={rc}):\n{out[-3000:]}"


def test_block_faults_are_caught(block, tmp_path):
    """The block's sign-off can fail: a routed Metal2 crowded below Mn.b (kit DRC), a level
    shifter's input detached from its net and its VDDH pin cut from the Metal5 stripe (kit LVS,
    deep) are each caught."""
    from concurrent.futures import ThreadPoolExecutor
    from pinch_shift.signoff import drc, faults, lvs
    gds, cdl = RUN_DIR / "pinch_block.gds", RUN_DIR / "pinch_block_lvs.cdl"
    assert gds.is_file() and cdl.is_file(), f"no routed block to damage:\n{block[1][-2000:]}"
    crowd = faults.crowd_wire(gds, tmp_path / "m2" / gds.name)
    opens = [faults.detach_pin(gds, tmp_path / pin / gds.name, "lsup_xc_1", pin)
             for pin in ("A", "VDDH")]
    with ThreadPoolExecutor(3) as ex:
        fd = ex.submit(drc.run_drc, crowd.out, "pinch_block", tmp_path / "drc")
        fl = [ex.submit(lvs.run_lvs, f.out, cdl, "pinch_block", f.out.parent / "lvs", deep=True)
              for f in opens]
        d = fd.result()
        assert not d.crashed and d.per_rule.get("M2.b", 0) >= 1, (crowd.description, d.violations)
        for f, fut in zip(opens, fl):
            v = fut.result()
            assert not v.crashed and not v.ok and v.mismatch, (f.description, v.outcome)
