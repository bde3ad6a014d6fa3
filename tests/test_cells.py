"""The library, cell by cell: every cell synthesised this session is signed off (kit DRC, the
abutment array in every orientation, kit LVS against the hand-written CDL, the QA rule, the XOR
against every kit cell, and its Magic-extracted netlist's function at typ and both slow
corners); every cell without a Liberty file, and every cell the engine cannot build, is a
SHORTFALLS.md row; `pinch-shift area` reports each cell against the kit."""
import re
from pathlib import Path

from conftest import LIBRARY, REFUSED

ROOT = Path(__file__).resolve().parents[1]


def _rows() -> list[str]:
    return [l for l in (ROOT / "SHORTFALLS.md").read_text().splitlines() if l.startswith("| ")]


def test_every_cell_is_signed_off(library, signed, capsys):
    with capsys.disabled():
        print()
        for name in sorted(signed):
            res, info = signed[name], library[name]["info"]
            steps = ", ".join(f"{k} {'ok' if v['pass'] else 'FAIL'}"
                              for k, v in res["steps"].items())
            print(f"  {name}: {info['sites']} sites x {info['rows']} row(s), "
                  f"{info['area_um2']:.2f} um2, synth {library[name]['cpu_s']:.1f} s CPU; {steps}")
    built = {f"{c}_{d}" for c, d in LIBRARY if library[f"{c}_{d}"]["dir"] is not None}
    assert set(signed) == built
    bad = {n: {k: v["summary"] for k, v in r["steps"].items() if not v["pass"]}
           for n, r in signed.items() if not r["pass"]}
    assert not bad, bad


def test_single_height_cells_abut_like_kit_cells(signed, library):
    """iso_and_1 is one row with the kit's frame: its abutment array puts kit cells on every
    side of it and copies of it against themselves, DRC clean."""
    info = library["iso_and_1"]["info"]
    assert info["rows"] == 1 and info["sites"] <= 5           # no wider than sg13g2_and2_1
    ab = signed["iso_and_1"]["steps"]["drc_abut"]
    assert ab["pass"] and "beside kit cells: r0, my" in ab["summary"], ab


def test_every_cell_without_liberty_is_a_shortfall(library):
    libs = " ".join(p.read_text() for p in (ROOT / "lib" / "liberty").glob("*.lib"))
    rows = _rows()
    for name, c in sorted(library.items()):
        if c["dir"] is None or re.search(rf"\bcell\s*\(\s*\"?{name}\"?\s*\)", libs):
            continue
        assert any(name in r and "Liberty" in r for r in rows), \
            f"{name} has no Liberty and no SHORTFALLS.md row saying so"


def test_every_cell_the_engine_cannot_build_is_a_shortfall(library):
    rows = _rows()
    for c, d in LIBRARY + REFUSED:
        name = f"{c}_{d}"
        if library[name]["dir"] is not None:
            continue
        row = [r for r in rows if name in r and ("layout" in r or "routed" in r)]
        assert row, f"{name} could not be built and SHORTFALLS.md has no row for it:\n" \
                    f"{library[name]['log']}"


def test_area_report_against_the_kit(library, capsys):
    from pinch_shift.area import report
    out = next(c["dir"] for c in library.values() if c["dir"] is not None).parent
    text = report(out, "sg13g2_stdcell")
    with capsys.disabled():
        print("\n" + text)
    for name, c in library.items():
        if c["dir"] is not None:
            assert re.search(rf"^\| {name} \| {c['info']['sites']} \|", text, re.M), name
    for kit in ("sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_and2_1"):
        assert kit in text
