# pinch-shift

Level-shifter standard cells for IHP SG13G2, built from transistor netlists. Sub-threshold
sensor blocks (VDDL 0.3-0.4 V) hand signals to 1.2 V and 3.3 V logic through these cells; each is
generated from its CDL (the LVS reference, written for the cell, never derived from layout) with
SG13G2 rule values, abuts `sg13g2_stdcell`, is signed off with the kit's own DRC and LVS decks,
characterised with ngspice on its Magic-extracted netlist, and proven in a routed block.

## Set-up and use (a fresh machine)

The machine needs the IHP kit under `$PDK_ROOT` (default `/opt/pdk`), KLayout, Magic, ngspice,
OpenROAD/OpenSTA and Python 3.11. `make` installs what is missing from the system packages
(`apt-get`) and the Python side into `.venv` (`pip install -e .`).

    make          # set up, then build, sign off, characterise and write the views of every cell
    make test     # set up, then run the test suite (this is what .ci/run calls)

`make block` places and routes a small block with the cells beside kit cells and runs the kit
DRC and LVS on it (`block/README.md` says how VDDH reaches the cells' Metal3 pins;
`block/spec.toml` states its clock, derates, limits and corners). `make lib`
copies regenerated views into `lib/` after a change that moves them; CI compares the two.

The commands behind `make` (the Makefile's CELLS list is the library):

    pinch-shift synth cells/iso_and.cdl --drive 1 --out build/
    pinch-shift synth cells/lsup_xc.cdl --drive 1,2,4 --out build/
    pinch-shift check build/lsup_xc_1     # kit DRC, abutment DRC, LVS, QA, XOR, extracted function,
                                          # pin access (OpenROAD)
    pinch-shift char build/lsup_xc_1 --corner typ,slow,fast --vddl 1.2,0.4,0.3 --vddh 3.3
    pinch-shift views build/          # LEF, Verilog with specify, Liberty, datasheet
    pinch-shift area --compare sg13g2_stdcell
    pinch-shift char cells/lsup_lecc.cdl --corner all --out build/study   # schematic proof

`make reports` copies regenerated schematic studies into `reports/` (CI compares them too).

## Cells

| cell | what | size | status |
|---|---|---|---|
| `iso_and_1` | isolation clamp X = A & EN on VDD (6 devices); `reports/iso_and.md` | 5 sites x 1 row, 2.40 x 3.78 um = 9.07 um^2 (as sg13g2_and2_1), Metal1 only | signed off, LEF; no Liberty yet |
| `lsup_xc_1` | cross-coupled up-shifter (Matsuzuka et al. 2017, Fig. 1(a)): lv input inverter on VDD, hv pull-downs, hv latch and output inverter on VDDH | 15 sites x 2 rows, 7.20 x 7.56 um = 54.4 um^2 | signed off, characterised, in the block |
| `lsup_xc_2`, `lsup_xc_4` | lsup_xc at drive 2 and 4 (`*.DRIVE` scales the output inverter) | 17 and 18 sites x 2 rows (61.7 and 65.3 um^2) | signed off, LEF; no Liberty yet |
| `lsup_lecc_lv_1` | the LECC all thin oxide, into 1.2 V (20 devices); `reports/lsup_lecc_lv.md` | places single height at 28 sites | not routed (SHORTFALLS.md says why) |
| `lsup_lecc_1` | LECC up-shifter (the paper's Fig. 2) into 3.3 V: thin-oxide MN1/MN3/MN4/MN6 under thick-oxide cascodes biased by an in-cell diode stack (29 devices); schematic proven, `reports/lsup_lecc.md` | - | every device at or above the kit's minimum size; not placed: its four 4 um bias-stack pMOS each need a column of the VDDH well, which holds three (SHORTFALLS.md) |

Widths are the narrowest the rules allow in the floorplan (`docs/FLOORPLAN.md`): for every cell of
up to 8 transistors an independent enumeration (`tests/width_proof.py`) finds the same width.
`pinch-shift area --compare sg13g2_stdcell` prints each cell against the kit's nearest inverter,
buffer and AND, with its devices per CoreSite, Metal2 area and Via1 count beside the kit's (the
same code over the kit's GDS and CDL: median 1.11 devices per CoreSite over its 79 cells with
devices; Metal2 and Via1 in sg13g2_sdfbbp_1 alone).

Conventions (pins, layers, corners, file layout) are in `docs/CONVENTIONS.md`. Figures not yet
met are in `SHORTFALLS.md`, the one list of them.

## How a cell is built

`netlist` (CDL in the kit's style, with the cell spec in its header pragmas: pin directions,
supplies, functions, kind; docs/CONVENTIONS.md) -> `rules` -> `floorplan` -> `fold` -> `order`
-> `place` -> `draw` -> `route` -> `finish` -> files, in `pinch_shift/`. Each stage is a function
over one data model (`synth.Design`): it takes the design so far and returns it with its own part
filled in; `synth` only composes them. What a legal placement is, is written down once in
`docs/FLOORPLAN.md`: the placer implements it as a CP-SAT model and `tests/width_proof.py` a
second time, by enumeration, sharing no code with it.

- **netlist**: a device below its model's minimum W (per finger) or L stops the read, naming
  the device and the rule: thin oxide W 0.15 / L 0.13 um; thick oxide W 0.30 um, L 0.45 um
  (nMOS) and 0.40 um (pMOS). W comes from c4m-pdk-ihpsg13g2 and L from the deck's Gat.a1/a3/a4,
  each compared with the kit PCells' minW/minL (c4m has one thick-oxide gate, whose min_l is the
  nMOS rule); the KLayout deck has no thick-oxide width rule, so DRC alone would not catch a
  0.15 um thick device.
- **rules**: every value comes from c4m-pdk-ihpsg13g2 (PDKMaster `tech.primitives`) and is
  compared with the kit deck's `sg13g2_tech_default.json`; a mismatch or a missing rule stops
  synthesis. Rules PDKMaster lacks (NW.b1, NW.e/e1/f, pSD.c1/d1, Cnt.g1/g2, M1.e) are read from
  the deck and named as such.
- **frame**: row height, site, rail width, tap strips, NWell and pSD edges are measured from the
  kit's `sg13g2_stdcell` GDS and LEF on every run.
- **floorplan**: a value built from the cell spec and each device's oxide and bulk net: strips
  across the cell (the row's VDD well with the kit's frame, a PWell gap NW.b1 wide between wells
  of different nets, a well for every other NWell net) holding regions (rows of vertical gates,
  or columns of horizontal gates) with their oxide, device type and well net; single height
  (3.78 um, the kit's CoreSite) and double height (7.56 um, own SITE, VSS on both outer rails,
  VDD in the middle). A cell of thin oxide only is single height; a cell with thick oxide tries
  both and keeps the narrowest (a thick pMOS in its own well does not fit one row, and the
  engine says why from the rules).
- **fold / order**: each device's legal finger counts per region; a device's fingers form one
  block of shared diffusion (dog-bone contacts below 0.3 um); networkx Euler trails order the
  blocks of a class into the fewest strips.
- **place**: one OR-Tools CP-SAT model assigns every block to a region (fold, variant, position,
  the stretch of a column's source/drain over the VDD rail) and sizes the strips; the blocks of a
  region are optional intervals under AddNoOverlap with exact abutment where two may share a
  source/drain. Phase 1 proves the fewest sites (an answer CP-SAT has not proven optimal within
  its work count stops synthesis, never passes for the width); phase 2 keeps that width and
  ranks placements by estimated wiring, rewarding nMOS and pMOS gates of one net that line up
  across a channel.
  One worker, fixed seed, CP-SAT's deterministic work count as the limit (never seconds).
- **draw**: layout is drawn with **klayout.db**, not PDKMaster's layouter: the floorplan needs
  gates stacked along both axes against the kit's rails and pads in shared channels, which
  PDKMaster's MOSFET layouter does not produce, and c4m-flexcell's canvases do not fit the 3.78 um
  frame. Every dimension is still a PDKMaster rule value or a measure of the kit's rows. In a
  cell wired in Metal1 alone each source/drain gets one contact, at the far edge of its Activ
  (most of the kit's have one or two), so that Metal1 can cross the near part.
- **route**: as the kit's cells, a single-height cell of thin oxide on the rails' supplies is
  wired in Metal1 alone (Metal2 is the block router's); every other cell in Metal1 and Metal2.
  A regular track grid (half the wider metal pitch) plus a line through each narrow terminal
  (and, in Metal1 alone, the lines that hug the side edges and each terminal at M1.b); rail
  terminals get straight straps first; every signal pin gets a Via1 landing (V1.a + 2 V1.c by
  V1.a + 2 V1.c1 of Metal1, grown where there is most room) and, where the cell uses Metal2,
  other nets' Metal2 keeps a Via1's Metal2 landing plus Mn.b (0.50 um) from it; the other nets
  negotiate (PathFinder): fixed shapes are hard, other nets' wires are priced, and the price of
  a place fought over rises each round until no two nets break a spacing (bounded by counts).
  A routing failure goes back to placement: the next placement at the same width, then one more
  site, bounded.
- **finish**: every supply that is not a rail (VDDH) gets its own full-width Metal3 stripe pin,
  reached through Via2 and never touching a Metal1 rail; a double-height cell puts it on the
  family's one VDDH track (centre y 4.78 um, docs/CONVENTIONS.md), so one block power plan
  serves every double-height cell; minimum areas; a signal pin is where a Via1 landing fits on
  its net clear of other nets' Metal2 by that 0.50 um (the rest of its metal is LEF OBS);
  labels; the edge keep-outs are checked before any file is written.

Sign-off (`pinch_shift/signoff/`): the kit's `run_drc.py --no_density` (every rule read from the
full lyrdb) on the cell and on an abutment array (kit cells on all sides of a copy in each of
R0, MY, MX and R180, a single-height cell's flipped copies in an MX row, and a 4 x 4 block of the
cell against itself between kit rows: R0 on R0, mirrored top to top and bottom to bottom across
its VSS rails, R0 and MY side by side, every corner; synthesis already refuses a shape other than
the kit's frame within half its spacing rule of an edge, `pinch_shift/edges.py`), the kit's KLayout
LVS against the CDL, our QA rule (`signoff/qa/vddh_rail.py`: VDDH may not touch a Metal1 rail),
a KLayout XOR of Activ, GatPoly and Metal1 against every kit cell (whole cell, and every kit
cell slid over ours site by site and row by row, so a pasted kit cell is found too), and the
cell's function on its Magic-extracted netlist (R and C) at typ and both slow corners
(`signoff/function.py`: a level shifter converts at the corner's supplies, any other cell runs
its truth table), and pin access (`signoff/access.py`): OpenROAD's FlexPA with the ORFS
ihp-sg13g2 platform's technology LEF, track plan and signal layers (Metal2-Metal5) reaches every
signal pin with the cell at each of the 7 x-phases of the 0.42 um Metal2 tracks against the
0.48 um site, in R0, MX, MY and R180; the LEF checked is written afresh from the GDS, one run
per pin with only that pin connected (FlexPA names only an instance's first failing pin), the
kit's sg13g2_and2_1 the control in the tests. A KLayout killed by a signal is run once more,
never read as clean. CI signs off every cell of the library and damages copies, and each
check must catch its fault: a Metal1 gap below M1.b (DRC), the only contact of AN removed and
AN cut (LVS; AN cut also stops the extracted function), VDDH strapped or labelled onto the VDD
rail (QA), a pSD band pulled in (abutment DRC), ThickGateOx grown towards a rail and a Via1 pad
on the VSS rail at the edge (clean alone, caught by the cell against itself), a floating Metal2
plate over iso_and_1's input A (kit DRC and LVS clean, caught by pin access), a LEF pin moved,
a Liberty delay halved; on the routed block, a Metal2 stub below Mn.b (DRC), and a level
shifter's input detached and its VDDH pin cut from the Metal5 stripe (LVS).

Characterisation (`pinch_shift/char.py`, `extract.py`): the netlist takes R from Magic's
extresist and C from a plain C-only Magic extraction of the same GDS (extresist's devices and
resistors, the C-only capacitors spread over each net's split nodes, couplings kept as
couplings), because Magic's own R+C netlist drops the substrate C of the nets extresist splits
and grounds their couplings (Magic issue #550; A's pin C came out 35 % low), and klayout-pex
needs Python 3.12. Every extraction is checked net by net against the C-only totals (2 %, table
in `<cell>.cap.txt`). ngspice (kit models, one thread a run) runs at the corners of one table
(`pinch_shift/corners.py`, the kit's own values: typ mos_tt 25 C 1.2/3.3 V, slow mos_ss
1.08/3.0 V at 125 C and -40 C, fast mos_ff 1.32/3.6 V -40 C): full-swing conversion at each
stated VDDL, a fixed-count bisection of the minimum VDDL, and NLDM tables at the corner's VDD;
every bench starts from the DC operating point with no `.nodeset` or `.ic` (power-up).
Every bench records each MOSFET's peak terminal voltages (`pinch_shift/soa.py`) and fails when
thin oxide passes its model card's `*_MAX` or thick oxide passes the corner's VDDH (settled:
the project's limit, its source in docs/CONVENTIONS.md; the instantaneous thick-oxide peak and
its time past VDDH are reported in each datasheet beside the kit's sg13g2_LevelUp in the same
bench), so a cell that switches only by overstressing a device does not convert. Views (`pinch_shift/views/`) write
LEF (with the antenna gate and diffusion areas traced from the layout), one Liberty per
simulated operating point named like the kit's (`pinch_shift_slow_1p08V_3p0V_125C.lib`) with
pg_pins, level-shifter attributes, leakage per input state and internal power per supply pin,
Verilog with a specify block taken from the Liberty file, and a datasheet with the worst SOA
margins. The committed LEF and Liberty in `lib/` are regenerated and compared in CI, and
`tests/test_independent.py` re-simulates one point of every Liberty entry type at every corner
with a bench of its own.

Schematic proof (`pinch_shift/study.py`, `pinch-shift char <cell>.cdl`): a new circuit is proven
from its CDL alone before it has a layout, on char's function-check bench with each output
loaded by a minimum inverter on its own supply: conversion of 0.4 V and 0.3 V at every corner
at 10 kHz and 100 kHz, the highest converting frequency and the minimum VDDL (both bisected by
count), the Eq. 7 trend of delay against VDDL (eta and R^2 per corner and edge, plotted),
delay, energy per transition and static power at 0.4 V -> 3.3 V typ 100 kHz beside the
paper's figures, tau_p = C_P1/g_mp1 of both mirrors from the simulator's operating point and
an AC admittance, a sweep of the MP1/MP3 width, two schematic faults (VR/VF swapped, MN2's
gate cut from QB) that must stop conversion, the thick-oxide overshoot per corner beside the
kit's sg13g2_LevelUp in the same bench, and an isolation cell's truth table and clamp.
ngspice aborts ("Timestep too small") on these high-impedance sub-threshold nodes are re-run
with smaller steps, a bounded number of times, and never read as a short waveform.

## Tests

`make test` runs `pytest -q tests`. Tests that need the kit or a tool and do not find it fail
with `nokit`; nothing is skipped. Test inputs written here are in `tests/cases/`.
Every cell of the library is synthesised once per session (`tests/conftest.py`, the cores
shared) and the tests read it from there: `test_synth.py` (files, determinism, the kit's frame,
the floorplan as data, placement, routing feedback, the edge and spacing gates),
`test_width_proof.py` (synth as narrow as the independent enumeration, and a synth one site
wider caught: a planted bug, `tests/cases/bugs/synth_one_site_wider.patch`, applied by
`tests/planted.py` to a copy of the package, never a switch in the product), `test_cells.py`
(every cell signed off; every cell without a Liberty or without a layout is a SHORTFALLS.md
row; the area report and its density figures; Metal1-only single-height cells, every pin's
landing and its Metal2 keep-out, the one VDDH track and the block's stripe plan over the
family), `test_access.py` (pin access: the kit control, the Metal2 plate, planted and garbled
run logs), then the sign-off faults, extraction, characterisation, views, the block and the
schematic studies.
