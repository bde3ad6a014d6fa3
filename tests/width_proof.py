"""Independent exhaustive width proof: the narrowest legal floorplan of a cell of <= 8 transistors.

A test oracle for the placer.  It implements docs/FLOORPLAN.md (the contract) a second time, by
enumeration, sharing no code with pinch_shift.place / floorplan / fold / order / draw / route /
synth / edges: it imports only ``rules.load_rules()``, ``frame.measure()`` and
``netlist.parse_cdl()/scale()``, derives every number from the rules and the frame (class ``Geo``;
the spec's bracketed figures are checked against it in the tests only), builds its own blocks,
orders, flips, finger counts and region / column assignments, compacts them into positions, and
checks every constraint of the spec on the positions it computed (``check_region``,
``check_cell``).  Where the proof and the placer disagree on the narrowest width, one of them has
a bug.

This version follows the contract as amended by: sharing between blocks of different W when both
are >= 300 (the Activ steps inside the shared SD, its length unchanged); Stretch (an SD between
two gates of a column may be longer, its contact row anywhere at least cg from both gates); the
pad contact of a gate with L > 300 sliding in [g0 + 150, g1 - 150]; sec 4.2's pad-up gap rows
bounded by P alone; thin n allowed into the n row above a single-height well.

How the search is exact and fast (nothing is sampled, nothing is cut by time; counts only)
------------------------------------------------------------------------------------------
A candidate is: a height; for every device its strip and its region (row) or column, its finger
count nf and variant (flip); for every region / column the order of its blocks (and of the well's
tap block) and, for every pair of neighbours that may share their SD, whether they do; in a
column also every u position (gate starts, hence every SD's stretch), contact row and pad slide.

1. Regions are independent except through a few numbers.  A row region's effect on the rest of
   the cell is its x span and its pad line P (through the channel of its half); a column's is
   (Ext, dx): Ext = max ext_b (how far its Activ reaches left of its pad line, which matters
   when it is a strip's first column) and dx = max_b max(480 + ext_b, 750 + W_b) (how far its pad
   line must sit right of the previous column's).  A column's u placement changes neither: it
   only has to exist.  So every region arrangement is enumerated and checked once per (region
   kind, set of items) (memoised), and only its Pareto-minimal (span, P) or (Ext, dx) summaries,
   each with a witness arrangement, are combined further.  Dropping a dominated summary never
   loses the optimum: every constraint it takes part in is monotone in it.
2. Strips interact only through the x chain X_0 < X_1 < ... (section 6).  Every constraint that
   crosses strips is a lower bound on a position (X_k + margin, the cell-edge 105, the
   ThickGateOx 770) or is implied by the margins and the gap widths (checked on the final
   geometry by ``check_cell``, which raises ProofError if it ever is not, so a broken structural
   assumption can never pass silently).  The exit X_k+1 of a strip is monotone in its entry X_k,
   so for a fixed device -> strip assignment the left-to-right minimum (each strip at its
   narrowest given the previous strips at theirs) is the global minimum; every device -> strip
   assignment is enumerated.
3. Column stacks (double height), with Stretch.  With the order, folds, variants and share
   decisions fixed, the free variables of a column are its gate starts and tap starts, in u
   order (end SDs and taps are rigid; an SD between two gates is >= its minimum).  Every rule of
   sec 2 / 5 on them is one of:
     - on one variable: the gate inside [glo, ghi]; its pad contact able to leave the band
       (centre range [g + a, g + b] with a = b = L/2, or a = 150, b = L - 150 when L > 300: legal
       iff g + a <= row - 570 or g + b >= row + 570); a group's first / last gate carrying the
       rigid end SD whose contact centre (190 from the gate for W >= 300) must miss the band;
       a tap's contact centre likewise;
     - 'next >= prev + d': the minimum SD between gates of a group, Act.b (+ the end SDs)
       between groups;
     - 'prev <= p OR next >= q' for a contacted SD between two gates: a contact centre in
       [g_k end + cg + 80, g_k+1 - cg - 80] outside (row - 520, row + 520) exists iff
       g_k end + cg + 80 <= row - 520 or g_k+1 - cg - 80 >= row + 520.  (An uncontacted SD only
       has its gates' pads.)
   Both pair forms are weaker the lower prev is.  Claim: placing each variable at its lowest
   legal value given the previous at its own lowest (``_col_starts``: a gate's lower bound is
   raised past the band when its SD's lowest contact position is in it, then past every
   forbidden interval of its unary rules until none holds it) gives, for every variable, the
   lowest value of any legal placement.  Induction: in any legal placement the previous variable
   is >= the greedy's, so the set of legal values of this one there is a subset of the greedy's
   set; its minimum is no lower.  So the greedy stack's top is the lowest possible, and if it
   overruns the column (or a gate passes ghi), every placement of this order / fold / share
   choice does: the candidate is illegal.  ``brute_column`` checks this claim with no use of
   it (full sets of legal values per variable, every contact and pad position tried on the
   grid); tests/test_width_proof.py runs it on small cases, and a wider scan (every
   arrangement of up to 3 blocks + tap of lsup_xc's columns and of two series netlists, the
   column's lower bound shifted in 45 nm steps over 900 nm, both pad readings: 25440 cases
   each, about 20800 legal) found no difference.  Note that with Stretch a contacted share never hurts (its contact may sit
   where either end contact would have been); uncontacted shares are forced by the netlist;
   share decisions are still enumerated, not assumed.
4. Columns of a strip: "empty ones cost nothing", so a strip's column contents are enumerated as
   ordered partitions of its items into 1..K non-empty columns (placing the empty columns
   anywhere gives the same geometry: symmetry).

``min_width`` returns a ``Proof`` with counts: ``examined`` / ``legal`` count the complete
candidates evaluated at every level (region arrangements, strip combinations, cell
combinations; breakdown in ``counts``) and ``space`` the number of full-cell candidates the
decomposition covers (the product it stands for; a column arrangement counts once for all its
u placements, which the greedy of point 3 covers exactly).

Readings of the spec chosen where it is ambiguous (each marked "SPEC:" below):
- sec 2, pad slide: "centre in [g0 + 150, g1 - 150]" is +-75 about the centre for L 450 (the
  pad poly is L long there, centred); the brief that introduced it said "150 nm each way".
  The contract's formula is taken (Geo pad_reading 'contract'); pad_reading='wide' (+-150) is
  kept for exploration: for iso_and and lsup_xc drives 1, 2, 4 it gives the same answers.
- sec 2, Stretch: the contact row of a stretched SD may sit at any grid point of its range; the
  proof puts it at the lowest legal one.  Uncontacted shared SDs stretch too (they are SDs
  between two gates) and then only their gates' pads meet the band.
- sec 3: the oxide of the n row above a single-height well is not stated; it is taken as the
  well's.  A thick well has no single-height p row (sec 4.3 / 6) so its strip, tap included,
  never fits: only thin n ever reach that row, and its bounds are the thin ones of sec 4.3.
- sec 3: "thin devices of the rail domain" is read as: thin p with bulk = rail, or thin n.
- sec 5: the tap block has no gate poly, so the "P' >= P + 750 + W_b'" rule (about gate poly)
  does not apply to it; "P' >= P + 480 + ext" (ext 300) does.
- sec 2: the minimum finger W of thin devices is Act.a (150, the c4m lv figure); thick is hv_w.
- the netlist's ng is ignored (the fold chooses nf); W total = w x m (``total_w``).

Hand check of the answers (today's rule values; the code derives them)
-----------------------------------------------------------------------
iso_and drive 1 (6 thin devices, single height, one cmos strip X_0 = -240, X_1 = W + 240).
  n row: MN1 (NX A N1), MN2 (N1 EN VSS), MN3 (X NX VSS), all W 640 (e 340, c 380, L 130).
  NX-[A]-N1-[EN]-VSS-[NX]-X shares N1 (a pure series node, rows keep c) and VSS:
  2*340 + 3*130 + 2*380 = 1830.  p row: MP1 (NX A VDD), MP2 (NX EN VDD) W 840, MP3 (X NX VDD)
  W 1120: VDD-[A]-NX-[EN]-VDD-[NX]-X shares NX (MP1/MP2) and VDD (MP2 W 840 / MP3 W 1120: both
  >= 300, the Activ steps inside the shared SD): 1830 as well.  Every Activ in [105, W - 105]
  (the p row's [X_0 + 310, X_1 - 310] is weaker), so W >= 1830 + 210 = 2040 -> 5 sites (2400);
  no row of three nf-1 blocks is shorter than 1830, so 4 sites (1920) is impossible.
  y: P_n >= 480 + 640 = 1120, P_p <= 3300 - 1120 = 2180, 2180 - 1120 = 1060 >= 960.  Double
  height is not tried (thin only).  (Under the old same-W sharing rule the p row was 2340 and
  the cell 6 sites.)

lsup_xc (strips cmos | gap | well(VDDH) | gap; both gaps thick, next to the thick well).
  Single height: MP1 (thick p, bulk VDDH) must go to the thick well's p row: P - ext >= 390 +
  620 = 1010 and P <= 1590 - 620 = 970: no room -> single height refused, naming MP1.
  Double height: the rail band forbids SD / tap contact centres in (3260, 4300) and pad
  contact centres in (3210, 4350).  A thick gate (L 450) starting at g has pad contact centres
  [g + 150, g + 300]: legal iff g <= 3060 or g >= 4050.  An end SD's contact is 190 from its
  gate.  A contacted SD between gate end ge and the next gate gs is legal iff ge <= 3070 or
  gs >= 4490 (contact at 4300).
  Thick-gap column (Activ [700, 6860]): a chain from the bottom has gates at 1040, 1870, 2700
  (its SD up must reach 4490: stretched 960, contact 4300), 4490, 5320 (end 6110); a sixth gate
  would end the Activ at 6940 > 6860: at most 5 gates, and no split into two groups does
  better.  Thick-well column (Activ and gates [1010, 6550]): gates 1350, 2180, 3010 (pad
  contact slid to 3160, as L 450 allows), 4490, 5320 (end 6110): at most 5 gates as well, and
  with a tap too (+510) at most 4.
  cmos: MN0 (W 420) in an n row and MP0 (W 540) in a p row, 810 each; n Activ >= 105, p Activ
  <= X_1 - 310 -> X_1 = 105 + 810 + 310 = 1225.  A gap of one column of depth Ext is
  max(1800, 620 + Ext + 620) wide (1800 for Ext <= 560); a well max(620, 1240 + Ext); a second
  column adds dx >= 750 + W (or 780 for a tap).
  drive 1: gap A holds MN1 at nf 4 (W 500: gates 1040, 1870, 2700, 4490, end 5280) and MN3
    (W 500) after Act.b; gap B holds MN2 at nf 5 (W 400, 5 gates); both 1800.  Well: MP3 (W
    1000) at nf 2 (W 500) between MP2 and MP1 (W 300), both shares stepping (different W):
    Q-[QB]-VDDH-[QB]-X-[QB]-VDDH-[Q]-QB, gates 1350, 2180, 3010, 4490 (VDDH SD stretched), end
    5280, tap [5490, 5790]: Ext 500 -> 1740.  W = 1225 + 1800 + 1740 + 1800 + 240 = 6805 ->
    15 sites (7200).  Lower bound: the cmos strip >= 1225, each gap >= 1800, the well >= 1740
    (MP3 is W >= 500 in any fold): 6805 whatever the arrangement.
  drive 2 (MN3 W 1000, MP3 W 2000): the well as drive 1 with MP3 at nf 2 (W 1000): Ext 1000
    -> 2240 (MP3 at nf 4 needs 4 gates, + MP1 + MP2 + tap do not fit one column, and a second
    column makes it >= 2790).  The gaps: at Ext <= 560 MN1 / MN2 need nf >= 4 and MN3 nf 2:
    4 + 4 + 2 gates, and no column holds more than 5 (MN1 nf 4 + MN3 nf 2 would end at 6940):
    so one gap is 2240: MN1 nf 2 = MN2 nf 2 sharing VSS (gates 1040, 1870, 2700, 4490) and
    MN3 at nf 1 (W 1000) after Act.b; the other gap stays empty at 1800.
    W = 1225 + 2240 + 2240 + 1800 + 240 = 7745 -> 17 sites (8160); 16 sites (7680) would need
    the gaps and the well in 6215 < 4040 + 2240.
  drive 4 (MN3 W 2000, MP3 W 4000): gaps: each W 2000 nMOS at Ext <= 560 has >= 4 gates, so
    a 1800 gap holds one; two gaps for three devices: one is >= 2240 (MN1 nf 2 | MN2 nf 2,
    gates 1040, 1870 | 4490, 5320), the other 1800 (MN3 nf 5): 4040.  Well: MP3 + MP1 + MP2 +
    tap fit one column only with MP3 at nf <= 2 (Ext 2000 -> 3240); two columns: MP1 | MP2 |
    tap (Ext 300) then MP3 at nf 5 (W 800, dx 750 + 800 = 1550): 620 + 300 + 1550 + 620 = 3090
    (MP3 nf 4, W 1000, gives 3290).  MP3 nf 5 fits the thick-well column only by the pad slide:
    gates 1350, 2180, 3010 (centred pad contact 3235 in the band, slid to 3160), 4490, 5320,
    end 6110.  With centred pads a thick gate may start only <= 2985 or >= 4125: the third gate
    (>= 3010) must go to 4125 and the fifth ends the Activ at 6575 > 6550; the best well is then
    one column of depth 2000 (3240) and the cell 8745 -> 19 sites.
    W = 1225 + 4040 + 3090 + 240 = 8595 -> 18 sites (8640).
  (Under the previous contract, without Stretch, different-W sharing and the pad slide, the
  same proof gave 17, 18 and 21 sites.)
"""
from __future__ import annotations

import itertools
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

MAX_DEVICES = 8
K_COLUMNS = 3          # sec 3: each gap and well strip holds up to K = 3 columns (double height)
NF_MAX = 10            # sec 2: 1 <= nf <= 10
# A count bound, never a time bound: exceeding it raises, the space is never cut silently.
CANDIDATE_CAP = 50_000_000


class ProofError(Exception):
    pass


def _nm(um: float) -> int:
    return int(round(um * 1000))


def _half(v: int) -> int:
    if v % 2:
        raise ProofError(f"{v} nm has no half on the nm grid")
    return v // 2


# ----------------------------------------------------------------------------- numbers (nm)

class Geo:
    """Every number of the contract, derived from the rules and the measured kit frame (nm).
    The comment after each gives today's value."""

    def __init__(self, rules, frame, pad_reading: str = "contract"):
        R = {k: _nm(getattr(rules, k)) for k in rules.__dataclass_fields__}
        self.grid = R["grid"]                                   # 5
        self.site = _nm(frame.site_w)                           # 480
        self.row = _nm(frame.row_h)                             # 3780
        self.rail_w = _nm(frame.rail_w)                         # 440
        tap_act_hi = _nm(frame.tap_act[1])                      # 150
        tap_psd_hi = _nm(frame.tap_psd[1])                      # 180
        psd_band_hi = _nm(frame.psd_band[1])                    # 3600
        nw_lo, nw_hi = _nm(frame.nwell[0]), _nm(frame.nwell[1])  # 1750, 4170
        ntap_lo = _nm(frame.ntap_act[0])                        # 3630
        self.nw_over = _nm(frame.nwell_over)                    # 240

        self.act_s = R["act_s"]                                 # Act.b 210
        self.gat_b, self.gat_b1, self.gat_c = R["poly_s"], R["hv_gate_s"], R["poly_ext"]
        self.cnt_a, self.cnt_b, self.cnt_c = R["cnt_w"], R["cnt_s"], R["cnt_act_enc"]
        self.cnt_d, self.cnt_f, self.gat_d = R["cnt_poly_enc"], R["cnt_gate_s"], R["poly_act_s"]
        self.m1_b, self.m1_e, self.m1_enc = R["m1_s"], R["m1_wide_s"], R["m1_cnt_enc"]
        self.nw_a, self.nw_b1 = R["nw_w"], R["nw_b1"]           # 620, 1800
        self.nw_c = {False: R["nw_enc_lv"], True: R["nw_enc_hv"]}    # 310 / 620
        self.nw_d = {False: R["nw_sep_lv"], True: R["nw_sep_hv"]}    # 310 / 620
        self.wmin = {False: R["act_w"], True: R["hv_w"]}         # 150 / 300  (SPEC: lv = Act.a)

        # sec 2: SD and pad geometry
        self.ext_min = self.cnt_a + 2 * self.cnt_c               # 300
        self.tap_len = self.ext_min                              # tap Activ 300 x 300
        self.m1_in = self.cnt_c - self.m1_enc                    # 20: SD M1 starts inside Activ
        self.pad_c0 = self.m1_b - self.m1_in                     # 160: pad contact from P
        self.pad_c1 = self.pad_c0 + self.cnt_a                   # 320
        self.pad_p0 = self.pad_c0 - self.cnt_d                   # 90: gate poly to P + 90
        self.pad_p1 = self.pad_c1 + self.cnt_d                   # 390
        self.pad_m1_u = self.cnt_a + 2 * self.m1_enc             # 260
        self.pad_min = self.cnt_a + 2 * self.cnt_d               # 300: pad_h = max(L, this)
        self.pad_in = self.cnt_d + _half(self.cnt_a)             # 150: slid pad contact centre
        if pad_reading not in ("contract", "wide"):
            raise ProofError(f"pad reading {pad_reading!r}")
        self.pad_reading = pad_reading
        self.channel = 2 * self.pad_p1 + self.gat_b              # 960

        # sec 4.1 cmos rows (lower half; the upper half of a double row is its mirror)
        self.n_gate_lo = tap_psd_hi + R["nsd_gate_lv"]           # 480
        self.n_act_lo = max(tap_act_hi + self.act_s, tap_psd_hi + R["psd_sep_act"])   # 360
        self.n_top_max = nw_lo - self.nw_d[False]                # 1440
        self.p_gate_hi = psd_band_hi - R["psd_gate_lv"]          # 3300
        self.p_act_hi = min(psd_band_hi - R["psd_enc_act"], ntap_lo - self.act_s)     # 3420
        self.p_bot_min = nw_lo + self.nw_c[False]                # 2060
        # sec 4.2 gap rows (single height)
        up_nw_lo = 2 * self.row - nw_hi                          # 3390: upper row's NWell
        self.gap_act_hi = {o: up_nw_lo - self.nw_d[o] for o in (False, True)}   # 3080 / 2770
        self.pad_top_max = (self.row - _half(self.rail_w) - self.m1_e
                            - self.pad_c1)                       # 3020
        self.tgo_y = max(tap_act_hi + R["tgo_act_s"], _half(R["tgo_s"]))        # 430
        self.tgo_a, self.tgo_c, self.tgo_b = R["tgo_enc_act"], R["tgo_gate_enc"], R["tgo_act_s"]
        self.tgo_edge = _half(R["tgo_s"])                        # 430: TGO ends inside the cell
        self.gap_gate_lo = {False: self.n_gate_lo, True: self.tgo_y + self.tgo_c}   # 480 / 770
        self.gap_act_lo = {False: self.n_act_lo, True: self.tgo_y + self.tgo_a}     # 360 / 700
        # sec 4.3 well rows (single height)
        self.sw_nw = (tap_act_hi + R["nw_f"], up_nw_lo - self.nw_b1)   # (390, 1590)
        # sec 5 columns (double height)
        H2 = 2 * self.row
        self.H2 = H2
        tgo_lo, tgo_hi = self.tgo_y, H2 - self.tgo_y
        dnw = (self.sw_nw[0], H2 - self.sw_nw[0])                # well NWell y (390, 7170)
        self.col_u = {                                           # (Activ lo, hi, gate lo, hi)
            ("gap", True): (tgo_lo + self.tgo_a, tgo_hi - self.tgo_a,
                            tgo_lo + self.tgo_c, tgo_hi - self.tgo_c),   # 700 6860 770 6790
            ("gap", False): (self.n_act_lo, H2 - self.n_act_lo,
                             self.n_gate_lo, H2 - self.n_gate_lo),      # 360 7200 480 7080
            ("well", True): (dnw[0] + self.nw_c[True], dnw[1] - self.nw_c[True]) * 2,  # 1010 6550
            ("well", False): (dnw[0] + self.nw_c[False], dnw[1] - self.nw_c[False]) * 2,  # 700 6860
        }
        self.band_cnt = _half(self.rail_w) + self.m1_e + _half(self.cnt_a)      # 520
        self.band_pad = _half(self.rail_w) + self.m1_e + _half(self.pad_m1_u)   # 570
        self.col_dx_m1 = self.pad_c1 + self.m1_b - self.m1_in    # 480
        self.col_dx_poly = self.pad_p1 + self.gat_b + self.gat_c  # 750
        # sec 4 / 6 x
        self.edge_act = _half(self.act_s)                        # 105
        self.gate_space = {False: self.gat_b, True: self.gat_b1}

    # sec 2
    def cg(self, w):
        return self.cnt_f if w >= self.ext_min else max(self.cnt_f, self.gat_d + self.cnt_c)

    def e(self, w):
        return self.cnt_c + self.cnt_a + self.cg(w)              # 340 / 370

    def c(self, w):
        return 2 * self.cg(w) + self.cnt_a                       # 380 / 440

    def ext(self, w):
        return max(w, self.ext_min)

    def s_unc(self, w, l, thick, column):
        if not column:
            return self.c(w)                                     # rows keep one gate pitch
        pad_h = max(l, self.pad_min)
        return max(self.gate_space[thick], pad_h + self.gat_b - l)   # 350 thin / 250 thick

    def pad_range(self, g0, l):
        """sec 2: the pad contact centre's allowed range (lo, hi) on u for a gate [g0, g0 + L],
        x2 (half-nm exact).  Centred on the gate; a gate with L > 300 may slide it along its
        pad with Cnt.d inside the pad's ends: centre in [g0 + 150, g1 - 150] (150 = Cnt.d +
        Cnt.a/2; the pad poly is max(L, 300) = L long there, centred, so its ends are the
        gate's).  SPEC: for L 450 that is +-75 about the centre; the brief's wording "150 nm
        each way" (reading 'wide', exploration only) is +-150."""
        g1 = g0 + l
        if l <= self.pad_min:
            return 2 * g0 + l, 2 * g0 + l
        if self.pad_reading == "wide":
            return 2 * g0 + l - 2 * self.pad_in, 2 * g0 + l + 2 * self.pad_in
        return 2 * (g0 + self.pad_in), 2 * (g1 - self.pad_in)

    def block_len(self, w, l, nf):
        return 2 * self.e(w) + nf * l + (nf - 1) * self.c(w)


# ----------------------------------------------------------------------------- devices

@dataclass(frozen=True)
class Dev:
    name: str
    ch: str            # "n" | "p"
    thick: bool
    model: str
    d: str
    g: str
    s: str
    b: str
    w: int             # total W, nm
    l: int             # nm


def _devices(nl) -> list[Dev]:
    out = []
    for d in nl.devices:
        m = d.model
        if m.startswith("sg13_lv_"):
            thick = False
        elif m.startswith("sg13_hv_"):
            thick = True
        else:
            raise ProofError(f"{d.name}: model {m} is neither sg13_lv_* nor sg13_hv_*")
        ch = {"nmos": "n", "pmos": "p"}.get(m.rsplit("_", 1)[1])
        if ch is None:
            raise ProofError(f"{d.name}: model {m} is no nmos / pmos")
        out.append(Dev(d.name, ch, thick, m, d.d, d.g, d.s, d.b, _nm(d.total_w), _nm(d.l)))
    return out


def fingers(dev: Dev, G: Geo) -> list[tuple[int, int]]:
    """(nf, finger W) allowed by sec 2 alone (the region's limits are checked on placement)."""
    out = []
    for nf in range(1, NF_MAX + 1):
        if dev.w % nf:
            continue
        w = dev.w // nf
        if w % G.grid == 0 and w >= G.wmin[dev.thick]:
            out.append((nf, w))
    return out


@dataclass(frozen=True)
class Item:
    """A block (a device folded into nf fingers, in a variant) or a tap block (dev None)."""
    name: str
    dev: Dev | None
    nf: int = 0
    w: int = 0
    variant: int = 0
    nets: tuple = ()

    @property
    def is_tap(self):
        return self.dev is None


def make_block(dev: Dev, nf: int, w: int, variant: int) -> Item:
    first, second = (dev.s, dev.d) if variant == 0 else (dev.d, dev.s)
    nets = tuple(first if i % 2 == 0 else second for i in range(nf + 1))
    return Item(dev.name, dev, nf, w, variant, nets)


TAP = Item("TAP", None)


class NetInfo:
    def __init__(self, nl, devs):
        self.ports = set(nl.ports)
        self.gates = {d.g for d in devs}
        self.sd = {}
        for d in devs:
            for n in (d.d, d.s):
                self.sd.setdefault(n, []).append(d.name)

    def pure_series(self, net, a: str, b: str) -> bool:
        """sec 2: not a port, no device's gate, exactly two SD terminals: those of a and b."""
        return (net not in self.ports and net not in self.gates
                and sorted(self.sd.get(net, [])) == sorted([a, b]) and a != b)


# ----------------------------------------------------------------------------- regions

@dataclass(frozen=True)
class RegionKind:
    """axis 'row' | 'col'; ch n | p; thick; for rows the y rule name; for columns the strip
    kind ('gap' | 'well') that sets the u range."""
    axis: str
    ch: str
    thick: bool
    rule: str          # rows: cmos_n cmos_p gap well ; cols: gap well
    tap_end: bool = False   # single-height well: the tap sits at an end of the p row

    @property
    def label(self):
        ox = "thick" if self.thick else "thin"
        return f"{self.rule} {self.ch} {self.axis} ({ox})"


def shared_len(G: Geo, ni: NetInfo, a: Item, b: Item, column: bool):
    """Minimum length and contacted flag of the SD shared by a and b (a before b), None if
    they may not share (sec 2: facing nets equal, same model and L, and the same W or both
    W >= 300, i.e. no dog-bone; between different W the Activ steps inside the shared SD and
    its length is unchanged).  In a column the SD may be longer (sec 2, Stretch)."""
    if a.is_tap or b.is_tap:
        return None
    da, db = a.dev, b.dev
    if a.nets[-1] != b.nets[0] or da.model != db.model or da.l != db.l:
        return None
    if a.w != b.w and min(a.w, b.w) < G.ext_min:
        return None
    w = min(a.w, b.w)                  # equal W, or both >= 300: cg (hence c) is the same
    if a.nf == 1 and b.nf == 1 and ni.pure_series(a.nets[-1], da.name, db.name):
        return G.s_unc(w, da.l, da.thick, column), False
    return G.c(w), True


def shared_cg(G: Geo, a: Item, b: Item) -> int:
    return G.cg(min(a.w, b.w))


@dataclass
class Placed:
    """A region's arrangement along its axis u: per item the Activ [a0, a1]; the SDs
    (u0, u1, net, contacted, owners, contact centre x2 or None) in u order; gates
    (u0, u1, item name); share flags between consecutive items (the minimum (len, contacted)
    or None); every contact centre x2 (SD rows and tap contacts); pads (centre x2 of the pad
    contact, gate start, L).  x2 values are half-nm exact."""
    items: list
    acts: list
    sds: list
    gates: list
    shares: list
    cnt2: list
    pad2: list

    @property
    def lo(self):
        return self.acts[0][0]

    @property
    def hi(self):
        return self.acts[-1][1]


def _band(G: Geo, what: str):
    """sec 5: the open band (A, B) x2 about the VDD rail at y = row: no SD / tap contact centre
    ('cnt', 520) and no pad contact centre ('pad', 570) strictly inside."""
    h = G.band_cnt if what == "cnt" else G.band_pad
    return 2 * (G.row - h), 2 * (G.row + h)


def _in_band(G: Geo, what: str, c2: int) -> bool:
    a, b = _band(G, what)
    return a < c2 < b


def _ceil_grid(G: Geo, v2: int) -> int:
    """The smallest grid position p with 2p >= v2."""
    p = -(-v2 // 2)
    return -(-p // G.grid) * G.grid


def _lowest(G: Geo, lb: int, forbidden) -> int:
    """The lowest grid position p >= lb with 2p in none of the open intervals (x2, y2) of
    `forbidden`.  Each step jumps to the top end of an interval that holds p: p only grows,
    every skipped position is forbidden, and the top end itself is allowed by that interval."""
    p = _ceil_grid(G, 2 * lb)
    moved = True
    while moved:
        moved = False
        for x2, y2 in forbidden:
            if x2 < 2 * p < y2:
                p = _ceil_grid(G, y2)
                moved = True
    return p


def _cnt_pos2(G: Geo, column: bool, lo: int, hi: int) -> int:
    """The contact row of an SD between two gates: its centre may lie in [lo, hi] (gate end +
    cg + 80, next gate - cg - 80; one point unless the SD is stretched).  Rows: the centre.
    Columns: the lowest legal grid point (lo, else the band's top end), lo if none.  SPEC: any
    grid point of the range is allowed; which one is chosen changes no constraint of the
    contract (only the band and the range itself involve it)."""
    if not column or lo >= hi:
        return lo + hi
    if not _in_band(G, "cnt", 2 * lo):
        return 2 * lo
    top = _ceil_grid(G, _band(G, "cnt")[1])
    return 2 * top if top <= hi else 2 * lo


def _pad_pos2(G: Geo, column: bool, g0: int, l: int) -> int:
    """The pad contact of a gate: centred, or (L > 300, columns) slid to an end of its range
    when the centre is in the band and that end is not."""
    lo2, hi2 = G.pad_range(g0, l)
    mid2 = 2 * g0 + l
    if not column or not _in_band(G, "pad", mid2):
        return mid2
    for c2 in (lo2, hi2):
        if not _in_band(G, "pad", c2):
            return c2
    return mid2


def _row_starts(G: Geo, items, shares):
    """Rows (and rigid columns): every SD at its minimum, groups Act.b apart, from u = 0.
    Per item: the tap's start, or the list of its gate starts."""
    starts, u, pe = [], 0, None
    for i, it in enumerate(items):
        sh_in = shares[i - 1] if i else None
        if it.is_tap:
            starts.append(u)
            u += G.tap_len + G.act_s
            continue
        L, e, c = it.dev.l, G.e(it.w), G.c(it.w)
        g = u + e if sh_in is None else pe + sh_in[0]
        gs = []
        for f in range(it.nf):
            gs.append(g)
            g += L + c
        starts.append(gs)
        pe = gs[-1] + L
        u = pe + e + G.act_s
    return starts


def _col_starts(G: Geo, kind: RegionKind, items, shares):
    """Columns: every gate (and tap) at its lowest legal u, bottom-up (module docstring, 3).

    The free variables are the gate starts and tap starts, in u order.  Between two gates of
    one group the SD is at least its minimum m and may be longer (Stretch); a contacted one
    needs a contact centre in [g_k end + cg + 80, g_k+1 - cg - 80] outside the band, i.e.
    (g_k end + cg + 80 <= A) or (g_k+1 - cg - 80 >= B).  Between groups: Act.b.  End SDs and
    taps are rigid, so their contacts are conditions on one variable, as is a gate's pad (its
    slide range must reach out of the band).  Every condition is either on one variable or
    'prev <= a OR next >= b' / 'next >= prev + d', both weaker the lower prev is: so the
    lowest legal value of each variable, given its predecessor at its own lowest, is the
    lowest over all legal placements (induction), and the stack top is the lowest there is."""
    lo, _, glo, _ = G.col_u[(kind.rule, kind.thick)]
    ca, cb = _band(G, "cnt")
    pa, pb = _band(G, "pad")
    h = _half(G.cnt_a)
    starts, low, pe = [], lo, None
    n = len(items)
    for i, it in enumerate(items):
        sh_in = shares[i - 1] if i else None
        sh_out = shares[i] if i < n - 1 else None
        if it.is_tap:                            # contact centre 2s + 300 outside the band
            s = _lowest(G, low, [(ca - G.tap_len, cb - G.tap_len)])
            starts.append(s)
            low = s + G.tap_len + G.act_s
            continue
        L, e, cg, c = it.dev.l, G.e(it.w), G.cg(it.w), G.c(it.w)
        off = cg + h                             # an end SD's contact centre from its gate
        a2, b2 = G.pad_range(0, L)
        gs = []
        for f in range(it.nf):
            forb = [(pa - a2, pb - b2)]          # pad: 2g + a2 <= pa or 2g + b2 >= pb
            if f == 0 and sh_in is None:
                lb = max(low + e, glo)
                forb.append((ca + 2 * off, cb + 2 * off))        # first end contact g - off
            else:
                if f == 0:
                    m, contacted = sh_in
                    cgs = shared_cg(G, items[i - 1], it)
                else:
                    m, contacted, cgs = c, True, cg
                lb = pe + m
                if contacted and _in_band(G, "cnt", 2 * (pe + cgs + h)):
                    lb = max(lb, _ceil_grid(G, cb) + cgs + h)     # contact above the band
            if f == it.nf - 1 and sh_out is None:
                forb.append((ca - 2 * (L + off), cb - 2 * (L + off)))   # last end contact
            g = _lowest(G, lb, forb)
            gs.append(g)
            pe = g + L
        starts.append(gs)
        if sh_out is None:
            low = pe + e + G.act_s
    return starts


def build(G: Geo, kind: RegionKind, items, shares, starts) -> Placed:
    """The geometry of an arrangement from its gate / tap starts (SD lengths follow from them;
    contact rows and pad contacts placed by _cnt_pos2 / _pad_pos2)."""
    column = kind.axis == "col"
    sds, gates, cnt2, pad2 = [], [], [], []
    h = _half(G.cnt_a)
    pe = None
    n = len(items)
    for i, it in enumerate(items):
        sh_in = shares[i - 1] if i else None
        sh_out = shares[i] if i < n - 1 else None
        if it.is_tap:
            s = starts[i]
            cnt2.append(2 * s + G.tap_len)
            continue
        L, e, cg = it.dev.l, G.e(it.w), G.cg(it.w)
        gs = starts[i]
        if sh_in is None:
            a0 = gs[0] - e
            c2 = 2 * (a0 + G.cnt_c) + G.cnt_a
            sds.append((a0, gs[0], it.nets[0], True, (it.name,), c2))
        else:
            prev = items[i - 1]
            cgs = shared_cg(G, prev, it)
            c2 = _cnt_pos2(G, column, pe + cgs + h, gs[0] - cgs - h) if sh_in[1] else None
            sds.append((pe, gs[0], it.nets[0], sh_in[1], (prev.name, it.name), c2))
        for f, g in enumerate(gs):
            gates.append((g, g + L, it.name))
            pad2.append((_pad_pos2(G, column, g, L), g, L))
            if f < it.nf - 1:
                c2 = _cnt_pos2(G, column, g + L + cg + h, gs[f + 1] - cg - h)
                sds.append((g + L, gs[f + 1], it.nets[f + 1], True, (it.name,), c2))
        pe = gs[-1] + L
        if sh_out is None:
            a1 = pe + e
            sds.append((pe, a1, it.nets[-1], True, (it.name,), 2 * (a1 - G.cnt_c) - G.cnt_a))
    cnt2 += [s[5] for s in sds if s[5] is not None]
    acts = []
    for i, it in enumerate(items):
        if it.is_tap:
            acts.append((starts[i], starts[i] + G.tap_len))
        else:
            mine = [s for s in sds if it.name in s[4]]
            acts.append((mine[0][0], mine[-1][1]))
    return Placed(list(items), acts, sds, gates, list(shares), sorted(cnt2), pad2)


def arrange(G: Geo, ni: NetInfo, kind: RegionKind, items, shares, rigid: bool = False) -> Placed:
    """Compact one arrangement: rows from u = 0, every SD at its minimum, Act.b between
    groups; columns bottom-up, every gate and tap at its lowest legal position with SDs
    stretched as needed (module docstring, point 3).  rigid=True lays a column out like a row
    (no stretch, no band), for tests."""
    if kind.axis == "col" and not rigid:
        starts = _col_starts(G, kind, items, shares)
    else:
        starts = _row_starts(G, items, shares)
        if kind.axis == "col":
            lo = G.col_u[(kind.rule, kind.thick)][0]
            starts = [s + lo if isinstance(s, int) else [g + lo for g in s] for s in starts]
    return build(G, kind, items, shares, starts)


# ----------------------------------------------------------------------------- brute force

def brute_column(G: Geo, kind: RegionKind, items, shares):
    """The lowest Activ top of a column arrangement over EVERY legal placement on the grid, by
    a scan that assumes nothing of the greedy (for tests on small cases): per free variable
    (gate start or tap start, in u order) the full set of its values that some legal prefix
    allows, each value and each pair of neighbours checked literally (contact centres tried at
    every grid point of their SD, pad contacts at every grid point of their slide range).
    None if no placement is legal.  Quadratic in the column's grid points per variable."""
    lo, hi, glo, ghi = G.col_u[(kind.rule, kind.thick)]
    gr, h = G.grid, _half(G.cnt_a)

    def cnt_ok(c):                     # c in nm (grid point)
        return not _in_band(G, "cnt", 2 * c)

    # prefix counts of legal contact grid points, so "some legal centre in [p, q]" is O(1)
    npts = max(hi, 2 * G.row) // gr + 2
    pref = [0] * (npts + 1)
    for k in range(npts):
        pref[k + 1] = pref[k] + (1 if cnt_ok(k * gr) else 0)

    def some_cnt(p, q):                # a legal grid centre in [p, q] (nm)
        if p > q:
            return False
        a, b = -(-p // gr), q // gr
        return a <= b and pref[b + 1] - pref[a] > 0

    def pad_ok(g, L):
        lo2, hi2 = G.pad_range(g, L)
        c2 = lo2
        while c2 <= hi2:
            if c2 % (2 * gr) == 0 and not _in_band(G, "pad", c2):
                return True
            c2 += 1
        return False

    # the variable chain: (kind, item, f, first_of_group, last_of_group, relation to previous)
    var = []
    n = len(items)
    for i, it in enumerate(items):
        sh_in = shares[i - 1] if i else None
        sh_out = shares[i] if i < n - 1 else None
        if it.is_tap:
            var.append(("tap", it, 0, True, True, "gap" if i else None))
            continue
        for f in range(it.nf):
            first = f == 0 and sh_in is None
            last = f == it.nf - 1 and sh_out is None
            if first:
                rel = "gap" if i else None
            elif f == 0:
                rel = ("sd", sh_in[0], sh_in[1], shared_cg(G, items[i - 1], it))
            else:
                rel = ("sd", G.c(it.w), True, G.cg(it.w))
            var.append(("gate", it, f, first, last, rel))

    def start_of(v, x):                # Activ start if x is the first of its group
        kind_, it = v[0], v[1]
        return x if kind_ == "tap" else x - G.e(it.w)

    def end_of(v, x):
        kind_, it = v[0], v[1]
        return x + G.tap_len if kind_ == "tap" else x + it.dev.l + G.e(it.w)

    def unary(v, x):
        kind_, it, f, first, last, _ = v
        if kind_ == "tap":
            return lo <= x and x + G.tap_len <= hi and cnt_ok(x + _half(G.tap_len))
        L, e = it.dev.l, G.e(it.w)
        if x < glo or x + L > ghi or not pad_ok(x, L):
            return False
        if first and (x - e < lo or not cnt_ok(x - e + G.cnt_c + h)):
            return False
        if last and (x + L + e > hi or not cnt_ok(x + L + e - G.cnt_c - h)):
            return False
        return True

    def pair(pv, px, v, x):
        rel = v[5]
        if rel == "gap":
            return end_of(pv, px) + G.act_s <= start_of(v, x)
        _, m, contacted, cg = rel
        ge = px + pv[1].dev.l
        if x - ge < m:
            return False
        return not contacted or some_cnt(ge + cg + h, x - cg - h)

    prev_v, prev = None, None
    for v in var:
        dom = [x for x in range(-(-lo // gr) * gr, hi + 1, gr) if unary(v, x)]
        if prev is None:
            cur = dom
        else:
            cur = []
            for x in dom:
                for px in prev:
                    if px >= x:
                        break
                    if pair(prev_v, px, v, x):
                        cur.append(x)
                        break
        if not cur:
            return None
        prev_v, prev = v, cur
    return min(end_of(prev_v, x) for x in prev)


# ----------------------------------------------------------------------------- legality

def row_p_range(G: Geo, kind: RegionKind, items):
    """(lo, hi) of the row's pad line P allowed by its blocks (sec 4); empty when lo > hi."""
    lo, hi = -10**9, 10**9
    for it in items:
        w = None if it.is_tap else it.w
        x = G.tap_len if it.is_tap else G.ext(it.w)
        if kind.rule == "cmos_n":
            lo = max(lo, G.n_act_lo + x, G.n_gate_lo + w if w is not None else lo)
            hi = min(hi, G.n_top_max)
        elif kind.rule == "cmos_p":
            hi = min(hi, G.p_act_hi - x, G.p_gate_hi - w if w is not None else hi)
            lo = max(lo, G.p_bot_min)
        elif kind.rule == "gap":
            o = kind.thick
            lo = max(lo, G.gap_act_lo[o] + x, G.gap_gate_lo[o] + w if w is not None else lo)
            # sec 4.2: the Activ top of a pad-up row is P: thin P <= min(3080, 3020),
            # thick P <= 2770 (no 'P + ext' term)
            hi = min(hi, G.gap_act_hi[o], G.pad_top_max)
        elif kind.rule == "well":
            o = kind.thick
            lo = max(lo, G.sw_nw[0] + G.nw_c[o] + x)
            hi = min(hi, G.sw_nw[1] - G.nw_c[o])
        elif kind.rule == "well_n":
            # sec 4.3: the n row above a single-height well, pad side down: P >= 1590 + NW.d,
            # P + ext <= 3080 (the upper row's NWell 3390 - NW.d); thin only (see _kinds)
            o = kind.thick
            lo = max(lo, G.sw_nw[1] + G.nw_d[o])
            hi = min(hi, G.gap_act_hi[o] - x)
        else:
            raise ProofError(kind.rule)
    return lo, hi


def wants_high(kind: RegionKind) -> bool:
    """Rows whose pad side faces down want P as high as allowed (the channel is below them)."""
    return kind.rule in ("cmos_p", "well_n")


def check_region(G: Geo, ni: NetInfo, kind: RegionKind, pl: Placed) -> list[str]:
    """Every constraint of sec 2, 4 and 5 that lives inside one region, on the positions."""
    bad = []
    column = kind.axis == "col"
    n = len(pl.items)
    h = _half(G.cnt_a)
    if len(pl.acts) != n or len(pl.shares) != n - 1:
        return ["malformed arrangement"]

    def on_grid2(c2):
        return c2 % (2 * G.grid) == 0

    def sd_contact(where, u0, u1, c2, cg):
        """An SD between two gates: its contact row at least cg from both gates."""
        if c2 is None:
            bad.append(f"{where}: contacted SD without a contact row")
        elif not (2 * (u0 + cg + h) <= c2 <= 2 * (u1 - cg - h)) or not on_grid2(c2):
            bad.append(f"{where}: contact centre {c2 / 2} not in [{u0 + cg + h}, "
                       f"{u1 - cg - h}] on the grid")

    tap_cnt = []
    for i, it in enumerate(pl.items):
        a0, a1 = pl.acts[i]
        if it.is_tap:
            if a1 - a0 != G.tap_len:
                bad.append("tap Activ is not 300 on u")
            if (i and pl.shares[i - 1] is not None) or (i < n - 1 and pl.shares[i] is not None):
                bad.append("tap shares its Activ")
            if kind.tap_end and 0 < i < n - 1:
                bad.append("tap between p blocks of a single-height well row")
            if kind.ch != "p":
                bad.append("tap outside a well")
            tap_cnt.append(a0 + a1)
            continue
        d = it.dev
        if d.ch != kind.ch or d.thick != kind.thick:
            bad.append(f"{d.name} in a region of another class")
        if not (1 <= it.nf <= NF_MAX) or it.w * it.nf != d.w or it.w % G.grid \
                or it.w < G.wmin[d.thick]:
            bad.append(f"{d.name}: bad fold nf {it.nf} W {it.w}")
        gs = [g for g in pl.gates if g[2] == it.name]
        if len(gs) != it.nf or any(g1 - g0 != d.l for g0, g1, _ in gs):
            bad.append(f"{d.name}: gates")
            continue
        mine = [s for s in pl.sds if it.name in s[4]]
        if len(mine) != it.nf + 1:
            bad.append(f"{d.name}: SD count")
            continue
        first = d.s if it.variant == 0 else d.d
        second = d.d if it.variant == 0 else d.s
        e, c, cg = G.e(it.w), G.c(it.w), G.cg(it.w)
        for k, (u0, u1, net, contacted, owners, c2) in enumerate(mine):
            if net != (first if k % 2 == 0 else second):
                bad.append(f"{d.name}: SD {k} net {net} breaks the variant")
            if k < it.nf and u1 != gs[k][0] or k > 0 and u0 != gs[k - 1][1]:
                bad.append(f"{d.name}: SD {k} does not meet its gates")
            if len(owners) != 1:
                continue
            if k in (0, it.nf):                              # end SD: rigid
                want2 = 2 * (u0 + G.cnt_c) + G.cnt_a if k == 0 else 2 * (u1 - G.cnt_c) - G.cnt_a
                if u1 - u0 != e or not contacted or c2 != want2:
                    bad.append(f"{d.name}: end SD {k} is {u1 - u0} long (want {e}), "
                               f"contact {c2} (want {want2})")
            else:                                            # internal: contacted, >= c
                if not contacted or u1 - u0 < c or (not column and u1 - u0 != c):
                    bad.append(f"{d.name}: SD {k} is {u1 - u0} long, want "
                               f"{'>= ' if column else ''}{c}")
                sd_contact(f"{d.name} SD {k}", u0, u1, c2, cg)
        if a0 != mine[0][0] or a1 != mine[-1][1]:
            bad.append(f"{d.name}: Activ does not span its SDs")
    for i in range(n - 1):
        a, b = pl.items[i], pl.items[i + 1]
        if pl.shares[i] is not None:
            want = shared_len(G, ni, a, b, column)
            sd = [s for s in pl.sds if s[4] == (a.name, b.name)]
            if want is None or len(sd) != 1 or pl.shares[i] != want:
                bad.append(f"{a.name}/{b.name} share an SD they may not share")
                continue
            u0, u1, net, contacted, _, c2 = sd[0]
            if contacted != want[1] or net != a.nets[-1] or net != b.nets[0] \
                    or u1 - u0 < want[0] or (not column and u1 - u0 != want[0]):
                bad.append(f"{a.name}/{b.name}: shared SD {u1 - u0} {contacted}, want {want}")
            if contacted:
                sd_contact(f"{a.name}/{b.name} shared SD", u0, u1, c2, shared_cg(G, a, b))
            elif c2 is not None:
                bad.append(f"{a.name}/{b.name}: uncontacted SD with a contact")
        elif pl.acts[i + 1][0] - pl.acts[i][1] < G.act_s:
            bad.append(f"{a.name}/{b.name}: Activ closer than Act.b")
    if sorted(tap_cnt + [s[5] for s in pl.sds if s[5] is not None]) != sorted(pl.cnt2):
        bad.append("contact list does not match the SDs and taps")
    if len(pl.pad2) != len(pl.gates) or any((g0, L) != (g[0], g[1] - g[0])
                                            for (_, g0, L), g in zip(pl.pad2, pl.gates)):
        bad.append("not one pad per gate")
    for c2, g0, L in pl.pad2:
        lo2, hi2 = G.pad_range(g0, L)
        if not lo2 <= c2 <= hi2 or (L > G.pad_min and not on_grid2(c2)):
            bad.append(f"pad contact {c2 / 2} outside its range on gate {g0}")
    if column:
        lo, hi, glo, ghi = G.col_u[(kind.rule, kind.thick)]
        if pl.lo < lo or pl.hi > hi:
            bad.append(f"Activ u [{pl.lo}, {pl.hi}] outside [{lo}, {hi}]")
        for g0, g1, nm in pl.gates:
            if g0 < glo or g1 > ghi:
                bad.append(f"{nm}: gate u [{g0}, {g1}] outside [{glo}, {ghi}]")
        for c2 in pl.cnt2:
            if _in_band(G, "cnt", c2):
                bad.append(f"contact centre {c2 / 2} in the VDD rail band")
        for c2, g0, L in pl.pad2:
            if _in_band(G, "pad", c2):
                bad.append(f"pad contact centre {c2 / 2} (gate {g0}) in the VDD rail band")
    else:
        plo, phi = row_p_range(G, kind, pl.items)
        if plo > phi:
            bad.append(f"no pad line: P >= {plo} and P <= {phi}")
    return bad


# ----------------------------------------------------------------------------- enumeration

class Counter:
    def __init__(self):
        self.c = {"region_arrangements": 0, "region_legal": 0, "strip_combinations": 0,
                  "strip_legal": 0, "cell_combinations": 0, "cell_legal": 0}

    def add(self, key, v=1):
        self.c[key] += v
        if self.c["region_arrangements"] + self.c["strip_combinations"] \
                + self.c["cell_combinations"] > CANDIDATE_CAP:
            raise ProofError(f"more than {CANDIDATE_CAP} candidates: raise the cap, do not cut")


@dataclass
class RegionOption:
    """A Pareto-minimal summary of a region's arrangements, with its witness."""
    key: tuple          # rows (span, P) ; columns (Ext, dx)
    placed: Placed


def _pareto(opts: dict) -> list[RegionOption]:
    """opts: key -> RegionOption, keys compared componentwise (smaller is better)."""
    keys = sorted(opts)
    keep = []
    for k in keys:
        if not any(all(a <= b for a, b in zip(q, k)) for q in keep):
            keep.append(k)
    return [opts[k] for k in keep]


class Solver:
    def __init__(self, G: Geo, ni: NetInfo, counter: Counter):
        self.G, self.ni, self.cnt = G, ni, counter
        self.memo = {}
        self.sizes = {}     # (kind, names) -> number of arrangements (for the space count)

    def region_options(self, kind: RegionKind, devs: tuple, tap: bool):
        """All arrangements of these devices (+ tap) in one region, checked; the Pareto set of
        their summaries.  Rows: (span, badness of P) with P the pad line nearest the channel;
        columns: (Ext, dx)."""
        key = (kind, tuple(d.name for d in devs), tap)
        if key in self.memo:
            return self.memo[key]
        G, ni = self.G, self.ni
        column = kind.axis == "col"
        opts, total = {}, 0
        fold_lists = [fingers(d, G) for d in devs]
        for folds in itertools.product(*fold_lists):
            for variants in itertools.product((0, 1), repeat=len(devs)):
                blocks = [make_block(d, nf, w, v) for d, (nf, w), v in zip(devs, folds, variants)]
                pool = blocks + ([TAP] if tap else [])
                for order in itertools.permutations(range(len(pool))):
                    items = [pool[i] for i in order]
                    joins = [shared_len(G, ni, items[i], items[i + 1], column)
                             for i in range(len(items) - 1)]
                    choices = [(None, j) if j is not None else (None,) for j in joins]
                    for shares in itertools.product(*choices):
                        total += 1
                        self.cnt.add("region_arrangements")
                        pl = arrange(G, ni, kind, items, list(shares))
                        if check_region(G, ni, kind, pl):
                            continue
                        self.cnt.add("region_legal")
                        k = self._summary(kind, pl)
                        if k not in opts:
                            opts[k] = RegionOption(k, pl)
        res = _pareto(opts)
        self.memo[key] = res
        self.sizes[key] = total
        return res

    def _summary(self, kind, pl: Placed):
        G = self.G
        if kind.axis == "col":
            ext = max(G.tap_len if it.is_tap else G.ext(it.w) for it in pl.items)
            # SPEC: the tap has no gate poly: only the 480 + ext rule applies to it
            dx = max(max(G.col_dx_m1 + (G.tap_len if it.is_tap else G.ext(it.w)),
                         G.col_dx_poly + it.w if not it.is_tap else 0) for it in pl.items)
            return (ext, dx)
        plo, phi = row_p_range(G, kind, pl.items)
        span = pl.hi - pl.lo
        # pad-up rows want P low, pad-down rows (cmos p, the n row above a well) want P high
        return (span, -phi) if wants_high(kind) else (span, plo)


# ----------------------------------------------------------------------------- strips

@dataclass
class Strip:
    idx: int
    kind: str              # cmos | gap | well
    net: str | None = None
    thick: bool | None = None     # wells: their devices' oxide; gaps: set per assignment
    forced_thick: bool = False    # gaps: a thick device is next to it


def strip_sequence(devs, rail) -> list[Strip]:
    """sec 3: [cmos if thin devices of the rail domain] + [gap, well(X)] per other well net in
    order of first appearance + a closing gap if any well; a cell whose first strip would be a
    well starts with a gap.  SPEC: 'thin devices of the rail domain' read as thin p on the
    rail or thin n."""
    seq = []
    if any(not d.thick and (d.ch == "n" or d.b == rail) for d in devs):
        seq.append(Strip(0, "cmos", rail, False))
    nets = []
    for d in devs:
        if d.ch == "p" and d.b != rail and d.b not in nets:
            nets.append(d.b)
    for x in nets:
        seq.append(Strip(0, "gap"))
        ox = {d.thick for d in devs if d.ch == "p" and d.b == x}
        seq.append(Strip(0, "well", x, True if ox == {True} else False if ox == {False} else None))
    if nets:
        seq.append(Strip(0, "gap"))
    if not seq:
        seq.append(Strip(0, "gap"))
    for i, s in enumerate(seq):
        s.idx = i
    for i, s in enumerate(seq):
        if s.kind == "gap":
            s.forced_thick = any(0 <= j < len(seq) and seq[j].kind == "well" and seq[j].thick
                                 for j in (i - 1, i + 1))
    return seq


def device_strips(dev: Dev, seq, rail, rows: int) -> tuple[list[int], str]:
    """sec 3: the strips of the device's class (gap oxide checked per assignment).  Thin n:
    any thin n region: the cmos n rows, a thin gap, the n row above a single-height thin well.
    Thick n: any thick n region: a thick gap (a thick well has no single-height floorplan)."""
    if dev.ch == "n":
        if dev.thick:
            out = [s.idx for s in seq if s.kind == "gap"]
            return out, "" if out else "thick nMOS needs a thick gap; the strip sequence has none"
        out = [s.idx for s in seq if s.kind in ("cmos", "gap")
               or (s.kind == "well" and rows == 1 and s.thick is False)]
        return out, "" if out else "no cmos strip or gap"
    if dev.b == rail:
        if dev.thick:
            return [], f"thick pMOS on the rail {rail} has no region"
        return [s.idx for s in seq if s.kind == "cmos"], ""
    wells = [s for s in seq if s.kind == "well" and s.net == dev.b]
    if not wells or wells[0].thick is None:
        return [], f"well({dev.b}) mixes thin and thick oxide"
    return [wells[0].idx], ""


def _kinds(strip: Strip, rows: int, thick: bool):
    """Regions of a strip: list of (region name, RegionKind) in order (rows: with halves)."""
    if strip.kind == "cmos":
        n = RegionKind("row", "n", False, "cmos_n")
        p = RegionKind("row", "p", False, "cmos_p")
        if rows == 1:
            return [("n row", n), ("p row", p)]
        return [("n row (bottom)", n), ("p row (bottom)", p), ("p row (top)", p),
                ("n row (top)", n)]
    if rows == 1:
        if strip.kind == "gap":
            return [("n row", RegionKind("row", "n", thick, "gap"))]
        # sec 4.3: the well's p row and the n row above it (sec 3: thin n may go there).
        # SPEC: the row's oxide is not stated; taken as the well's.  A thick well has no
        # single-height p row at all (so no tap), and device_strips sends no n there.
        return [("p row", RegionKind("row", "p", thick, "well", tap_end=True)),
                ("n row", RegionKind("row", "n", thick, "well_n"))]
    ch = "n" if strip.kind == "gap" else "p"
    return [(f"column {j + 1}", RegionKind("col", ch, thick, strip.kind))
            for j in range(K_COLUMNS)]


@dataclass
class StripResult:
    exit: int
    regions: list          # (name, kind, RegionOption | None, x0 of the region's first Activ)
    x0: int
    x1: int


def _ordered_partitions(n, kmax):
    """Every map of n items onto 1..kmax non-empty, ordered columns (as label tuples)."""
    for k in range(1, min(n, kmax) + 1):
        for labels in itertools.product(range(k), repeat=n):
            if len(set(labels)) == k:
                yield k, labels


class CellSolver(Solver):
    def __init__(self, G, ni, counter, rows, seq, rail):
        super().__init__(G, ni, counter)
        self.rows, self.seq, self.rail = rows, seq, rail
        self.smemo = {}

    def strip(self, strip: Strip, thick: bool, devs: tuple, x_in: int, last: bool):
        key = (strip.idx, thick, tuple(d.name for d in devs), x_in, last)
        if key not in self.smemo:
            self.smemo[key] = (self._rows_strip if strip.kind == "cmos" or self.rows == 1
                               else self._col_strip)(strip, thick, devs, x_in, last)
        return self.smemo[key]

    # margins (sec 4 'Row x bounds', sec 5 x, sec 6 edges): Activ in
    # [X_k + left, X_k+1 - right] and in [105, W - 105]; thick Activ also in [770, W - 770]
    def _margin(self, strip, kind, thick):
        G = self.G
        if kind.ch == "p":
            return G.nw_c[thick]
        return G.nw_d[thick] if strip.kind == "gap" else 0

    def _act_lo(self, x_in, m, thick):
        G = self.G
        lo = max(x_in + m, G.edge_act)
        if thick:
            lo = max(lo, G.tgo_edge + G.tgo_c)          # TGO box ends 430 inside the cell
        return lo

    def _right(self, strip, m, last):
        """X_k+1 >= Activ end + this (the last cmos strip ends at W + 240: Activ <= W - 105)."""
        G = self.G
        if last and strip.kind == "cmos":
            return max(m, G.nw_over + G.edge_act)
        return m

    def _min_w(self, strip):
        G = self.G
        return {"gap": G.nw_b1, "well": G.nw_a}.get(strip.kind, 0)

    def _rows_strip(self, strip, thick, devs, x_in, last):
        G = self.G
        regs = _kinds(strip, self.rows, thick)
        tap = strip.kind == "well"
        # device -> region (of its channel type); the tap goes to the well's p row
        opts = [[i for i, (_, k) in enumerate(regs) if k.ch == d.ch] for d in devs]
        best = None
        for amap in itertools.product(*opts):
            per = []
            for i, (name, kind) in enumerate(regs):
                mine = tuple(d for d, r in zip(devs, amap) if r == i)
                has_tap = tap and kind.ch == "p"
                if not mine and not has_tap:
                    per.append([None])
                    continue
                per.append(self.region_options(kind, mine, has_tap))
            # halves: (n, p) pairs coupled by the channel; strips of one row region otherwise
            halves = [(0, 1), (3, 2)] if strip.kind == "cmos" and self.rows == 2 else \
                [tuple(range(len(regs)))]
            chosen, ex_all = [], x_in + self._min_w(strip)
            ok = True
            for h in halves:
                hbest = None
                for combo in itertools.product(*(per[i] for i in h)):
                    self.cnt.add("strip_combinations")
                    r = self._rows_eval(strip, thick, regs, h, combo, x_in, last)
                    if r is None:
                        continue
                    self.cnt.add("strip_legal")
                    if hbest is None or r[0] < hbest[0]:
                        hbest = r
                if hbest is None:
                    ok = False
                    break
                ex_all = max(ex_all, hbest[0])
                chosen += hbest[1]
            if not ok:
                continue
            if best is None or ex_all < best.exit:
                regions = sorted(chosen, key=lambda t: t[0])
                best = StripResult(ex_all, [(regs[i][0], regs[i][1], o, x) for i, o, x in regions],
                                   x_in, ex_all)
        return best

    def _rows_eval(self, strip, thick, regs, h, combo, x_in, last):
        """One combination of row-region summaries in a half: channel, x; (exit, choices)."""
        G = self.G
        ps = {}
        ex = x_in
        out = []
        for i, o in zip(h, combo):
            kind = regs[i][1]
            if o is None:
                out.append((i, None, None))
                continue
            m = self._margin(strip, kind, thick)
            x0 = self._act_lo(x_in, m, kind.thick)
            span = o.key[0]
            ex = max(ex, x0 + span + self._right(strip, m, last))
            ps[kind.ch] = -o.key[1] if wants_high(kind) else o.key[1]
            out.append((i, o, x0))
        if "n" in ps and "p" in ps:
            # the channel between the pads of a half: cmos p above n, a well's n above its p
            gap = ps["p"] - ps["n"] if strip.kind == "cmos" else ps["n"] - ps["p"]
            if gap < G.channel:
                return None
        return ex, out

    def _col_strip(self, strip, thick, devs, x_in, last):
        G = self.G
        items = list(devs) + (["TAP"] if strip.kind == "well" else [])
        m = G.nw_d[thick] if strip.kind == "gap" else G.nw_c[thick]
        kind = RegionKind("col", "n" if strip.kind == "gap" else "p", thick, strip.kind)
        if not items:
            return StripResult(x_in + self._min_w(strip), [], x_in, x_in + self._min_w(strip))
        best = None
        for k, labels in _ordered_partitions(len(items), K_COLUMNS):
            cols = []
            for j in range(k):
                mine = tuple(it for it, lab in zip(items, labels) if lab == j)
                ds = tuple(x for x in mine if x != "TAP")
                cols.append(self.region_options(kind, ds, "TAP" in mine))
            for combo in itertools.product(*cols):
                self.cnt.add("strip_combinations")
                x0 = self._act_lo(x_in, m, thick)
                p = x0 + combo[0].key[0]
                ps = [p]
                for o in combo[1:]:
                    p += o.key[1]
                    ps.append(p)
                ex = max(p + m, x_in + self._min_w(strip))
                self.cnt.add("strip_legal")
                if best is None or ex < best.exit:
                    best = StripResult(ex, [(f"column {j + 1}", kind, o, pj)
                                            for j, (o, pj) in enumerate(zip(combo, ps))],
                                       x_in, ex)
        return best

    def strip_space(self, strip: Strip, thick: bool, devs: tuple) -> int:
        """How many complete arrangements of this strip the search stands for: the sum over
        region / column assignments of the product of the per-region arrangement counts."""
        total = 0
        if strip.kind == "cmos" or self.rows == 1:
            regs = _kinds(strip, self.rows, thick)
            tap = strip.kind == "well"
            opts = [[i for i, (_, k) in enumerate(regs) if k.ch == d.ch] for d in devs]
            for amap in itertools.product(*opts):
                p = 1
                for i, (_, kind) in enumerate(regs):
                    mine = tuple(d for d, r in zip(devs, amap) if r == i)
                    has_tap = tap and kind.ch == "p"
                    if mine or has_tap:
                        self.region_options(kind, mine, has_tap)
                        p *= self.sizes[(kind, tuple(d.name for d in mine), has_tap)]
                total += p
            return total
        items = list(devs) + (["TAP"] if strip.kind == "well" else [])
        if not items:
            return 1
        kind = RegionKind("col", "n" if strip.kind == "gap" else "p", thick, strip.kind)
        for k, labels in _ordered_partitions(len(items), K_COLUMNS):
            p = 1
            for j in range(k):
                mine = tuple(it for it, lab in zip(items, labels) if lab == j)
                ds = tuple(x for x in mine if x != "TAP")
                self.region_options(kind, ds, "TAP" in mine)
                p *= self.sizes[(kind, tuple(d.name for d in ds), "TAP" in mine)]
            total += p
        return total


# ----------------------------------------------------------------------------- the cell

@dataclass
class Proof:
    cell: str
    drive: int
    sites: int
    rows: int
    width_nm: int
    min_width_nm: int          # the narrowest W before rounding up to whole sites
    examined: int
    legal: int
    space: int                 # full-cell candidates covered by the decomposition
    counts: dict
    heights: dict              # rows -> "best ..." or "refused: ..."
    witness: str
    seconds: float
    geometry: dict = field(default_factory=dict, repr=False)

    def line(self) -> str:
        return (f"{self.cell}: {self.sites} sites x {self.rows} rows ({self.width_nm} nm), "
                f"examined {self.examined}, legal {self.legal}, space {self.space}, "
                f"{self.seconds:.1f} s")


@dataclass
class HeightResult:
    rows: int
    w_min: int | None
    reason: str
    strips: list
    seq: list
    assign: dict
    space: int = 0


def _solve_height(G: Geo, ni: NetInfo, devs, rail, rows, counter) -> HeightResult:
    seq = strip_sequence(devs, rail)
    opts = {}
    for d in devs:
        st, why = device_strips(d, seq, rail, rows)
        if not st:
            return HeightResult(rows, None, f"{d.name} ({d.model}): {why}", [], seq, {})
        opts[d.name] = st
    solver = CellSolver(G, ni, counter, rows, seq, rail)
    # a device no region of its class can hold alone refuses the height, naming it
    for d in devs:
        fits = False
        why = []
        for si in opts[d.name]:
            s = seq[si]
            if s.kind == "gap":
                oxs = [d.thick] if (d.thick or not s.forced_thick) else []
            else:
                oxs = [s.thick]
            for ox in oxs:
                for name, kind in _kinds(s, rows, ox):
                    if kind.ch != d.ch:
                        continue
                    if solver.region_options(kind, (d,), False):
                        fits = True
                    else:
                        why.append(f"{s.kind}{'(' + s.net + ')' if s.kind == 'well' else ''} "
                                   f"{kind.label}")
        if not fits:
            reason = _why_not(G, d, seq, opts[d.name], rows)
            return HeightResult(rows, None, f"{d.name} ({d.model}, W {d.w} nm) fits no region: "
                                + "; ".join(dict.fromkeys(why)) + reason, [], seq, {})
    best = None
    names = [d.name for d in devs]
    for combo in itertools.product(*(opts[n] for n in names)):
        counter.add("cell_combinations")
        assign = dict(zip(names, combo))
        x = G.nw_over if seq[0].kind == "gap" else -G.nw_over
        strips, ok = [], True
        for s in seq:
            mine = tuple(d for d in devs if assign[d.name] == s.idx)
            if s.kind == "gap":
                has_thick = any(d.thick for d in mine)
                has_thin = any(not d.thick for d in mine)
                if has_thin and (has_thick or s.forced_thick):
                    ok = False
                    break
                thick = has_thick or s.forced_thick
            else:
                thick = s.thick
            r = solver.strip(s, thick, mine, x, s.idx == len(seq) - 1)
            if r is None:
                ok = False
                break
            strips.append((s, thick, mine, r))
            x = r.exit
        if not ok:
            continue
        w = x - G.nw_over if seq[-1].kind == "cmos" else x + G.nw_over
        counter.add("cell_legal")
        if best is None or w < best[0]:
            best = (w, strips, assign)
    if best is None:
        return HeightResult(rows, None, "no legal placement of all devices", [], seq, {})
    hr = HeightResult(rows, best[0], "", best[1], seq, best[2])
    hr.space = _space(solver, seq, devs, opts)
    return hr


def _why_not(G, d, seq, strips, rows):
    """A short arithmetic reason for the thick-pMOS-in-a-well case (sec 4.3 / 6)."""
    if rows == 1 and d.ch == "p" and any(seq[i].kind == "well" for i in strips):
        o = d.thick
        lo = G.sw_nw[0] + G.nw_c[o] + G.ext(min(w for _, w in fingers(d, G)))
        hi = G.sw_nw[1] - G.nw_c[o]
        if lo > hi:
            return (f" (single-height well NWell y {G.sw_nw}: P - ext >= "
                    f"{G.sw_nw[0] + G.nw_c[o]} gives P >= {lo}, but P <= {hi}; "
                    "a thick pMOS in a well of its own needs double height)")
    return ""


def _space(solver, seq, devs, opts):
    """How many full-cell candidates the decomposition covers: over every device -> strip
    assignment with a legal gap oxide, the product of the strips' arrangement counts."""
    total = 0
    names = [d.name for d in devs]
    for combo in itertools.product(*(opts[n] for n in names)):
        p = 1
        for s in seq:
            mine = tuple(d for d, c in zip(devs, combo) if c == s.idx)
            thick = s.thick
            if s.kind == "gap":
                if any(not d.thick for d in mine) and (any(d.thick for d in mine)
                                                        or s.forced_thick):
                    p = 0
                    break
                thick = any(d.thick for d in mine) or s.forced_thick
            p *= solver.strip_space(s, thick, mine)
        total += p
    return total


# ----------------------------------------------------------------------------- cell check

def _row_y_ok(G, kind, p, items):
    lo, hi = row_p_range(G, kind, items)
    return lo <= p <= hi


def build_geometry(G: Geo, hr: HeightResult, sites: int) -> dict:
    """Absolute geometry of the winning floorplan at W = sites x site (the last strip runs to
    the cell edge): strips [X_k, X_k+1], every Activ / gate in x and in y or u."""
    W = sites * G.site
    strips = []
    n = len(hr.strips)
    for k, (s, thick, mine, r) in enumerate(hr.strips):
        x1 = r.x1
        if k == n - 1:
            x1 = W + G.nw_over if s.kind == "cmos" else W - G.nw_over
        regs = []
        for name, kind, o, xx in r.regions:
            if o is None:
                continue
            pl = o.placed
            if kind.axis == "row":
                shift = xx - pl.lo
                lo, hi = row_p_range(G, kind, pl.items)
                P = hi if wants_high(kind) else lo
                acts = []
                for it, (a0, a1) in zip(pl.items, pl.acts):
                    ext = G.tap_len if it.is_tap else G.ext(it.w)
                    acts.append(dict(item=it, x=(a0 + shift, a1 + shift), depth=ext, P=P))
                regs.append(dict(name=name, kind=kind, P=P, acts=acts, placed=pl, shift=shift))
            else:
                acts = []
                for it, (a0, a1) in zip(pl.items, pl.acts):
                    ext = G.tap_len if it.is_tap else G.ext(it.w)
                    acts.append(dict(item=it, x=(xx - ext, xx), u=(a0, a1), depth=ext, P=xx))
                regs.append(dict(name=name, kind=kind, P=xx, acts=acts, placed=pl, shift=0))
        strips.append(dict(strip=s, thick=thick, x0=r.x0, x1=x1, regions=regs))
    return dict(W=W, rows=hr.rows, strips=strips)


def check_cell(G: Geo, ni: NetInfo, geo: dict) -> list[str]:
    """Every constraint of sec 3-6 that spans regions or strips, on the absolute geometry."""
    bad = []
    W, rows, strips = geo["W"], geo["rows"], geo["strips"]
    if not strips:
        return ["no strips"]
    s0, sl = strips[0], strips[-1]
    want0 = -G.nw_over if s0["strip"].kind == "cmos" else G.nw_over
    wantl = W + G.nw_over if sl["strip"].kind == "cmos" else W - G.nw_over
    if s0["x0"] != want0 or sl["x1"] != wantl:
        bad.append(f"cell edges: X_0 {s0['x0']} (want {want0}), X_last {sl['x1']} (want {wantl})")
    thick_x, thin_cmos_x = [], []
    for k, st in enumerate(strips):
        s, thick, x0, x1 = st["strip"], st["thick"], st["x0"], st["x1"]
        if k and strips[k - 1]["x1"] != x0:
            bad.append(f"strip {k} does not start where strip {k - 1} ends")
        if s.kind == "gap" and x1 - x0 < G.nw_b1:
            bad.append(f"gap {k} is {x1 - x0} wide < NW.b1")
        if s.kind == "well" and x1 - x0 < G.nw_a:
            bad.append(f"well {k} is {x1 - x0} wide < NW.a")
        if s.kind == "well" and sum(1 for r in st["regions"] for a in r["acts"]
                                    if a["item"].is_tap) != 1:
            bad.append(f"well {k} has not exactly one tap")
        for r in st["regions"]:
            kind = r["kind"]
            if kind.ch == "p":
                m = G.nw_c[thick]
            elif s.kind == "gap":
                m = G.nw_d[thick]
            else:
                m = 0
            for a in r["acts"]:
                ax0, ax1 = a["x"]
                if ax0 < x0 + m or ax1 > x1 - m:
                    bad.append(f"{a['item'].name}: Activ x [{ax0}, {ax1}] outside strip {k} "
                               f"[{x0} + {m}, {x1} - {m}]")
                if ax0 < G.edge_act or ax1 > W - G.edge_act:
                    bad.append(f"{a['item'].name}: Activ x outside [105, W - 105]")
                if kind.thick:
                    thick_x.append((ax0, ax1))
                elif s.kind == "cmos":
                    thin_cmos_x.append((ax0, ax1))
                if not a["item"].is_tap and kind.thick != a["item"].dev.thick:
                    bad.append(f"{a['item'].name} in a strip of the other oxide")
            if kind.axis == "row":
                if not _row_y_ok(G, kind, r["P"], [a["item"] for a in r["acts"]]):
                    bad.append(f"{r['name']}: pad line {r['P']} out of its range")
                xs = [a["x"] for a in r["acts"]]
                for (p0, p1), (q0, q1), sh in zip(xs, xs[1:], r["placed"].shares):
                    if sh is None and q0 - p1 < G.act_s:
                        bad.append(f"{r['name']}: Activ closer than Act.b in x")
        if s.kind == "cmos":
            regs = {r["name"]: r for r in st["regions"]}
            for nn, pp in (("n row", "p row"), ("n row (bottom)", "p row (bottom)"),
                           ("n row (top)", "p row (top)")):
                if nn in regs and pp in regs and regs[pp]["P"] - regs[nn]["P"] < G.channel:
                    bad.append(f"{nn}/{pp}: channel {regs[pp]['P'] - regs[nn]['P']} < 960")
        if s.kind == "well" and rows == 1:
            regs = {r["name"]: r for r in st["regions"]}
            if "n row" in regs and "p row" in regs \
                    and regs["n row"]["P"] - regs["p row"]["P"] < G.channel:
                bad.append(f"well {k}: channel {regs['n row']['P'] - regs['p row']['P']} < 960")
        cols = [r for r in st["regions"] if r["kind"].axis == "col"]
        if cols:
            m = G.nw_d[thick] if s.kind == "gap" else G.nw_c[thick]
            first = cols[0]
            if min(a["x"][0] for a in first["acts"]) < x0 + m:
                bad.append(f"strip {k}: first column's Activ left of X_k + {m}")
            for prev, nxt in zip(cols, cols[1:]):
                for a in nxt["acts"]:
                    need = prev["P"] + G.col_dx_m1 + a["depth"]
                    if not a["item"].is_tap:
                        need = max(need, prev["P"] + G.col_dx_poly + a["item"].w)
                    if nxt["P"] < need:
                        bad.append(f"strip {k}: {nxt['name']} pad line {nxt['P']} < {need}")
            if cols[-1]["P"] > x1 - m:
                bad.append(f"strip {k}: last column's pad line past X_k+1 - {m}")
    if thick_x:
        if min(a for a, _ in thick_x) - G.tgo_c < G.tgo_edge \
                or max(b for _, b in thick_x) + G.tgo_c > W - G.tgo_edge:
            bad.append("ThickGateOx does not end 430 inside the cell edges")
        if rows == 2 and thin_cmos_x:
            gap = min(abs(t0 - c1) if t0 >= c1 else abs(c0 - t1) if c0 >= t1 else -1
                      for t0, t1 in thick_x for c0, c1 in thin_cmos_x)
            if gap < G.nw_d[True]:
                bad.append(f"thin cmos Activ and thick Activ {gap} apart < NW.d1")
    return bad


# ----------------------------------------------------------------------------- API

def _column_detail(G: Geo, pl: Placed) -> str:
    """u positions of a column: gate starts per block, tap starts, stretched SDs (with their
    contact row) and slid pad contacts."""
    out = []
    for it, (a0, a1) in zip(pl.items, pl.acts):
        if it.is_tap:
            out.append(f"TAP [{a0}, {a1}]")
        else:
            out.append(f"{it.name} gates at " + ",".join(str(g0) for g0, _, nm in pl.gates
                                                         if nm == it.name))
    extra = []
    for u0, u1, net, contacted, owners, c2 in pl.sds:
        k = [i for i, it in enumerate(pl.items) if it.name == owners[0]][0]
        if len(owners) == 2:
            want = pl.shares[k][0]
        elif u0 == pl.acts[k][0] or u1 == pl.acts[k][1]:
            continue
        else:
            want = G.c(pl.items[k].w)
        if u1 - u0 > want:
            extra.append(f"{net} SD [{u0}, {u1}] stretched {u1 - u0 - want}"
                         + (f", contact {c2 / 2:g}" if c2 is not None else ", uncontacted"))
    for c2, g0, L in pl.pad2:
        if c2 != 2 * g0 + L:
            extra.append(f"pad of gate {g0} slid to {c2 / 2:g}")
    return "; ".join(out) + (" (" + "; ".join(extra) + ")" if extra else "")


def _witness(G: Geo, hr: HeightResult, geo: dict) -> str:
    lines = []
    per_dev = {}
    for k, st in enumerate(geo["strips"]):
        s = st["strip"]
        ox = "thick" if st["thick"] else "thin"
        tag = f"{s.kind}({s.net})" if s.kind == "well" else f"{s.kind} ({ox})"
        lines.append(f"strip {k} {tag}: X [{st['x0']}, {st['x1']}]")
        for r in st["regions"]:
            pl = r["placed"]
            parts = []
            for i, a in enumerate(r["acts"]):
                it = a["item"]
                if it.is_tap:
                    parts.append("TAP")
                else:
                    parts.append(f"{it.name}(nf{it.nf} W{it.w} v{it.variant}: "
                                 f"{'-'.join(it.nets)})")
                    var = "S first" if it.variant == 0 else "D first"
                    per_dev[it.name] = (f"{it.name}: strip {k} {tag}, {r['name']}, nf={it.nf} "
                                        f"(W {it.w}), variant {it.variant} ({var})")
                if i < len(pl.shares):
                    parts.append(f"={pl.shares[i][0]}=" if pl.shares[i] else "|")
            if r["kind"].axis == "row":
                where = f"P y={r['P']}, x [{r['acts'][0]['x'][0]}, {r['acts'][-1]['x'][1]}]"
            else:
                where = f"P x={r['P']}, u [{pl.lo}, {pl.hi}]"
            lines.append(f"  {r['name']} ({where}): " + " ".join(parts))
            if r["kind"].axis == "col":
                lines.append("    " + _column_detail(G, pl))
    return "\n".join([f"W {geo['W']} nm, {geo['rows']} row(s)"] + lines + ["devices:"]
                     + ["  " + per_dev[n] for n in sorted(per_dev)])


def min_width(cdl_path, drive: int = 1, *, pad_reading: str = "contract") -> Proof:
    """The narrowest legal floorplan of the cell (sec 1: fewest sites, a tie to the lower)."""
    from pinch_shift.frame import measure
    from pinch_shift.netlist import parse_cdl, scale
    from pinch_shift.rules import load_rules
    t0 = time.process_time()
    nl = scale(parse_cdl(Path(cdl_path)), drive)
    if nl.spec is None:
        raise ProofError(f"{cdl_path}: no cell spec (*.POWER)")
    G = Geo(load_rules(), measure(), pad_reading)
    devs = _devices(nl)
    if len(devs) > MAX_DEVICES:
        raise ProofError(f"{nl.name}: {len(devs)} devices, the proof handles up to {MAX_DEVICES}")
    rail = next(iter(nl.spec.power))
    ni = NetInfo(nl, devs)
    counter = Counter()
    heights, results = {}, {}
    allowed = [1, 2] if any(d.thick for d in devs) else [1]
    for rows in (1, 2):
        if rows not in allowed:
            heights[rows] = "refused: a cell of thin-oxide devices only is single height (sec 1)"
            continue
        hr = _solve_height(G, ni, devs, rail, rows, counter)
        if hr.w_min is None:
            heights[rows] = "refused: " + hr.reason
            continue
        sites = math.ceil(hr.w_min / G.site)
        results[rows] = (sites, hr)
        heights[rows] = (f"best {sites} sites ({sites * G.site} nm; narrowest W {hr.w_min} nm), "
                         f"{hr.space} full candidates covered")
    if not results:
        raise ProofError(f"{nl.name}: no height holds the cell: {heights}")
    rows = min(results, key=lambda r: (results[r][0], r))
    sites, hr = results[rows]
    geo = build_geometry(G, hr, sites)
    bad = check_cell(G, ni, geo)
    if bad:
        raise ProofError(f"{nl.name}: the winning floorplan breaks the contract (a structural "
                         "assumption of the proof failed): " + "; ".join(bad))
    for st in geo["strips"]:
        for r in st["regions"]:
            prob = check_region(G, ni, r["kind"], r["placed"])
            if prob:
                raise ProofError(f"{nl.name}: witness region {r['name']}: {prob}")
    c = counter.c
    return Proof(
        cell=nl.name, drive=drive, sites=sites, rows=rows, width_nm=sites * G.site,
        min_width_nm=hr.w_min,
        examined=c["region_arrangements"] + c["strip_combinations"] + c["cell_combinations"],
        legal=c["region_legal"] + c["strip_legal"] + c["cell_legal"],
        space=sum(r[1].space for r in results.values()), counts=dict(c), heights=heights,
        witness=_witness(G, hr, geo), seconds=time.process_time() - t0, geometry=geo)


def check_width(synth_sites: int, synth_rows: int, proof: Proof) -> list[str]:
    """Problems, empty when the synthesised cell is exactly as narrow as the proof."""
    out = []
    if synth_rows != proof.rows:
        out.append(f"{proof.cell}: synth built {synth_rows} row(s), the proof's narrowest "
                   f"floorplan is {proof.rows} row(s) ({proof.sites} sites)")
    if synth_sites > proof.sites:
        out.append(f"{proof.cell}: synth is {synth_sites} sites, wider than the proof's "
                   f"{proof.sites}: the placer misses a legal narrower floorplan")
    elif synth_sites < proof.sites:
        out.append(f"{proof.cell}: synth is {synth_sites} sites, narrower than the proof's "
                   f"{proof.sites}: the proof's space misses what the placer did, or the placer "
                   "broke a rule of docs/FLOORPLAN.md")
    return out


if __name__ == "__main__":     # scratch: python tests/width_proof.py cells/x.cdl 1
    import sys
    p = min_width(sys.argv[1], int(sys.argv[2]) if len(sys.argv) > 2 else 1)
    print(p.line())
    for r, h in p.heights.items():
        print(f"  rows {r}: {h}")
    print(p.counts)
    print(p.witness)
