"""Rule values: c4m-pdk-ihpsg13g2 against the kit deck, and the kit frame measured."""
import dataclasses

import pytest

from kit import need_kit
from pinch_shift import PinchError
from pinch_shift.rules import _c4m_values, load_deck, load_rules


def test_values_match_the_deck():
    need_kit()
    r = load_rules()
    assert r.m1_s == 0.18 and r.nw_b1 == 1.8 and r.hv_l == 0.45


def test_damaged_deck_value_stops_synth():
    need_kit()
    deck = dict(load_deck())
    deck["M1_b"] = 0.17                      # one deck value off
    with pytest.raises(PinchError) as e:
        load_rules(deck=deck)
    assert "m1_s" in str(e.value) and "M1_b" in str(e.value)


def test_damaged_c4m_value_stops_synth():
    need_kit()
    c4m = dict(_c4m_values())
    c4m["nw_enc_hv"] = 0.31                  # PDKMaster drifting from NW.c1
    with pytest.raises(PinchError, match="NW_c1"):
        load_rules(c4m=c4m)


def test_missing_rule_stops_synth():
    need_kit()
    deck = dict(load_deck())
    del deck["NW_b1"]
    with pytest.raises(PinchError, match="no rule NW_b1"):
        load_rules(deck=deck)


def test_missing_thick_minimum_width_stops_synth():
    """The thick-oxide minimum W has no deck rule to fall back on: without c4m's value the
    rules do not load (no default stands in for it)."""
    need_kit()
    c4m = dict(_c4m_values())
    assert load_rules(c4m=c4m).hv_w == 0.3
    c4m["hv_w"] = None
    with pytest.raises(PinchError, match="hvmosgate.min_w"):
        load_rules(c4m=c4m)


def test_frame_is_measured_from_the_kit():
    need_kit()
    from pinch_shift.frame import measure
    fr = measure()
    assert (fr.site_w, fr.row_h, fr.rail_w) == (0.48, 3.78, 0.44)
    assert fr.nwell == (1.75, 4.17) and fr.psd_band == (1.76, 3.6)
