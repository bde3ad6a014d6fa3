"""Safe operating area in the benches: limits come from the kit's model files, and a thin-oxide
device overstressed in a cell that still switches fails every bench it is in."""
import re
import shutil
from pathlib import Path

import pytest

from kit import need_kit
from pinch_shift import char, soa

CDL = Path(__file__).resolve().parents[1] / "cells" / "lsup_xc.cdl"


@pytest.fixture(scope="module")
def runner():
    need_kit("ngspice")
    return char.default_runner()


def models_dir() -> Path:
    return char.kit_dir() / "libs.tech" / "ngspice" / "models"


def test_thin_oxide_limits_are_the_model_cards(runner):
    text = (models_dir() / "sg13g2_moslv_parm.lib").read_text()
    card = re.search(r"\.model sg13g2_lv_nmos_psp .*?(?=\n\.model|\Z)", text, re.S).group(0)
    want = float(re.search(r"VGS_MAX\s*=\s*([\d.]+)", card).group(1))
    for dev in ("sg13_lv_nmos", "sg13_lv_pmos"):
        lim = soa.model_limits(dev)
        assert set(lim) == set(soa.QUANTITIES)
        assert lim["vgs"] == want


def test_limits_follow_the_file_not_a_constant(runner, tmp_path):
    """A copy of the kit's model folder with another VGS_MAX gives another limit."""
    d = tmp_path / "models"
    shutil.copytree(models_dir(), d)
    p = d / "sg13g2_moslv_parm.lib"
    p.write_text(p.read_text().replace("VGS_MAX = 1.6", "VGS_MAX = 1.25"))
    soa.model_limits.cache_clear()
    try:
        assert soa.model_limits("sg13_lv_nmos", str(d))["vgs"] == 1.25
        assert soa.model_limits("sg13_lv_nmos")["vgs"] == 1.6
    finally:
        soa.model_limits.cache_clear()
    with pytest.raises(soa.SoaError, match="sg13_no_such"):
        soa.model_limits("sg13_no_such", str(d))


def test_thick_oxide_limit_is_vddh_at_the_corner():
    dev = soa.Mosfet("M", "sg13_hv_pmos", "d", "g", "s", "b")
    assert soa.limits(dev, 3.0) == {q: 3.0 for q in soa.QUANTITIES}
    assert soa.limits(dev, 3.6) == {q: 3.6 for q in soa.QUANTITIES}


def overstressed() -> str:
    """lsup_xc with its thin-oxide input inverter moved from VDD to VDDH: it still switches
    (AN swings 0..VDDH), but MN0/MP0 see 3.3 V against their 1.6 V."""
    text = CDL.read_text()
    text = re.sub(r"^(MN0 AN A VSS VSS) sg13_lv_nmos", r"\1 sg13_lv_nmos", text, flags=re.M)
    return re.sub(r"^MP0 AN A VDD VDD", "MP0 AN A VDDH VDDH", text, flags=re.M)


def test_overstressed_thin_oxide_fails_every_bench(runner):
    bad = overstressed()
    assert "MP0 AN A VDDH VDDH sg13_lv_pmos" in bad
    ok, det = char.converts(bad, "typ", 3.3, 3.3, runner=runner)
    # X does follow A (the swing check alone would pass) ...
    assert all(c["ok"] for c in det["checks"]), det["checks"]
    # ... but thin oxide is overstressed, so it does not convert
    assert not ok and "SOA" in det["reason"]
    assert re.search(r"XM[NP]0 \(sg13_lv_[np]mos\)", det["reason"]), det["reason"]
    assert det["soa"]["thin"]["margin"] < 0
    with pytest.raises(char.CharError, match="SOA"):
        char.timing_point(bad, "typ", 3.3, 3.3, 0.06, 0.004, half=20e-9, runner=runner)
    with pytest.raises(char.CharError, match="SOA"):
        char.leakage(bad, "typ", 3.3, 3.3, runner=runner)
    v, hist = char.min_vddl(bad, "typ", 3.3, iterations=2, runner=runner)
    assert v is None and hist == [(1.2, False)]     # the bisection's runs fail on SOA too


def test_good_cell_reports_its_worst_margin(runner):
    log = []
    ok, det = char.converts(CDL, "typ", 1.2, 3.3, runner=runner, soa_log=log)
    assert ok, det["reason"]
    w = soa.worst(log)
    assert w.ok and w.thin["device"] in ("XMN0", "XMP0")
    assert 0 < w.thin["margin"] < 1.6 - 1.2 + 0.05
    assert w.thin["limit"] == 1.6
