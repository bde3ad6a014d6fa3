# Shortfalls

Every figure not yet met, one row each. No release is cut while a row stands.
Rows are checked by `tests/test_release.py` (lsup_xc_1, extracted) and `tests/test_study.py`
(schematic studies of the new circuits, reports/) against what they rerun (corners of
`pinch_shift/corners.py`: typ 1.2/3.3 V 25 C, slow_125 and slow_m40 1.08/3.0 V, fast_m40
1.32/3.6 V -40 C).

| id | cell / check | figure not met | measured (extracted netlist) |
|---|---|---|---|
| xc-0p4 | lsup_xc_1 conversion at VDDL 0.4 V | full-swing X at every corner | fails at all four corners (min VDDL: typ 0.83 V, slow_125 0.78 V, slow_m40 0.93 V, fast_m40 0.80 V) |
| xc-0p3 | lsup_xc_1 conversion at VDDL 0.3 V | full-swing X at every corner | fails at all four corners (min VDDL: typ 0.83 V, slow_125 0.78 V, slow_m40 0.93 V, fast_m40 0.80 V) |
| xc-soa-peak | lsup_xc_1 thick-oxide instantaneous peak | every thick-oxide terminal pair within VDDH at every instant (issue 5 words the limit as a peak; the benches gate thick oxide on settled voltages, see pinch_shift/soa.py) | latch node Q kicked below VSS when AN falls: worst hv peak typ 3.72 V (VDDH 3.3), slow_125 3.38 V (3.0), slow_m40 3.39 V (3.0), fast_m40 4.03 V (3.6), on MP1's gate; settled voltages stay within VDDH |
| xc-leak-res | lsup_xc_1 leakage below the bench's resolution | leakage per state verified to 5 % by an independent bench | slow_m40 A=1: Liberty 0.078 pW, independent .op 0.073 pW (-6 %); on one netlist the hold transient alone gave 0.064-0.099 pW as its time step moved and .op 0.062-0.071 pW as reltol moved, so the figure is known only to the 0.05 pW resolution (tests/indep_bench.py) |
| lsup-lecc-100k-slow_m40-0p3 | lsup_lecc (schematic) conversion at VDDL 0.3 V, 100 kHz, slow_m40 | full-swing X at 100 kHz | X has not risen 5 us after A (rise about 6 us at 10 kHz); highest converting frequency 45.3 kHz (reports/lsup_lecc.md) |
| lsup-lecc-soa-peak | lsup_lecc (schematic) thick-oxide instantaneous peak | every thick-oxide terminal pair within VDDH at every instant (as xc-soa-peak) | MP5 (latch pull-up) kicked past its rail while the latch flips: typ 3.59 V (VDDH 3.3), slow_125 3.27 V (3.0), slow_m40 3.27 V (3.0), fast_m40 3.76 V (3.6); settled voltages within VDDH |
| lsup-lecc-layout | lsup_lecc: layout, kit DRC/LVS, extracted conversion, LEF, Liberty | a signed-off, characterised cell | none yet: schematic only (issue 7 places and routes it) |
| lsup-lecc-lv-layout | lsup_lecc_lv: layout, kit DRC/LVS, extracted conversion, LEF, Liberty | a signed-off, characterised cell | none yet: schematic only (issue 7) |
| iso-and-layout | iso_and: layout, kit DRC/LVS, extracted truth table, LEF, Liberty | a signed-off, characterised cell | none yet: schematic only (issue 7) |
