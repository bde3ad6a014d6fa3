"""CDL reading: the kit's style, and clear errors on bad input."""
from pathlib import Path

import pytest

from pinch_shift import PinchError
from pinch_shift.netlist import parse_cdl, parse_cdl_text, scale, write_cdl

CASES = Path(__file__).parent / "cases" / "netlist"
ROOT = Path(__file__).resolve().parents[1]


def test_lsup_xc_reads():
    nl = parse_cdl(ROOT / "cells/lsup_xc.cdl")
    assert nl.ports == ("A", "X", "VDD", "VDDH", "VSS")
    assert nl.drive_devices == ("MN3", "MP3")
    hv = {d.name for d in nl.devices if d.hv}
    # every device the 3.3 V swing reaches is thick oxide
    assert hv == {"MN1", "MN2", "MP1", "MP2", "MN3", "MP3"}
    assert nl.device("MN1").w == 2.0 and nl.device("MN1").l == 0.45


def test_scale_and_round_trip():
    nl = parse_cdl(ROOT / "cells/lsup_xc.cdl")
    n2 = scale(nl, 2)
    assert n2.name == "lsup_xc_2"
    assert n2.device("MP3").w == 2 * nl.device("MP3").w
    assert n2.device("MN1").w == nl.device("MN1").w
    back = parse_cdl_text(write_cdl(n2))
    assert back.devices == n2.devices and back.ports == n2.ports


def test_continuation_lines():
    nl = parse_cdl(CASES / "continuation.cdl")
    assert nl.device("MN0").w == 0.42 and nl.device("MP0").w == 0.64


@pytest.mark.parametrize("case, words", [
    ("missing_ends.cdl", "no .ENDS"),
    ("unknown_device.cdl", "unknown device 'nfet_01v8'"),
    ("bad_number.cdl", "cannot read the number"),
    ("no_width.cdl", "has no w="),
    ("dangling_port.cdl", "port Y"),
])
def test_bad_input_is_named(case, words):
    with pytest.raises(PinchError) as e:
        parse_cdl(CASES / case)
    assert words in str(e.value)
    assert case in str(e.value)          # the message points at the file


def test_missing_file():
    with pytest.raises(PinchError, match="no such netlist"):
        parse_cdl(CASES / "absent.cdl")


def test_cli_reports_bad_input_without_traceback(tmp_path, capsys):
    from pinch_shift.cli import main
    rc = main(["synth", str(CASES / "unknown_device.cdl"), "--out", str(tmp_path)])
    err = capsys.readouterr().err
    assert rc == 2 and "unknown device" in err and "Traceback" not in err
    assert not any(tmp_path.iterdir())   # nothing half-written
