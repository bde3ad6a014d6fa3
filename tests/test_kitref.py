"""The kit's sg13g2_LevelUp as the reference of our thick-oxide overshoot figures: read from the
kit's sg13g2_io.cdl at run time, converted in our conversion bench, its overshoot recorded."""
import pytest

from pinch_shift import PinchError, char, kitref, study
from pinch_shift.kit import io_cdl

from kit import need_kit


@pytest.fixture(scope="module")
def kit_text():
    need_kit("ngspice")
    return io_cdl().read_text()


def test_levelup_is_read_from_the_kit(kit_text):
    nl = kitref.levelup()
    assert nl.ports == kitref.PORTS and len(nl.devices) == 8
    assert {d.model for d in nl.devices} == {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos",
                                               "sg13_hv_pmos"}
    # the substrate net sub! is the ground pin; no device keeps it
    assert all("sub!" not in (d.d, d.g, d.s, d.b) for d in nl.devices)
    assert nl.spec.kind == "level_shifter" and nl.spec.output_supply == "iovdd"


@pytest.mark.parametrize("damage, words", [
    (lambda t: t.replace(".SUBCKT sg13g2_LevelUp ", ".SUBCKT sg13g2_LevelUpX "), "no .SUBCKT"),
    (lambda t: t.replace(".SUBCKT sg13g2_LevelUp i iovdd o vdd vss",
                         ".SUBCKT sg13g2_LevelUp i o iovdd vdd vss"), "ports"),
    (lambda t: t.replace("XR0 vss sub! / ptap1", "XR0 vss sub! / rppd"), "unexpected element"),
])
def test_a_damaged_kit_schematic_stops(kit_text, damage, words):
    bad = damage(kit_text)
    assert bad != kit_text, "the damage did not apply"
    with pytest.raises(PinchError, match=words):
        kitref.levelup_cdl(bad)


def test_a_truncated_kit_schematic_stops(kit_text):
    cut = kit_text[:kit_text.index(".SUBCKT sg13g2_LevelUp ")] + \
        ".SUBCKT sg13g2_LevelUp i iovdd o vdd vss\nMN0 net2 i vss sub! sg13_lv_nmos w=1u l=0.13u\n"
    with pytest.raises(PinchError, match="no .ENDS"):
        kitref.levelup_cdl(cut)


def test_levelup_overshoot_is_recorded_in_our_bench(kit_text, tmp_path):
    """At typ, VDDL 1.2 V: the kit cell converts, and its worst thick-oxide instantaneous peak
    passes VDDH for a time that is recorded (the yardstick of our datasheets)."""
    nl = kitref.levelup()
    runner = char.Runner(1, tmp_path)
    x = study.conversion(study.dut_of(nl), "typ", kitref.BENCH_VDDL, 3.3, 100e3, runner)
    assert x["ok"], x["reason"]
    tp = x["det"]["soa"]["thick_peak"]
    assert tp["peak"] > 3.3 and 0 < tp["over_ns"] < 100, tp
