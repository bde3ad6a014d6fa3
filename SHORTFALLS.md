# Shortfalls

Every figure not yet met, one row each. No release is cut while a row stands.
Rows are checked by `tests/test_release.py` (lsup_xc_1, extracted), `tests/test_cells.py` (every
cell of the library: built, signed off, with a Liberty) and `tests/test_study.py` (schematic
studies of the new circuits, reports/) against what they rerun (corners of
`pinch_shift/corners.py`: typ 1.2/3.3 V 25 C, slow_125 and slow_m40 1.08/3.0 V, fast_m40
1.32/3.6 V -40 C).

| id | cell / check | figure not met | measured (extracted netlist) |
|---|---|---|---|
| xc-0p4 | lsup_xc_1 conversion at VDDL 0.4 V | full-swing X at every corner | fails at all four corners (min VDDL: typ 0.82 V, slow_125 0.78 V, slow_m40 0.93 V, fast_m40 0.79 V) |
| xc-0p3 | lsup_xc_1 conversion at VDDL 0.3 V | full-swing X at every corner | fails at all four corners (min VDDL: typ 0.82 V, slow_125 0.78 V, slow_m40 0.93 V, fast_m40 0.79 V) |
| xc-leak-res | lsup_xc_1 leakage below the bench's resolution | leakage per state verified to 5 % by an independent bench | slow_m40 A=1: Liberty 0.079 pW, independent .op 0.061 pW (-23 %) (layout and Liberty of commit 98a6ccf; 0.078 and 0.073 pW on the layout before it); on one netlist the hold transient alone gave 0.064-0.099 pW as its time step moved and .op 0.062-0.071 pW as reltol moved, so the figure is known only to the 0.05 pW resolution (tests/indep_bench.py) |
| lsup-lecc-100k-slow_m40-0p3 | lsup_lecc (schematic) conversion at VDDL 0.3 V, 100 kHz, slow_m40 | full-swing X at 100 kHz | X has not risen 5 us after A (at 10 kHz the rise takes about 11 us, the fall 17 us); highest converting frequency 47 kHz (reports/lsup_lecc.md from `pinch-shift char cells/lsup_lecc.cdl --corner all` at commit 91e2190, the resized circuit: every device at or above the kit's minimum size) |
| lsup-lecc-layout | lsup_lecc_1: layout, kit DRC/LVS, extracted conversion, LEF, Liberty | a signed-off, characterised cell | not placed. Every device is now at or above the kit's minimum size (MP2, MP4 and MPB1-MPB4 widened to 0.30 um), but `pinch-shift synth cells/lsup_lecc.cdl --drive 1` (commit 91e2190) refuses both heights: single height has no room for a thick-oxide pMOS in a VDDH well, and at double height the bias-stack pMOS MPB1-MPB4 (L 4 um) each need a column of the VDDH well strip to themselves (4 um of gate in a 5.54 um Activ span), four columns where the floorplan gives a strip three. With the strip's columns raised to six (a trial edit of floorplan.K_COLUMNS, not kept), CP-SAT found a 43-site placement but did not prove it the narrowest within its 120-unit work count (8 min of one core), so synth took no width. With five columns CP-SAT proved no placement fits. Next: a column count taken from the devices (this strip needs six or more), and a search that proves the width within its count |
| lsup-lecc-lv-layout | lsup_lecc_lv_1: routed layout, kit DRC/LVS, extracted conversion, LEF, Liberty | a signed-off, characterised cell, single height | placed single height at 28 sites (the CP-SAT optimum, 13.44 x 3.78 um) but not routed. Since commit 98a6ccf every signal pin gets a Via1 landing and other nets' Metal2 keeps 0.50 um from it: the router then finds no way for INB (first placement) and VF (the other four) past the cell's fixed shapes at 28, 29 and 30 sites; the failing search takes 46 s wall (median of 3 runs, 44-48 s) of `pinch-shift synth cells/lsup_lecc_lv.cdl --drive 1` pinned to one core, commit 98a6ccf. Before that (commit bd62423) the negotiation stalled at about 210 spacing fights between 11-13 of its 13 signal nets: Metal1 cannot pass between the gate pads of its two well rows (510 nm gate pitch, 260 nm pads: 250 nm gaps, a wire needs 520), so about 21 source/drain exits in 7.7 um go up through Via1 against about 19 vertical Metal2 tracks, and Metal2 also carries every run along the row; double height placed at 16 sites and routed worse; 4, 8 and 12 sites wider (commit 903b420) still stalled at 83-265 fights. Next (issue 13): pads on a row's rail side, or a wider row gate pitch, and a stronger phase-2 search |
| iso-and-layout | iso_and_1: Liberty (NLDM, leakage, power) and its Verilog model | a characterised cell | layout signed off: 5 sites x 1 row (2.40 x 3.78 um, as sg13g2_and2_1), Metal1 only (no Metal2, no Via1), kit DRC 0, abutment DRC 0 (R0, MY, MX and R180 beside kit cells, and against itself), LVS match, QA, XOR clean, extracted truth table at typ, slow_125 and slow_m40, pin access 84 of 84 (3 pins x 7 phases x 4 orientations) (`pinch-shift synth` then `pinch-shift check`, commit 98a6ccf); LEF in lib/lef; char not run yet, so no Liberty |
| lsup-xc-2-liberty | lsup_xc_2: Liberty and its Verilog model | a characterised cell | layout signed off: 17 sites x 2 rows (8.16 x 7.56 um), kit DRC 0, abutment DRC 0 (R0, MY, MX and R180 beside kit cells, and against itself), LVS match, QA, XOR clean, extracted conversion 1.2 V into VDDH at typ, slow_125 and slow_m40, pin access 56 of 56, VDDH pin on the family track (y 4.78 um) (`pinch-shift synth` then `pinch-shift check`, commit 98a6ccf); LEF in lib/lef; char not run yet, so no Liberty |
| lsup-xc-4-liberty | lsup_xc_4: Liberty and its Verilog model | a characterised cell | layout signed off: 18 sites x 2 rows (8.64 x 7.56 um), kit DRC 0, abutment DRC 0 (R0, MY, MX and R180 beside kit cells, and against itself), LVS match, QA, XOR clean, extracted conversion 1.2 V into VDDH at typ, slow_125 and slow_m40, pin access 56 of 56, VDDH pin on the family track (y 4.78 um) (`pinch-shift synth` then `pinch-shift check`, commit 98a6ccf); LEF in lib/lef; char not run yet, so no Liberty |
| iso-and-m1-alternatives | iso_and_1 routed in Metal1 alone: a second placement (listed misses of `tests/test_synth.py::test_routing_failure_goes_back_to_placement` and `tests/test_width_proof.py::test_a_widened_synth_is_caught[iso_and_1]`) | with its first placement refused, another placement routes; with synth made one site wider (the planted bug), a 6-site cell is built for the width proof to fail | only the first of iso_and's placements routes in Metal1 alone: its row of gate pads leaves one way past it, at the edge beside the inverter's gate. Placements 2 and 3 at 5 sites (the inverter at the other edge, or MN1 and MP1 apart with a pad each) stall in negotiation, and the placements tried at 6 and 7 sites fold MN3/MP3 into two fingers: four pads, and no way left for X or NX past them (commit 98a6ccf). So the feedback test sees five refusals and the stop, not a second placement that routes, and the planted one-site-wider synth builds nothing at 6-8 sites, so the width proof is never reached for iso_and_1. The placer does not know what Metal1 alone needs (a gap beside the pad row, no folding that adds pads) |
| lsup-lecc-indep-misses | lsup_lecc (schematic): the study's figures against the independent bench (tests/test_independent_study.py), listed misses | every figure of reports/lsup_lecc.md agrees with the bench of its own | the resized circuit (`pytest tests/test_independent_study.py` at commit 91e2190): near the limits and at the floating VR the two benches part. The minimum VDDL at slow_m40 (study 0.2547 V) converts on the bench 6 mV below it, where the check asks that it does not; the eq7 point 7 mV above fast_m40's minimum VDDL rises 18 % faster on the bench; the static power with A high, a 200 us hold in the study, is the DC operating point on the bench, and VR floats with A high and is still moving 10 ms into a hold (char.leakage, the study's hold bench, run outside the suite at commit 91e2190: 0.4186 nW at 200 us, 0.4061 at 2 ms, 0.4379 at 10 ms; the operating point 0.4472 nW). Misses: `test_min_vddl_agrees[lsup_lecc]`: `lsup_lecc slow_m40 min VDDL` (0.2547 V; bench converts at 0.2487 V); `test_lecc_typ_figures_agree`: `typ static A VDDH`, `typ static A total_nw` (0.4186 nW; bench 0.4472 nW, +6.8 %); `test_lecc_eq7_agrees`: `eq7 fast_m40 0.1 V rise_ns` (17296 ns; bench 14187 ns, -18 %) |
| xc-soa-table-indep | lsup_xc_1 datasheet: the SOA table (worst thin-oxide peak, settled thick-oxide and instantaneous thick-oxide peak over every char bench) | each figure compared with a bench of its own | no independent bench re-simulates these three worsts (they come from every conversion, min-VDDL, NLDM and leakage run of `pinch-shift char`); the datasheet's overshoot line beside the kit's LevelUp is compared (tests/test_independent.py) |
