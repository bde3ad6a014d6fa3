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
| xc-soa-peak | lsup_xc_1 thick-oxide instantaneous peak | every thick-oxide terminal pair within VDDH at every instant (the project's thick-oxide limit read as a peak; the benches gate thick oxide on settled voltages, pinch_shift/soa.py says why) | a latch pMOS's gate kicked past its bulk while the latch flips: worst hv peak typ 3.75 V (VDDH 3.3), slow_125 3.39 V (3.0), slow_m40 3.42 V (3.0), fast_m40 4.05 V (3.6), |Vgb|; settled voltages stay within VDDH (`pinch-shift char` on the layout of commit 98a6ccf) |
| xc-leak-res | lsup_xc_1 leakage below the bench's resolution | leakage per state verified to 5 % by an independent bench | slow_m40 A=1: Liberty 0.079 pW, independent .op 0.061 pW (-23 %) (layout and Liberty of commit 98a6ccf; 0.078 and 0.073 pW on the layout before it); on one netlist the hold transient alone gave 0.064-0.099 pW as its time step moved and .op 0.062-0.071 pW as reltol moved, so the figure is known only to the 0.05 pW resolution (tests/indep_bench.py) |
| lsup-lecc-100k-slow_m40-0p3 | lsup_lecc (schematic) conversion at VDDL 0.3 V, 100 kHz, slow_m40 | full-swing X at 100 kHz | X has not risen 5 us after A (rise about 6 us at 10 kHz); highest converting frequency 45.3 kHz (reports/lsup_lecc.md) |
| lsup-lecc-soa-peak | lsup_lecc (schematic) thick-oxide instantaneous peak | every thick-oxide terminal pair within VDDH at every instant (as xc-soa-peak) | MP5 (latch pull-up) kicked past its rail while the latch flips: typ 3.59 V (VDDH 3.3), slow_125 3.27 V (3.0), slow_m40 3.27 V (3.0), fast_m40 3.76 V (3.6); settled voltages within VDDH |
| lsup-lecc-layout | lsup_lecc_1: layout, kit DRC/LVS, extracted conversion, LEF, Liberty | a signed-off, characterised cell | not placed: MP2, MP4 and MPB1-MPB4 are thick-oxide pMOS of W 0.15 um, below the thick-oxide minimum W of 0.3 um (c4m-pdk-ihpsg13g2 hvmosgate.min_w; the kit's PCell draws 0.3 um too). Widening them changes the mirror ratio and the bias stack, a circuit change the schematic study must prove first (synth stops naming MP2) |
| lsup-lecc-lv-layout | lsup_lecc_lv_1: routed layout, kit DRC/LVS, extracted conversion, LEF, Liberty | a signed-off, characterised cell, single height | placed single height at 28 sites (the CP-SAT optimum, 13.44 x 3.78 um) but not routed. Since commit 98a6ccf every signal pin gets a Via1 landing and other nets' Metal2 keeps 0.50 um from it: the router then finds no way for INB (first placement) and VF (the other four) past the cell's fixed shapes at 28, 29 and 30 sites; the failing search takes 46 s wall (median of 3 runs, 44-48 s) of `pinch-shift synth cells/lsup_lecc_lv.cdl --drive 1` pinned to one core, commit 98a6ccf. Before that (commit bd62423) the negotiation stalled at about 210 spacing fights between 11-13 of its 13 signal nets: Metal1 cannot pass between the gate pads of its two well rows (510 nm gate pitch, 260 nm pads: 250 nm gaps, a wire needs 520), so about 21 source/drain exits in 7.7 um go up through Via1 against about 19 vertical Metal2 tracks, and Metal2 also carries every run along the row; double height placed at 16 sites and routed worse; 4, 8 and 12 sites wider (commit 903b420) still stalled at 83-265 fights. Next (issue 13): pads on a row's rail side, or a wider row gate pitch, and a stronger phase-2 search |
| iso-and-layout | iso_and_1: Liberty (NLDM, leakage, power) and its Verilog model | a characterised cell | layout signed off: 5 sites x 1 row (2.40 x 3.78 um, as sg13g2_and2_1), Metal1 only (no Metal2, no Via1), kit DRC 0, abutment DRC 0 (R0, MY, MX and R180 beside kit cells, and against itself), LVS match, QA, XOR clean, extracted truth table at typ, slow_125 and slow_m40, pin access 84 of 84 (3 pins x 7 phases x 4 orientations) (`pinch-shift synth` then `pinch-shift check`, commit 98a6ccf); LEF in lib/lef; char not run yet, so no Liberty |
| lsup-xc-2-liberty | lsup_xc_2: Liberty and its Verilog model | a characterised cell | layout signed off: 17 sites x 2 rows (8.16 x 7.56 um), kit DRC 0, abutment DRC 0 (R0, MY, MX and R180 beside kit cells, and against itself), LVS match, QA, XOR clean, extracted conversion 1.2 V into VDDH at typ, slow_125 and slow_m40, pin access 56 of 56, VDDH pin on the family track (y 4.78 um) (`pinch-shift synth` then `pinch-shift check`, commit 98a6ccf); LEF in lib/lef; char not run yet, so no Liberty |
| lsup-xc-4-liberty | lsup_xc_4: Liberty and its Verilog model | a characterised cell | layout signed off: 18 sites x 2 rows (8.64 x 7.56 um), kit DRC 0, abutment DRC 0 (R0, MY, MX and R180 beside kit cells, and against itself), LVS match, QA, XOR clean, extracted conversion 1.2 V into VDDH at typ, slow_125 and slow_m40, pin access 56 of 56, VDDH pin on the family track (y 4.78 um) (`pinch-shift synth` then `pinch-shift check`, commit 98a6ccf); LEF in lib/lef; char not run yet, so no Liberty |
| iso-and-m1-alternatives | iso_and_1 routed in Metal1 alone: a second placement (listed misses of `tests/test_synth.py::test_routing_failure_goes_back_to_placement` and `tests/test_width_proof.py::test_a_widened_synth_is_caught[iso_and_1]`) | with its first placement refused, another placement routes; with synth made one site wider (the planted bug), a 6-site cell is built for the width proof to fail | only the first of iso_and's placements routes in Metal1 alone: its row of gate pads leaves one way past it, at the edge beside the inverter's gate. Placements 2 and 3 at 5 sites (the inverter at the other edge, or MN1 and MP1 apart with a pad each) stall in negotiation, and the placements tried at 6 and 7 sites fold MN3/MP3 into two fingers: four pads, and no way left for X or NX past them (commit 98a6ccf). So the feedback test sees five refusals and the stop, not a second placement that routes, and the planted one-site-wider synth builds nothing at 6-8 sites, so the width proof is never reached for iso_and_1. The placer does not know what Metal1 alone needs (a gap beside the pad row, no folding that adds pads) |
