"""The independent width proof (tests/width_proof.py) against synth, and the proof's own geometry.

The proof implements docs/FLOORPLAN.md a second time, by exhaustive enumeration, sharing no code
with the placer; synth must come out exactly as narrow as the proof (same rows, same sites).
The geometry tests pin the contract's rules on hand-computed cases (sharing across widths,
Stretch over the rail band, the thick pad contact's slide, the corrected sec 4.2 bounds, the
n row above a single-height well) and check the column stack's greedy against a literal
brute-force scan.
A test that needs the kit and finds none fails with 'nokit' (never skipped)."""
import itertools
import time
from functools import lru_cache
from pathlib import Path

import pytest

from kit import listed_miss, need_kit
import planted
import width_proof as wp

ROOT = Path(__file__).resolve().parents[1]
ISO = ROOT / "cells/iso_and.cdl"
XC = ROOT / "cells/lsup_xc.cdl"
CELLS = [(ISO, 1), (XC, 1), (XC, 2), (XC, 4)]


@lru_cache(maxsize=None)
def _proof(cdl, drive):
    return wp.min_width(cdl, drive)


@lru_cache(maxsize=None)
def _geo():
    from pinch_shift.frame import measure
    from pinch_shift.rules import load_rules
    return wp.Geo(load_rules(), measure())


def _netlist(cdl, drive=1):
    from pinch_shift.netlist import parse_cdl, scale
    nl = scale(parse_cdl(cdl), drive)
    devs = wp._devices(nl)
    return nl, {d.name: d for d in devs}, wp.NetInfo(nl, devs)


# ------------------------------------------------------------------ synth against the proof

@pytest.mark.parametrize("cdl,drive", CELLS, ids=[f"{c.stem}_{d}" for c, d in CELLS])
def test_synth_is_as_narrow_as_the_proof(cdl, drive, library, capsys):
    """synth as built this session (conftest's library) against the proof."""
    need_kit()
    t0 = time.perf_counter()
    proof = _proof(cdl, drive)
    wall = time.perf_counter() - t0
    cell = library[f"{cdl.stem}_{drive}"]
    assert cell["info"] is not None, cell["log"]
    sites, rows = int(cell["info"]["sites"]), int(cell["info"]["rows"])
    with capsys.disabled():
        print(f"\n[width proof] {proof.cell}: {proof.sites} sites, {proof.rows} row(s), "
              f"examined {proof.examined}, legal {proof.legal}, {proof.seconds:.1f} s cpu "
              f"({wall:.1f} s wall); synth {sites} sites, {rows} row(s)")
    assert wp.check_width(sites, rows, proof) == [], proof.witness


@pytest.mark.parametrize("cdl", [ISO, XC], ids=["iso_and_1", "lsup_xc_1"])
def test_a_widened_synth_is_caught(cdl, tmp_path):
    """A planted bug (tests/cases/bugs/synth_one_site_wider.patch, applied to a copy of the
    package) makes synth one site wider than its proven narrowest: the proof must fail it."""
    need_kit()
    proof = _proof(cdl, 1)
    copy = planted.patched_copy("synth_one_site_wider.patch", tmp_path / "pkg")
    r = planted.run_patched(copy, (
        "import json, pathlib\n"
        "from pinch_shift.synth import synth\n"
        f"(d,) = synth({str(cdl)!r}, [1], {str(tmp_path / 'out')!r}, progress=lambda *_: None)\n"
        "i = json.loads((pathlib.Path(d) / 'cell.json').read_text())\n"
        "print('SITES', i['sites'], i['rows'])\n"))
    if r.returncode != 0 and "no routable placement" in r.stderr:
        # the wider synth builds nothing, so the proof is never reached: a listed miss
        # (SHORTFALLS.md), not a pass
        assert listed_miss("iso-and-m1-alternatives", "test_a_widened_synth_is_caught"), \
            r.stderr[-2000:]
        return
    assert r.returncode == 0, r.stderr[-2000:]
    (line,) = [l for l in r.stdout.splitlines() if l.startswith("SITES ")]
    sites, rows = map(int, line.split()[1:])
    assert sites == proof.sites + 1, (sites, proof.sites)
    problems = wp.check_width(sites, rows, proof)
    assert problems and "wider" in problems[0], (sites, rows, proof.sites, proof.rows)


# ------------------------------------------------------------------ check_width alone

def _fake(sites=15, rows=2):
    return wp.Proof(cell="c_1", drive=1, sites=sites, rows=rows, width_nm=sites * 480,
                    min_width_nm=sites * 480, examined=10, legal=3, space=10, counts={},
                    heights={}, witness="", seconds=0.0)


def test_check_width_equal_passes():
    assert wp.check_width(15, 2, _fake()) == []


def test_check_width_wider_fails():
    (p,) = wp.check_width(16, 2, _fake())
    assert "wider" in p


def test_check_width_narrower_fails():
    (p,) = wp.check_width(14, 2, _fake())
    assert "narrower" in p


def test_check_width_other_rows_fails():
    assert wp.check_width(15, 1, _fake())
    assert wp.check_width(15, 2, _fake(rows=1))


# ------------------------------------------------------------------ the proof's geometry

def test_derived_numbers_are_the_spec_figures():
    """Every number the proof derives from the rules and the frame, against the figures in
    docs/FLOORPLAN.md (today's values; if the kit moves, the spec's figures move too)."""
    need_kit()
    G = _geo()
    assert (G.site, G.row, G.rail_w) == (480, 3780, 440)
    assert (G.e(300), G.e(299), G.c(300), G.c(299)) == (340, 370, 380, 440)
    assert (G.s_unc(500, 130, False, True), G.s_unc(500, 450, True, True)) == (350, 250)
    assert G.s_unc(500, 130, False, False) == 380
    assert (G.pad_p0, G.pad_c0, G.pad_c1, G.pad_p1, G.channel) == (90, 160, 320, 390, 960)
    assert (G.n_gate_lo, G.n_act_lo, G.n_top_max) == (480, 360, 1440)
    assert (G.p_gate_hi, G.p_act_hi, G.p_bot_min) == (3300, 3420, 2060)
    assert (G.gap_act_hi[False], G.gap_act_hi[True], G.pad_top_max) == (3080, 2770, 3020)
    assert (G.gap_gate_lo[True], G.gap_act_lo[True]) == (770, 700)
    assert G.sw_nw == (390, 1590)
    assert G.col_u[("gap", True)] == (700, 6860, 770, 6790)
    assert G.col_u[("gap", False)] == (360, 7200, 480, 7080)
    assert G.col_u[("well", True)] == (1010, 6550, 1010, 6550)
    assert G.col_u[("well", False)] == (700, 6860, 700, 6860)
    assert (G.band_cnt, G.band_pad, G.col_dx_m1, G.col_dx_poly) == (520, 570, 480, 750)
    assert G.pad_in == 150
    # sec 2: a pad contact is centred; L > 300 slides it in [g0 + 150, g1 - 150] (x2 values)
    assert G.pad_range(1000, 130) == (2130, 2130)
    assert G.pad_range(1000, 450) == (2300, 2600)       # centre 1225 +- 75
    assert (G.edge_act, G.nw_over, G.tgo_edge, G.tgo_c, G.nw_b1, G.nw_a) == \
        (105, 240, 430, 340, 1800, 620)


def _row(G, ni, kind, blocks, share_all=True):
    items = list(blocks)
    shares = [wp.shared_len(G, ni, a, b, kind.axis == "col") if share_all else None
              for a, b in zip(items, items[1:])]
    return wp.arrange(G, ni, kind, items, shares), shares


THICK_GAP = wp.RegionKind("col", "n", True, "gap")
THICK_WELL = wp.RegionKind("col", "p", True, "well")


def _gates(pl, name):
    return [g0 for g0, _, nm in pl.gates if nm == name]


def test_iso_and_n_row_is_1830():
    """NX-[A]-N1-[EN]-VSS-[NX]-X: 2*340 + 3*130 + 2*380 = 1830 (N1 is a pure series node; in a
    row its uncontacted SD keeps the contacted pitch 380)."""
    need_kit()
    G = _geo()
    _, d, ni = _netlist(ISO)
    kind = wp.RegionKind("row", "n", False, "cmos_n")
    blocks = [wp.make_block(d["MN1"], 1, 640, 1),     # NX | A | N1
              wp.make_block(d["MN2"], 1, 640, 1),     # N1 | EN | VSS
              wp.make_block(d["MN3"], 1, 640, 0)]     # VSS | NX | X
    pl, shares = _row(G, ni, kind, blocks)
    assert all(shares) and shares[0] == (380, False) and shares[1] == (380, True)
    assert pl.hi - pl.lo == 1830
    assert wp.check_region(G, ni, kind, pl) == []


def test_iso_and_p_row_shares_across_widths():
    """sec 2: MP2 (W 840) and MP3 (W 1120) are both >= 300, so they may share VDD with the
    Activ stepping inside the shared SD (380, unchanged): VDD-[A]-NX-[EN]-VDD-[NX]-X is
    2*340 + 3*130 + 2*380 = 1830, like the n row.  A dog-bone may share only with its own W."""
    need_kit()
    G = _geo()
    _, d, ni = _netlist(ISO)
    kind = wp.RegionKind("row", "p", False, "cmos_p")
    mp1 = wp.make_block(d["MP1"], 1, 840, 0)          # VDD | A | NX
    mp2 = wp.make_block(d["MP2"], 1, 840, 1)          # NX | EN | VDD
    mp3 = wp.make_block(d["MP3"], 1, 1120, 0)         # VDD | NX | X
    assert wp.shared_len(G, ni, mp1, mp2, False) == (380, True)
    assert wp.shared_len(G, ni, mp2, mp3, False) == (380, True)
    pl = wp.arrange(G, ni, kind, [mp1, mp2, mp3], [(380, True), (380, True)])
    assert wp.check_region(G, ni, kind, pl) == [] and pl.hi - pl.lo == 1830
    assert [s[1] - s[0] for s in pl.sds] == [340, 380, 380, 340]
    assert wp.row_p_range(G, kind, pl.items)[1] == 2180          # 3300 - 1120
    solver = wp.Solver(G, ni, wp.Counter())
    opts = solver.region_options(kind, (d["MP1"], d["MP2"], d["MP3"]), False)
    assert min(o.key[0] for o in opts) == 1830
    # dog-bones (W < 300): MP1 at nf 4 is W 210; it shares with a W 210 block, not a W 840 one
    bone1 = wp.make_block(d["MP1"], 4, 210, 0)         # VDD NX VDD NX VDD
    bone2 = wp.make_block(d["MP2"], 4, 210, 0)
    assert wp.shared_len(G, ni, bone1, bone2, False) == (440, True)
    assert wp.shared_len(G, ni, bone1, wp.make_block(d["MP3"], 1, 1120, 0), False) is None


def test_iso_and_proof():
    """Both rows 1830 long: W >= 1830 + 2*105 = 2040 -> 5 sites (2400)."""
    need_kit()
    p = _proof(ISO, 1)
    assert (p.sites, p.rows, p.width_nm, p.min_width_nm) == (5, 1, 2400, 2040)
    assert p.heights[2].startswith("refused") and "single height" in p.heights[2]
    assert 0 < p.legal <= p.examined
    assert "MP3" in p.witness and "n row" in p.witness
    spans = {r["name"]: r["placed"].hi - r["placed"].lo
             for s in p.geometry["strips"] for r in s["regions"]}
    assert spans == {"n row": 1830, "p row": 1830}


def test_dog_bone_block_length():
    """MP0 of lsup_xc (W 540) at nf 2 is W 270 < 300, a dog-bone: e = 70 + 160 + 140 = 370,
    c = 2*140 + 160 = 440: 2*370 + 2*130 + 440 = 1440 (at nf 1, W 540: 340 + 130 + 340 = 810)."""
    need_kit()
    G = _geo()
    _, d, ni = _netlist(XC)
    b = wp.make_block(d["MP0"], 2, 270, 0)
    kind = wp.RegionKind("row", "p", False, "cmos_p")
    pl = wp.arrange(G, ni, kind, [b], [])
    assert pl.hi - pl.lo == 1440 == G.block_len(270, 130, 2)
    assert G.block_len(540, 130, 1) == 810
    assert [s[1] - s[0] for s in pl.sds] == [370, 440, 370]
    assert wp.check_region(G, ni, kind, pl) == []
    assert b.nets == ("VDD", "AN", "VDD")


SERIES = """.SUBCKT ser A B Y VSS
MN1 Y A M VSS sg13_lv_nmos w=500n l=130n
MN2 M B VSS VSS sg13_lv_nmos w=500n l=130n
MN3 Y B M2 VSS sg13_lv_nmos w=500n l=130n
MN4 M2 A VSS VSS sg13_lv_nmos w=1000n l=130n
.ENDS
"""

HV_SERIES = """.SUBCKT hser A B Y VSS
MN1 Y A M VSS sg13_hv_nmos w=1000n l=450n
MN2 M B VSS VSS sg13_hv_nmos w=600n l=450n
.ENDS
"""


def _text_netlist(tmp_path, text, name):
    f = tmp_path / f"{name}.cdl"
    f.write_text(text)
    return _netlist(f)


def test_pure_series_sd_in_a_column_is_350(tmp_path):
    """Two thin nf-1 blocks sharing a pure series node in a thin-gap column: the shared SD is
    uncontacted and max(Gat.b, 300 + 180 - 130) = 350 long: 340 + 130 + 350 + 130 + 340 = 1290
    from u = 360.  A folded block (nf 2) or a port net keeps the contacted 380."""
    need_kit()
    G = _geo()
    nl, d, ni = _text_netlist(tmp_path, SERIES, "ser")
    kind = wp.RegionKind("col", "n", False, "gap")
    a = wp.make_block(d["MN1"], 1, 500, 1)            # Y | A | M
    b = wp.make_block(d["MN2"], 1, 500, 1)            # M | B | VSS
    assert ni.pure_series("M", "MN1", "MN2")
    pl, shares = _row(G, ni, kind, [a, b])
    assert shares == [(350, False)]
    assert (pl.lo, pl.hi) == (360, 360 + 1290)
    assert wp.check_region(G, ni, kind, pl) == []
    assert len(pl.cnt2) == 2                          # only the two end contacts
    # as a row, the same share keeps the gate pitch (380, still uncontacted)
    assert wp.shared_len(G, ni, a, b, False) == (380, False)
    # MN4 folded (nf 2, W 500) after MN3: M2 is a pure series node, but nf 2 -> contacted 380
    c = wp.make_block(d["MN3"], 1, 500, 1)            # Y | B | M2
    e = wp.make_block(d["MN4"], 2, 500, 1)            # M2 | A | VSS | A | M2 (D first)
    assert ni.pure_series("M2", "MN3", "MN4")
    assert wp.shared_len(G, ni, c, e, True) == (380, True)
    # Y is a port and MN1 / MN3 share it: contacted whatever nf
    assert not ni.pure_series("Y", "MN1", "MN3")


def test_column_stack_steps_over_the_rail_band():
    """Thick gap column, MN1 then MN2 of lsup_xc at nf 2 (W 1000, 1960 long).  Not sharing:
    MN1 at [700, 2660]; MN2 from 2870 would have its first gate at 3210, whose pad contact
    cannot leave the pad band (legal starts <= 3060 or >= 4050), and at 4050 its first contact
    (190 below the gate) is at 3860, in (3260, 4300): MN2 goes to [4150, 6110].
    Sharing VSS: gates 1040, 1870, 2700; MN2's internal SD after 2700 + 450 = 3150 is
    stretched to 4490 (contact at 4300, the band's top) -> [700, 5280] (Stretch, sec 2); laid
    out rigid (every SD at its minimum) the chain puts contacts and pads in the band.
    Three unfolded W 2000 blocks: [700, 1830], [2040, 3170] (end contact 3020 < 3260) and the
    third from 3380 to 4150."""
    need_kit()
    G = _geo()
    _, d, ni = _netlist(XC)
    kind = THICK_GAP
    m1 = wp.make_block(d["MN1"], 2, 1000, 0)
    m2 = wp.make_block(d["MN2"], 2, 1000, 0)
    pl = wp.arrange(G, ni, kind, [m1, m2], [None])
    assert pl.acts == [(700, 2660), (4150, 6110)]
    assert wp.check_region(G, ni, kind, pl) == []
    sh = wp.shared_len(G, ni, m1, m2, True)
    assert sh == (380, True)
    pl = wp.arrange(G, ni, kind, [m1, m2], [sh])
    assert wp.check_region(G, ni, kind, pl) == []
    assert (pl.lo, pl.hi) == (700, 5280)
    assert _gates(pl, "MN1") == [1040, 1870] and _gates(pl, "MN2") == [2700, 4490]
    (q,) = [s for s in pl.sds if s[0] == 3150]
    assert (q[1], q[2], q[5]) == (4490, "Q", 2 * 4300)
    rigid = wp.arrange(G, ni, kind, [m1, m2], [sh], rigid=True)
    assert rigid.hi - rigid.lo == 3620
    assert any("band" in b for b in wp.check_region(G, ni, kind, rigid))
    blocks = [wp.make_block(d[n], 1, 2000 if n != "MN3" else 500, 0) for n in ("MN1", "MN2")]
    blocks.append(wp.make_block(d["MN3"], 1, 500, 0))
    pl = wp.arrange(G, ni, kind, blocks, [None, None])
    assert pl.acts == [(700, 1830), (2040, 3170), (4150, 5280)]
    assert wp.check_region(G, ni, kind, pl) == []


def test_a_stretched_shared_sd_steps_over_the_band():
    """Thick gap column: MN3 (W 500, X|VSS) = MN1 nf 2 (W 1000, VSS QB VSS) = MN2 (W 2000,
    VSS|Q), both shares between different W (>= 300: the Activ steps).  Gates 1040 | 1870,
    2700 | and MN2's: the shared VSS SD from 3150 would put its contact at 3340, in the band,
    so it is stretched to 4490 with its contact at 4300: MN2 at 4490, the stack ends at 5280.
    Laid out rigid, MN2's gate (3530) has its pad in the band."""
    need_kit()
    G = _geo()
    _, d, ni = _netlist(XC)
    a = wp.make_block(d["MN3"], 1, 500, 1)            # X | QB | VSS
    b = wp.make_block(d["MN1"], 2, 1000, 0)           # VSS | A | QB | A | VSS
    c = wp.make_block(d["MN2"], 1, 2000, 0)           # VSS | AN | Q
    shares = [wp.shared_len(G, ni, a, b, True), wp.shared_len(G, ni, b, c, True)]
    assert shares == [(380, True), (380, True)]
    pl = wp.arrange(G, ni, THICK_GAP, [a, b, c], shares)
    assert wp.check_region(G, ni, THICK_GAP, pl) == []
    assert [g[0] for g in pl.gates] == [1040, 1870, 2700, 4490]
    (sd,) = [s for s in pl.sds if s[4] == ("MN1", "MN2")]
    assert sd == (3150, 4490, "VSS", True, ("MN1", "MN2"), 2 * 4300)
    assert pl.hi == 5280 == wp.brute_column(G, THICK_GAP, [a, b, c], shares)
    # the contact may not sit closer than cg + 80 = 190 to either gate, nor in the band
    bad = wp.Placed(pl.items, pl.acts, [s if s is not sd else s[:5] + (2 * 3340,)
                                        for s in pl.sds], pl.gates, pl.shares,
                    sorted([c2 for c2 in pl.cnt2 if c2 != 2 * 4300] + [2 * 3340]), pl.pad2)
    assert any("band" in m for m in wp.check_region(G, ni, THICK_GAP, bad))
    rigid = wp.arrange(G, ni, THICK_GAP, [a, b, c], shares, rigid=True)
    assert any("pad contact centre" in m for m in wp.check_region(G, ni, THICK_GAP, rigid))


def test_a_thick_pad_contact_slides_out_of_the_band():
    """lsup_xc_4's MP3 at nf 5 (W 800) in a thick-well column [1010, 6550]: gates 1350, 2180,
    3010: the third's centred pad contact (3235) is in (3210, 4350); L 450 lets it slide to
    3010 + 150 = 3160.  Its SD up is stretched to 4490 (contact 4300): gates 4490, 5320, top
    6110.  With centred pads a thick gate could start only <= 2985 or >= 4125: the third gate
    (>= 3010) would go to 4125 and the fifth end the Activ at 6575 > 6550, and lsup_xc_4 would
    be 19 sites instead of 18 (a placer that builds 19 there misses this slide)."""
    need_kit()
    G = _geo()
    _, d, ni = _netlist(XC, 4)
    mp3 = wp.make_block(d["MP3"], 5, 800, 0)
    pl = wp.arrange(G, ni, THICK_WELL, [mp3], [])
    assert wp.check_region(G, ni, THICK_WELL, pl) == []
    assert _gates(pl, "MP3") == [1350, 2180, 3010, 4490, 5320] and pl.hi == 6110
    assert (2 * 3160, 3010, 450) in pl.pad2
    assert wp._in_band(G, "pad", 2 * 3010 + 450)
    assert wp.brute_column(G, THICK_WELL, [mp3], []) == 6110


def _brute_cases():
    """Small column arrangements around the band: lsup_xc's thick n (gap) and thick p + tap
    (well), and two netlists with pure series nodes (thin 350 and thick 250 uncontacted SDs,
    the thick one between W 1000 and W 600)."""
    out = []
    _, d, ni = _netlist(XC)
    for names, kind, tap in ((("MN1", "MN3"), THICK_GAP, False),
                             (("MP1", "MP3"), THICK_WELL, True)):
        out.append((ni, kind, [d[n] for n in names], tap))
    return out


def _all_arrangements(G, ni, kind, devs, tap, max_nf=2):
    for k in range(1, len(devs) + 1):
        for sub in itertools.combinations(devs, k):
            folds = [[f for f in wp.fingers(x, G) if f[0] <= max_nf] for x in sub]
            for fs in itertools.product(*folds):
                for vs in itertools.product((0, 1), repeat=len(sub)):
                    blocks = [wp.make_block(x, nf, w, v) for x, (nf, w), v in zip(sub, fs, vs)]
                    pool = blocks + ([wp.TAP] if tap else [])
                    for order in itertools.permutations(pool):
                        joins = [wp.shared_len(G, ni, a, b, True)
                                 for a, b in zip(order, order[1:])]
                        for shares in itertools.product(
                                *[(None, j) if j else (None,) for j in joins]):
                            yield list(order), list(shares)


def test_greedy_stack_is_the_lowest_brute_force(tmp_path):
    """Point 3 of the module docstring, checked: on every arrangement of a few small column
    cases (every fold up to nf 2, variant, order, share choice) the greedy stack's top equals
    the lowest top of a literal grid scan over every legal placement (None both when none is
    legal), with the column's lower bound moved in steps to slide the band across them."""
    need_kit()
    G = wp.Geo(*_kit())
    cases = _brute_cases()
    for text, name in ((SERIES, "ser"), (HV_SERIES, "hser")):
        nl, d, ni = _text_netlist(tmp_path, text, name)
        devs = list(d.values())[:2]
        kind = wp.RegionKind("col", "n", devs[0].thick, "gap")
        cases.append((ni, kind, devs, False))
    n = legal = 0
    for ni, kind, devs, tap in cases:
        key = (kind.rule, kind.thick)
        base = G.col_u[key]
        try:
            for shift in (0, 235, 470):
                G.col_u[key] = (base[0] + shift, base[1], base[2] + shift, base[3])
                for items, shares in _all_arrangements(G, ni, kind, devs, tap):
                    pl = wp.arrange(G, ni, kind, items, shares)
                    greedy = None if wp.check_region(G, ni, kind, pl) else pl.hi
                    brute = wp.brute_column(G, kind, items, shares)
                    assert greedy == brute, (shift, [(i.name, i.nf, i.variant) for i in items],
                                             shares, greedy, brute)
                    n += 1
                    legal += greedy is not None
        finally:
            G.col_u[key] = base
    assert n > 300 and 0 < legal < n


def _kit():
    from pinch_shift.frame import measure
    from pinch_shift.rules import load_rules
    return load_rules(), measure()


def test_gap_rows_are_bounded_by_p_alone():
    """sec 4.2 (corrected): a pad-up gap row's Activ top is P: thin P <= min(3080, 3020),
    thick P <= 2770, whatever the block's W."""
    need_kit()
    G = _geo()
    _, d, ni = _netlist(XC)
    thin = wp.RegionKind("row", "n", False, "gap")
    thick = wp.RegionKind("row", "n", True, "gap")
    mn0 = wp.make_block(d["MN0"], 1, 420, 0)
    mn1 = wp.make_block(d["MN1"], 1, 2000, 0)
    assert wp.row_p_range(G, thin, [mn0]) == (900, 3020)
    assert wp.row_p_range(G, thick, [mn1]) == (2770, 2770)      # 770 + 2000 = 2770: just fits


WELL_N = """.SUBCKT wn A Y VDD VDDX VSS
*.PININFO A:I Y:O VDD:B VDDX:B VSS:B
*.POWER VDD:1.2 VDDX:1.2
*.GROUND VSS
*.RELATED A:VDD Y:VDDX
*.FUNCTION Y=A
*.KIND level_shifter LH
MN0 AN A VSS VSS sg13_lv_nmos m=1 w=400n l=130n ng=1
MP0 AN A VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN1 Y AN VSS VSS sg13_lv_nmos m=1 w=400n l=130n ng=1
MP1 Y AN VDDX VDDX sg13_lv_pmos m=1 w=600n l=130n ng=1
.ENDS
"""


def test_thin_n_may_go_to_the_n_row_above_a_single_height_well(tmp_path):
    """sec 3 / 4.3: thin n -> any thin n region, including the n row above a single-height
    (thin) well: pad side down, P >= 1590 + 310 = 1900, P + ext <= 3080, and P_n - P_p >= 960
    from the well's p row.  Double height has no such row (well strips hold p columns)."""
    need_kit()
    G = _geo()
    nl, d, ni = _text_netlist(tmp_path, WELL_N, "wn")
    devs = list(d.values())
    seq = wp.strip_sequence(devs, "VDD")
    assert [s.kind for s in seq] == ["cmos", "gap", "well", "gap"]
    well = seq[2]
    assert 2 in wp.device_strips(d["MN1"], seq, "VDD", 1)[0]
    assert 2 not in wp.device_strips(d["MN1"], seq, "VDD", 2)[0]
    kinds = dict(wp._kinds(well, 1, False))
    nrow = kinds["n row"]
    assert nrow.rule == "well_n" and wp.wants_high(nrow)
    assert wp.row_p_range(G, nrow, [wp.make_block(d["MN1"], 1, 400, 0)]) == (1900, 2680)
    solver = wp.CellSolver(G, ni, wp.Counter(), 1, seq, "VDD")
    r = solver.strip(well, False, (d["MP1"], d["MN1"]), 3025, False)
    assert r is not None
    used = {name: o for name, _, o, _ in r.regions if o is not None}
    assert set(used) == {"p row", "n row"}
    assert any(it.name == "MN1" for it in used["n row"].placed.items)
    # the channel couples the two rows: P_p >= 700 + ext of the p row, P_n <= 3080 - ext
    assert -used["n row"].key[1] - used["p row"].key[1] >= G.channel
    p = wp.min_width(tmp_path / "wn.cdl", 1)
    assert p.rows == 1 and p.sites == 16


def test_lsup_xc_has_no_single_height_floorplan():
    need_kit()
    for drive in (1, 2, 4):
        p = _proof(XC, drive)
        assert p.rows == 2
        h1 = p.heights[1]
        assert h1.startswith("refused") and "MP1" in h1 and "well(VDDH)" in h1, h1
        assert p.heights[2].startswith(f"best {p.sites} sites")


def test_lsup_xc_1_proof():
    """Hand-checked in the module docstring: cmos to X_1 = 1225, an 1800 gap (MN1 at nf 4
    stepping over the band, + MN3), a 1740 well (MP2 = MP3 nf 2 = MP1 sharing with steps, the
    VDDH SD stretched over the band, + tap: depth 500), an 1800 gap (MN2 at nf 5):
    W = 6805 -> 15 sites."""
    need_kit()
    p = _proof(XC, 1)
    assert (p.sites, p.rows, p.min_width_nm) == (15, 2, 6805)
    g = p.geometry
    assert [(s["x0"], s["x1"]) for s in g["strips"]][:3] == \
        [(-240, 1225), (1225, 3025), (3025, 4765)]
    assert "stretched" in p.witness
    assert 0 < p.legal <= p.examined and p.space > p.examined


def test_lsup_xc_2_and_4_proofs():
    """Docstring: drive 2: gaps 2240 + 1800, well 2240 -> 7745, 17 sites; drive 4: gaps
    2240 + 1800, well 3090 (two columns, MP3 at nf 5 with a slid pad) -> 8595, 18 sites."""
    need_kit()
    p2, p4 = _proof(XC, 2), _proof(XC, 4)
    assert (p2.sites, p2.rows, p2.min_width_nm) == (17, 2, 7745)
    assert (p4.sites, p4.rows, p4.min_width_nm) == (18, 2, 8595)
    xs = [s["x1"] - s["x0"] for s in p4.geometry["strips"]][:3]
    assert xs == [1465, 2240, 3090]
    assert "slid" in p4.witness


def test_the_proof_is_deterministic():
    need_kit()
    a = wp.min_width(XC, 1)
    b = _proof(XC, 1)
    assert (a.witness, a.examined, a.legal, a.space) == (b.witness, b.examined, b.legal, b.space)
