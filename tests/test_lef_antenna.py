"""LEF antenna data (ANTENNAGATEAREA / ANTENNADIFFAREA) traced from the drawn layout.

A hand-drawn cell (tests/cases/views/antenna_cell.py, areas worked out in its docstring) gives
exact figures; check_lef catches a halved, a missing, an extra and a mis-modelled figure, and
holds the stated figure to half a unit of its 4th decimal on both sides; a cut gate poly
drops that gate.  On the real lsup_xc_1 the A gate area is checked against the CDL's W x L and
the X diffusion against Magic's drain areas; OpenROAD reads the statements.
"""
import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kit import need_kit
from pinch_shift.views.lef import check_lef, parse_lef, write_lef

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "views"
CELL = "ant_cell"
INFO = {"A": ("INPUT", "SIGNAL"), "X": ("OUTPUT", "SIGNAL"), "VDD": ("INOUT", "POWER"),
        "VSS": ("INOUT", "GROUND")}


def _case(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture()
def hand(tmp_path):
    gds = _case("antenna_cell").draw(tmp_path / f"{CELL}.gds", CELL)
    lef = write_lef(gds, CELL, tmp_path / f"{CELL}.lef", None, INFO)
    return gds, lef


def _with(tmp_path, lef, old, new):
    text = lef.read_text()
    assert text.count(old) == 1, old
    bad = tmp_path / "bad.lef"
    bad.write_text(text.replace(old, new))
    return bad


# ----------------------------------------------------------------------------- hand-drawn cell

def test_hand_cell_exact_figures(hand):
    gds, lef = hand
    text = lef.read_text()
    # A: gates T1 0.13 x 0.5 + T2 0.45 x 0.8 = 0.425; T3's S/D 0.25 x 0.405 = 0.10125 -> 0.1013;
    # on both layers of its pin (Metal1, Metal2), diffusion first, like the kit
    assert ("  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n"
            "    ANTENNADIFFAREA 0.1013 LAYER Metal1 ;\n"
            "    ANTENNADIFFAREA 0.1013 LAYER Metal2 ;\n"
            "    ANTENNAMODEL OXIDE1 ;\n"
            "      ANTENNAGATEAREA 0.425 LAYER Metal1 ;\n"
            "      ANTENNAGATEAREA 0.425 LAYER Metal2 ;\n"
            "    PORT\n") in text, text
    # X: drains T1 0.37 x 0.5 + T2 0.35 x 0.8 = 0.465; T3's gate 0.13 x 0.405 = 0.05265 -> 0.0527
    assert ("  PIN X\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n"
            "    ANTENNADIFFAREA 0.465 LAYER Metal1 ;\n"
            "    ANTENNAMODEL OXIDE1 ;\n"
            "      ANTENNAGATEAREA 0.0527 LAYER Metal1 ;\n"
            "    PORT\n") in text, text
    assert text.count("ANTENNA") == 8            # none on VDD/VSS
    mac = parse_lef(lef)[CELL]
    assert mac.pins["A"]["antenna_gate"] == [("OXIDE1", "Metal1", 0.425),
                                             ("OXIDE1", "Metal2", 0.425)]
    assert mac.pins["A"]["antenna_diff"] == [("Metal1", 0.1013), ("Metal2", 0.1013)]
    assert mac.pins["X"]["antenna_gate"] == [("OXIDE1", "Metal1", 0.0527)]
    assert mac.pins["X"]["antenna_diff"] == [("Metal1", 0.465)]
    assert mac.pins["VSS"]["antenna_diff"] == [] and mac.pins["VSS"]["antenna_gate"] == []
    # the statements' LAYER tokens do not leak into the PORT
    assert {r[0] for r in mac.pins["A"]["rects"]} == {"Metal1", "Metal2"}
    assert check_lef(lef, gds) == []
    again = write_lef(gds, CELL, lef.parent / "again.lef", None, INFO)
    assert again.read_bytes() == lef.read_bytes()


def test_halved_gate_area_is_caught(hand, tmp_path):
    gds, lef = hand
    bad = _with(tmp_path, lef, "ANTENNAGATEAREA 0.425 LAYER Metal1",
                "ANTENNAGATEAREA 0.2125 LAYER Metal1")
    probs = check_lef(bad, gds)
    assert len(probs) == 1 and "pin A ANTENNAGATEAREA 0.2125 LAYER Metal1" in probs[0] \
        and "0.425 um^2" in probs[0], probs


def test_missing_diff_area_is_caught(hand, tmp_path):
    gds, lef = hand
    bad = _with(tmp_path, lef, "    ANTENNADIFFAREA 0.465 LAYER Metal1 ;\n", "")
    probs = check_lef(bad, gds)
    assert len(probs) == 1 and "pin X has no ANTENNADIFFAREA LAYER Metal1" in probs[0], probs
    # one layer of a two-layer pin missing is caught too
    bad = _with(tmp_path, lef, "      ANTENNAGATEAREA 0.425 LAYER Metal2 ;\n", "")
    probs = check_lef(bad, gds)
    assert len(probs) == 1 and "pin A has no ANTENNAGATEAREA LAYER Metal2" in probs[0], probs


def test_tolerance_is_half_the_last_digit_on_both_sides(hand, tmp_path):
    gds, lef = hand
    old = "ANTENNAGATEAREA 0.425 LAYER Metal1"
    for v, ok in (("0.42504", True), ("0.42496", True), ("0.42506", False), ("0.42494", False)):
        bad = _with(tmp_path, lef, old, f"ANTENNAGATEAREA {v} LAYER Metal1")
        assert (check_lef(bad, gds) == []) is ok, (v, check_lef(bad, gds))


def test_extra_and_wrongly_modelled_figures_are_caught(hand, tmp_path):
    gds, lef = hand
    # a diffusion figure on a layer the pin has no shape on
    bad = _with(tmp_path, lef, "    ANTENNADIFFAREA 0.465 LAYER Metal1 ;\n",
                "    ANTENNADIFFAREA 0.465 LAYER Metal1 ;\n"
                "    ANTENNADIFFAREA 0.465 LAYER Metal3 ;\n")
    probs = check_lef(bad, gds)
    assert len(probs) == 1 and "LAYER Metal3: the GDS pin has no Metal3 shape" in probs[0], probs
    # a thick-oxide gate filed under OXIDE2 (no ratios in the kit's tech LEF)
    bad = _with(tmp_path, lef, "    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA 0.0527",
                "    ANTENNAMODEL OXIDE2 ;\n      ANTENNAGATEAREA 0.0527")
    probs = check_lef(bad, gds)
    assert len(probs) == 1 and "OXIDE2" in probs[0] and "pin X" in probs[0], probs
    # a figure on a pin whose net has no gate: the default fake cell of test_views has Activ
    # but no GatPoly, so no antenna statement at all
    fake = _case("fake_cell").draw(tmp_path / "lsup_xc_1.gds", "lsup_xc_1")
    plain = write_lef(fake, "lsup_xc_1", tmp_path / "plain.lef")
    assert "ANTENNA" not in plain.read_text() and check_lef(plain, fake) == []
    bad = _with(tmp_path, plain,
                "    USE SIGNAL ;\n    PORT\n      LAYER Metal1 ;\n        RECT 0.3 1.5",
                "    USE SIGNAL ;\n    ANTENNAGATEAREA 0.1 LAYER Metal1 ;\n    PORT\n"
                "      LAYER Metal1 ;\n        RECT 0.3 1.5")
    probs = check_lef(bad, fake)
    assert len(probs) == 1 and "pin A ANTENNAGATEAREA 0.1" in probs[0] \
        and "connects no gate" in probs[0], probs


def test_cut_gate_poly_gives_the_smaller_area(hand, tmp_path):
    gds, lef = hand
    (tmp_path / "cut").mkdir()
    cut = _case("antenna_cell").draw(tmp_path / "cut" / f"{CELL}.gds", CELL, cut_gate=True)
    cut_lef = write_lef(cut, CELL, tmp_path / "cut.lef", None, INFO)
    # only T1 left on A: 0.13 x 0.5 = 0.065; A's diffusion and X untouched
    a = parse_lef(cut_lef)[CELL].pins["A"]
    assert a["antenna_gate"] == [("OXIDE1", "Metal1", 0.065), ("OXIDE1", "Metal2", 0.065)]
    assert a["antenna_diff"] == [("Metal1", 0.1013), ("Metal2", 0.1013)]
    assert check_lef(cut_lef, cut) == []
    # the uncut cell's LEF against the cut layout is caught on both layers
    probs = check_lef(lef, cut)
    assert len(probs) == 2 and all("pin A ANTENNAGATEAREA 0.425" in p and "0.065 um^2" in p
                                   for p in probs), probs


def test_openroad_reads_the_figures(hand, tmp_path):
    need_kit("openroad")
    _, lef = hand
    import os
    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    script = tmp_path / "read.py"
    script.write_text(
        "from openroad import Tech\n"
        f"t = Tech()\nt.readLef({str(tech)!r})\nt.readLef({str(lef)!r})\n"
        f"m = t.getDB().findMaster({CELL!r})\n"
        "for p in ('A', 'X'):\n"
        "    mt = m.findMTerm(p)\n"
        "    g = mt.getDefaultAntennaModel().getGateArea() if mt.hasDefaultAntennaModel() else []\n"
        "    print('ANT', p, 'gate', sorted((l.getName(), a) for a, l in g))\n"
        "    print('ANT', p, 'diff', sorted((l.getName(), a) for a, l in mt.getDiffArea()))\n")
    r = subprocess.run([shutil.which("openroad"), "-python", "-no_init", "-exit", str(script)],
                       capture_output=True, text=True, cwd=tmp_path)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    got = dict(re.findall(r"^ANT (\w+ \w+) (.*)$", out, re.M))
    assert got == {
        "A gate": "[('Metal1', 0.425), ('Metal2', 0.425)]",
        "A diff": "[('Metal1', 0.1013), ('Metal2', 0.1013)]",
        "X gate": "[('Metal1', 0.0527)]",
        "X diff": "[('Metal1', 0.465)]"}, out


# ----------------------------------------------------------------------------- lsup_xc_1

@pytest.fixture(scope="module")
def lsup(xc1):
    need_kit()
    return xc1


def _magic_devices(spice: Path) -> list[dict]:
    """Device lines of a Magic netlist: d g s nets (extresist's '.tN' node suffix dropped) and
    w, l, as, ad in um / um^2."""
    text = re.sub(r"\n\+", " ", spice.read_text())
    scale = {"u": 1.0, "p": 1.0, "f": 1e-3}     # um; p(m^2) = um^2, f(m^2) = 1e-3 um^2
    out = []
    for line in text.splitlines():
        f = line.split()
        if not f or f[0][0] not in "XxMm" or not any(x.startswith("sg13_") for x in f):
            continue
        kv = {k.lower(): float(v[:-1]) * scale[v[-1]] for k, v in
              (x.split("=") for x in f if "=" in x and x.split("=")[1][-1:] in scale)}
        d, g, s_ = (re.sub(r"\.t\d+$", "", n) for n in f[1:4])
        out.append(dict(d=d, g=g, s=s_, **kv))
    return out


def test_lsup_xc_1_a_gate_area_is_the_cdl_w_times_l(lsup):
    from pinch_shift.netlist import parse_cdl
    lef = parse_lef(lsup / "lsup_xc_1.lef")["lsup_xc_1"]
    nl = parse_cdl(lsup / "lsup_xc_1.cdl")
    # CDL: MN0 0.42 x 0.13, MP0 0.54 x 0.13, MN1 2.0 x 0.45 (drawn as 4 fingers of 0.5):
    # 0.0546 + 0.0702 + 0.9 = 1.0248 um^2
    want = sum(d.w * d.l * d.m for d in nl.devices if d.g == "A")
    assert sorted(d.name for d in nl.devices if d.g == "A") == ["MN0", "MN1", "MP0"]
    assert round(want, 4) == 1.0248
    a = lef.pins["A"]
    assert [(m, lay) for m, lay, _ in a["antenna_gate"]] == [("OXIDE1", "Metal1"),
                                                               ("OXIDE1", "Metal2")]
    assert all(abs(v - want) < 5e-5 for *_, v in a["antenna_gate"]), a
    assert a["antenna_diff"] == []              # no diffusion on the input
    assert lef.pins["X"]["antenna_gate"] == []  # lsup_xc's X feeds no gate back
    assert check_lef(lsup / "lsup_xc_1.lef", lsup / "lsup_xc_1.gds") == []


def test_lsup_xc_1_x_diff_area_is_magics_drain_area(lsup, tmp_path):
    need_kit("magic")
    from pinch_shift.extract import extract
    from pinch_shift.netlist import parse_cdl
    from pinch_shift.signoff._kit import deck_rule
    lef = parse_lef(lsup / "lsup_xc_1.lef")["lsup_xc_1"]
    x = lef.pins["X"]["antenna_diff"]
    # one diffusion area, repeated on every metal layer the pin has
    assert {lay for lay, _ in x} <= {"Metal1", "Metal2"} and "Metal1" in {l for l, _ in x}, x
    assert len({v for _, v in x}) == 1, x
    diff = x[0][1]
    # an independent extractor: Magic's ad/as of each device terminal on X (Magic splits a
    # shared diffusion between its devices, so the terminals on a node sum to its area).
    # Not the kit LVS deck: its extracted netlist swaps S/D nets without swapping AS/AD
    # (MN3 came out "VSS $5 X" with AD 0.17, the X-side area).
    devs = _magic_devices(extract(lsup / "lsup_xc_1.gds", "lsup_xc_1", tmp_path, mode="rc"))
    on_x = [d for d in devs if "X" in (d["d"], d["s"])]
    magic = sum((d["ad"] if d["d"] == "X" else 0) + (d["as"] if d["s"] == "X" else 0)
                for d in on_x)
    # MN3 and MP3, each as many Magic devices as it has fingers (the LEF sums them all)
    assert len(on_x) >= 2 and abs(diff - magic) < 5e-5, (diff, magic, on_x)
    # plausibility by hand: X's drains are MN3 (0.5 um) and MP3 (1.0 um); a contacted drain
    # reaches at least gate-to-contact space + half a contact past each finger's gate
    # (shared between two fingers; an unshared end adds the rest of the contact and its
    # Activ enclosure): (0.5 + 1.0) x (Cnt.f 0.11 + Cnt.a 0.16 / 2) = 0.285 um^2
    # (the drawn fingers and their shared drains give more; the bound holds for any folding)
    nl = parse_cdl(lsup / "lsup_xc_1.cdl")
    assert sorted(d.name for d in nl.devices if "X" in (d.d, d.s)) == ["MN3", "MP3"]
    w = sum(d.w * d.m for d in nl.devices if "X" in (d.d, d.s))
    assert diff >= w * (deck_rule("Cnt_f") + deck_rule("Cnt_a") / 2) - 5e-5, diff
