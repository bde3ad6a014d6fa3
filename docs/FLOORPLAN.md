# The floorplan: what a legal placement is (the contract of `place` and the width proof)

This page defines the layouts the synthesiser may build. `pinch_shift/floorplan.py` and
`pinch_shift/place.py` implement it as a CP-SAT model; `tests/width_proof.py` implements it a
second time, by enumeration, sharing no code with them but `rules.load_rules()`,
`frame.measure()` and `netlist.parse_cdl()/scale()`. Where the two disagree on the narrowest
width of a cell, one of them is wrong, and the test says so.

All lengths are integer nm (the kit's 5 nm grid). Symbols are rule values (`rules.Rules`,
um there) and the measured kit frame (`frame.Frame`); the figures in brackets are today's
values, for reading only: code takes the symbols.

## 1. Frame

- Site `site` [480]; row height `row` [3780]; a cell is `rows` kit rows tall, `rows` in {1, 2};
  H = rows x row. Width W = sites x site.
- Rails (Metal1, `rail_w` [440] wide, full width): VSS at y = 0; rows = 1: VDD at y = H;
  rows = 2: VDD at y = row, VSS at y = H.
- Under every VSS rail the kit's substrate tap: Activ `tap_act` [-150, 150] and pSD `tap_psd`
  [-180, 180] about the rail, full width (pSD `psd_over` [70] past the sides).
- **Heights allowed**: a cell with only thin-oxide devices (sg13_lv_*) is single height; a cell
  with any thick-oxide device (sg13_hv_*) may be single or double height: the engine builds each
  allowed height whose floorplan can hold every device and keeps the narrowest (fewest sites;
  a tie goes to the lower cell). A height whose regions cannot hold a device is refused with the
  reason (section 6: a thick-oxide pMOS in a well of its own does not fit single height).

## 2. Devices, fingers, blocks

- A device is folded into `nf` equal fingers (gate W = total W / nf, a multiple of 5 nm),
  1 <= nf <= 10, each finger W >= the device's minimum W (c4m: sg13_lv 150, sg13_hv 300) and
  within the limit of the region it goes to (sections 4, 5).
- A device's fingers are **one block**: consecutive gates along the region's axis u, sharing
  their source/drain regions. SD regions alternate the device's S and D nets. Variant 0 starts
  with S, variant 1 with D (for even nf both ends are S, or both D).
- `ext` = max(W, cw + 2 ce) [max(W, 300)]: the Activ depth at a contacted SD. W < 300 gives a
  dog-bone: the gate is W deep, each contacted SD is widened to 300.
- SD lengths along u (L: the gate length of the block):
  - `cg` = Cnt.f [110] if W >= 300, else max(Cnt.f, Gat.d + Cnt.c) [140] (the dog-bone's
    widening keeps Gat.d from the gate poly);
  - end SD (contacted, at a block end) `e` = Cnt.c + Cnt.a + cg [340 / 370];
  - contacted SD between gates `c` = 2 cg + Cnt.a [380 / 440];
  - uncontacted SD between gates (only where two blocks share a pure series node, below)
    `s_unc`: in row regions = `c` (rows keep one gate pitch so that nMOS and pMOS gates can
    line up); in column regions = max(gate space, pad_h + Gat.b - L) with gate space Gat.b
    [180] (thin) or Gat.b1 [250] (thick) and `pad_h` = max(L, Cnt.a + 2 Cnt.d) [max(L, 300)]
    [350 thin L 130; 250 thick L 450].
- Block length alone (unstretched): 2e + nf L + (nf - 1) c. Every internal SD of a block is
  contacted.
- **Sharing**: two blocks next to each other in one region may share the SD between them when
  the facing nets are equal, both blocks have the same model and L, and either the same W or
  both W >= 300 (no dog-bone). The shared SD is contacted (`c`) unless its net is a *pure series
  node* (not a port, no device's gate, and exactly two SD terminals in the netlist, those of
  these two devices) and both blocks have nf = 1; then it is `s_unc`. Between blocks of
  different W the Activ steps: the shared SD is as deep as the narrower block up to Gat.d [70]
  from the narrower gate and as deep as the wider one beyond; its contacts span only the
  narrower depth. Blocks that do not share keep Act.b [210] between their Activ.
- **Stretch** (column regions only): an SD between two gates, inside a block or shared, may be
  longer than its minimum, so that a block can step over the rail band (section 5). The contact
  row of a stretched contacted SD may sit anywhere in it at least `cg` from both gates (centre
  in [gate end + cg + 80, next gate - cg - 80]). End SDs do not stretch. Rows never stretch. A
  shared SD, stretched or not, is Activ of those two blocks only: no other block or tap sits
  inside it.
- Gate pads: every gate has one contact pad on its region's **pad side** (sections 4, 5);
  pad poly `pad_h` long on u, centred on the gate; the pad contact is centred on the gate too,
  except that a gate with L > 300 may slide it along the pad (Cnt.d inside the pad's ends:
  centre in [g0 + 150, g1 - 150]); its Metal1 is the contact +-50 on u. Measured from the pad
  line P (the pad-side edge of the Activ), away from the Activ: gate poly to P + 90, pad poly
  [P + 90, P + 390], pad contact [P + 160, P + 320] (160 = M1.b from the contact Metal1 of the
  SDs, which ends 20 inside the Activ; >= Cnt.e). The gate poly also runs Gat.c [180] past the
  gate's far edge (P - W - 180 on the far side).
- SD contacts: one row per contacted SD, across the Activ depth [P - ext, P], n = max(1,
  (ext - 2 Cnt.c + Cnt.b) // (Cnt.a + Cnt.b)) contacts centred; on u the contact sits Cnt.c from
  a block end, or centred in a shared or internal SD. Its Metal1 is the contact row +-50 on v,
  Cnt.a on u.
- A **tap block** (the NWell tie of a well strip, section 5): Activ 300 on u (one contact with
  Cnt.c), [P - t, P] on v with t = max(300, Act.d / 300 rounded up to 5 nm) [410]; it shares
  with nothing; Act.b to any block.

## 3. Regions and strips

A floorplan is a left-to-right sequence of **strips**; each strip has x-extent [X_k, X_k+1]
(its NWell's extent, or the PWell between NWells) and holds **regions**. A region has an oxide
(thin / thick), a device type (n / p), a well net (None for n), an axis and a pad side:

- a **row** region: blocks run along x (gates vertical); u = x, v = y; the blocks' Activ meet
  the region's pad line P (one y for the region) on the pad side; pads beyond it.
- a **column** region: blocks stacked along y (gates horizontal); u = y, v = x; pad side +x;
  the column's pad line P (one x for the column) is the right edge of its blocks' Activ.

Strip kinds:
- `cmos`: the row's own well (net = the first *.POWER pin, the rail, VDD), thin oxide, the kit
  row frame: NWell y [1750, 4170] (rows = 2: [1750, 5810]), pSD band y [1760, 3600] (rows = 2
  also its mirror [3960, 5800]), NWell tie Activ y [3630, 3930] under the VDD rail; n and p row
  regions (section 4).
- `gap`: no NWell; n devices only; thin or thick oxide. Row regions at single height, columns at
  double height.
- `well(X)`: an NWell of net X (not the rail), p devices whose bulk is X, one tap block; thin
  or thick oxide. Rows at single height (section 4.3), columns at double height.

A device goes to a region of its class: thin n -> any thin n region (the n rows of a cmos
strip, a thin gap, the n row above a single-height well); thin p with bulk = rail -> the p rows
of the cmos strip; p with bulk X -> well(X) of its oxide; thick n -> any thick n region. Any other class (thick p on the rail, a well of mixed oxide) has no
region: the floorplan refuses the cell, naming the device.

**Strip sequence** (one per height): [cmos if the cell has thin devices of the rail domain]
then, for each other well net X in order of first appearance, [gap, well(X)], then a closing
[gap] if any well(X) exists; a cell whose first strip would be a well starts with a gap. A gap
is thick if a thick device is next to it or it is to hold thick n devices, else thin.
Double height: each gap and well strip holds up to K = 3 columns (empty ones cost nothing).
A device whose every block, less its two end SDs, is longer than half its column's Activ span
cannot share a column with another such device; more of them in one strip than K is no
floorplan, and the engine says so before it searches (`fold.column_shortage`).

## 4. Row regions (y bounds on the pad line P, per block b in the region)

### 4.1 cmos, single height (rows = 2: the same below y = row, mirrored about y = row above)
- n row, pad side up: P >= 480 + W_b (pSD.j from the tap pSD: 180 + 300) and P >= 360 + ext_b
  (max(tap Activ + Act.b, tap pSD + pSD.d)); P <= 1440 (NWell - NW.d).
- p row, pad side down: P <= 3300 - W_b (pSD band top - pSD.i) and P <= 3420 - ext_b
  (min(band top - pSD.c, tie Activ - Act.b)); P >= 2060 (NWell + NW.c).
- channel: P_p - P_n >= 960 (two pads of 300 and Gat.b: 390 + 180 + 390).

### 4.2 gap, single height (n only, pad side up)
- thin: P >= 480 + W_b, P >= 360 + ext_b; P <= min(3080 (the Activ top, P, below the upper
  row's NWell at 3390 - NW.d), 3020 (pad Metal1 M1.e [220] below the VDD rail)) = 3020.
- thick: ThickGateOx y [430, 3350] (3350 = H - TGO.e/2, which also keeps TGO.b from the upper
  row's NWell tie at 3630); P >= 770 + W_b (TGO.c), P >= 700 + ext_b (TGO.a); P <= 2770
  (3390 - NW.d1).

### 4.3 well(X), single height ("flipped": the well at the bottom, its p row under an n row)
- NWell y [390, 1590]: 390 = tap Activ 150 + NW.f; 1590 = the upper row's NWell 3390 - NW.b1
  (a well of another net than VDD keeps NW.b1 from the kit rows' wells above and below).
- p row, pad side up: P - ext_b >= 700 (390 + NW.c), P <= 1280 (1590 - NW.c). Thick oxide
  (NW.c1 620) leaves no room: a thick pMOS in a well of its own needs double height.
- The p row's pSD is one box from y 180 (merging with the tap pSD) to P + 300, x from the first
  to the last p Activ +-180; the tap block therefore sits at an end of the p row, not between p
  blocks.
- n row above, pad side down: P >= 1900 (1590 + NW.d), P + ext_b <= 3080; channel P_n - P_p >= 960.

Row x bounds: every Activ in [105, W - 105] (half Act.b from the cell edges), the p Activ of
a cmos strip in [110, W - 110] (pSD.c inside the pSD band, which runs psd_over [70] past a cell
edge); p Activ and tap blocks in [X_k + NW.c, X_k+1 - NW.c]; n Activ of a gap in [X_k + NW.d, X_k+1 - NW.d]
(NW.d1 [620] when thick); n Activ of a cmos or well strip in [X_k, X_k+1].

## 5. Column regions (double height)

- u bounds (Activ [lo, hi], gate [glo, ghi]):
  - thick gap: Activ [700, 6860], gates [770, 6790] (ThickGateOx y [430, H - 430] with TGO.a,
    TGO.c; 430 = max(tap Activ 150 + TGO.b, TGO.e / 2));
  - thin gap: Activ [360, 7200], gates [480, 7080];
  - thick well: Activ and gates [1010, 6550] (NWell y [390, 7170] + NW.c1), tap block too;
    thin well: [700, 6860].
- The VDD rail at y = row crosses every column: no SD or tap contact row's centre in
  (row - 520, row + 520) = rail_w/2 + M1.e + Cnt.a/2; no pad centre in (row - 570, row + 570)
  (pad Metal1 260 on u).
- x: blocks end at their column's pad line P; the column's depth Ext = max ext_b (0 if empty).
  Columns in a strip are ordered; the first column's Activ (P - Ext) >= X_k + m; for every
  block b' of the next column, P' >= P + 480 + ext_b' (pad Metal1 ends at P + 320, M1.b to the
  next column's contact Metal1, which starts 20 inside its Activ) and P' >= P + 750 + W_b'
  (pad poly ends at P + 390, Gat.b to the next column's gate poly, which runs Gat.c past its
  gate); the last column's P <= X_k+1 - m, where m = NW.d / NW.d1 in a gap and NW.c / NW.c1 in
  a well.
- pSD (p columns): a box per block, the Activ +-180 on u and +-400 (thick, pSD.i1) or +-300
  on v; boxes in one column closer than pSD.b merge.

## 6. Strips across the cell (x), edges

- Left edge: a cmos strip starts at X_0 = -240 (its NWell runs on into the neighbour's, as a
  kit cell's does); a gap starts at X_0 = +240 (the neighbour's NWell reaches 240 into the cell).
- Right edge: a cmos strip ends at W + 240; a gap ends at W - 240.
- A gap is at least NW.b1 [1800] wide (it separates wells of different nets); a well strip at
  least NW.a [620].
- The cmos NWell tie Activ spans [X_k + NW.e, X_k+1 - NW.e] clipped to [0, W]; the cmos pSD
  band spans the well less NW.c - pSD.c [130] on an inner side, 70 past a cell edge.
- ThickGateOx: one box over the thick strips, x from the first thick Activ - 340 to the last
  + 340, y [430, H - 430]; it must end 430 inside the cell edges (half TGO.e).
- Double height: the thin rows of a cmos strip and everything thick are at least NW.d1 apart
  through the gap, which makes ThickGateOx clear thin Activ by TGO.b.

Why no single-height thick pMOS: a well of a net other than VDD sits between the kit rows'
VDD wells, NW.b1 from each (y [390, 1590] above); thick p Activ inside it needs NW.c1 = 620 on
both sides, more than the 1200 there are.

## 7. What is minimised

The fewest sites (W). Among placements of that width the placer then prefers, in order: shorter
estimated wiring (half-perimeter of each net's terminals), nMOS/pMOS gates of one net that
line up across a channel (drawn as one poly line with one pad, in the lower row's pad place)
and channels deep enough for one or two Metal1 tracks between the two pad rows (a track needs
M1.a, with M1.b to the pads' Metal1 at P + 320 on either side and to the next track). Only the
width is part of this contract; the width proof checks it for every cell of up to 8
transistors.
