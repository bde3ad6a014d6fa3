"""pinch_shift.kit (where the kit keeps its files) and pinch_shift.layers (the GDS layer table).

Every kit lookup must find its file in the installed kit, and say "nokit" (as its caller's own
error kind) when the kit or the file is missing; the layer table must agree with the kit's own
layer properties, sg13g2.lyp, read here independently of the package.
"""
import re

import pytest

from kit import need_kit
from pinch_shift import PinchError, char, extract, frame, kit, soa
from pinch_shift.layers import CUT_ABOVE, FULL_CUT_ABOVE, FULL_METALS, LAYERS, METALS
from pinch_shift.signoff import _kit

FILES = (kit.stdcell_gds, kit.stdcell_lef, kit.stdcell_cdl, kit.io_gds, kit.run_drc_script,
         kit.run_lvs_script, kit.drc_deck_json, kit.lyp, kit.magicrc, kit.spiceinit)


def test_every_lookup_finds_its_file():
    need_kit()
    for where in FILES:
        assert where().is_file(), where.__name__
    assert kit.ngspice_models().is_dir()
    assert sorted(kit.ngspice_models().glob("*_mod.lib"))
    assert kit.lib_lef("sg13g2_io").is_file()
    assert kit.lib_lef() == kit.stdcell_lef()


@pytest.mark.parametrize("where", ["no PDK_ROOT", "an empty kit"])
def test_a_missing_kit_says_nokit(monkeypatch, tmp_path, where):
    root = tmp_path / "pdk"
    if where == "an empty kit":
        (root / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(root))
    for lookup in FILES + (kit.ngspice_models, lambda: kit.lib_lef("sg13g2_io")):
        with pytest.raises(PinchError, match="^nokit: "):
            lookup()
    # each caller keeps its own error kind and the message
    calls = [(_kit.stdcell_gds, _kit.NoKitError), (_kit.io_gds, _kit.NoKitError),
             (_kit.run_drc_script, _kit.NoKitError), (lambda: _kit.deck_rule("M1_b"), _kit.NoKitError),
             (char.kit_dir, char.CharError), (extract.magicrc, extract.ExtractError),
             (soa._models_dir, soa.SoaError), (frame.measure.__wrapped__, PinchError)]
    if where == "no PDK_ROOT":
        calls += [(_kit.kit_root, _kit.NoKitError), (extract.kit_root, extract.ExtractError)]
    for call, kind in calls:
        with pytest.raises(kind, match="^nokit: "):
            call()


def test_a_missing_file_is_named(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(_kit.NoKitError) as e:
        _kit.stdcell_gds()
    want = tmp_path / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    assert str(e.value) == f"nokit: sg13g2_stdcell.gds not found at {want}"


def _lyp_layers() -> dict:
    """{"Metal1.drawing": (8, 0), ...} from the kit's sg13g2.lyp."""
    text = kit.lyp().read_text()
    out = {}
    for name, src in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)[^<]*</source>", text):
        l, d = src.split("/")
        out[name] = (int(l), int(d))
    return out


def test_layer_table_is_the_kits():
    need_kit()
    lyp = _lyp_layers()
    assert lyp, "no layers read from sg13g2.lyp"
    for name, ld in LAYERS.items():
        base, _, purpose = name.partition(".")
        # a bare name is the drawing purpose, except the cell frame: prBoundary's boundary
        purpose = purpose or ("boundary" if base == "prBoundary" else "drawing")
        assert lyp.get(f"{base}.{purpose}") == ld, name


def test_the_stacks_name_known_layers():
    for m in FULL_METALS:
        assert {m, f"{m}.pin", f"{m}.text"} <= LAYERS.keys()
    assert FULL_METALS[:len(METALS)] == METALS
    assert list(FULL_CUT_ABOVE) == list(FULL_METALS[:-1])
    assert all(FULL_CUT_ABOVE[m] == v for m, v in CUT_ABOVE.items())
    assert set(FULL_CUT_ABOVE.values()) <= LAYERS.keys()
