# lsup_lecc_lv (schematic)

Source `cells/lsup_lecc_lv.cdl`, 20 devices (10 sg13_lv_nmos, 10 sg13_lv_pmos). Kit models, ngspice, one thread a run; each output loaded by a minimum inverter on its own supply. Written by `pinch-shift char cells/lsup_lecc_lv.cdl` (52 runs).

## min VDDL (10 kHz)

Bisected by count, then confirmed on the safe side: the five points 5 % apart below f max and 1 mV apart above the minimum VDDL convert too (near these limits the outcome is mixed: the delay is about the half period).

| corner | VDDH | min VDDL (10 kHz) |
|---|---|---|
| typ | 1.2 V | 0.0341 V (+-2.34 mV) |
| slow_125 | 1.08 V | <= 0.0200 V (search bottom) |
| slow_m40 | 1.08 V | 0.2427 V (+-2.34 mV) |
| fast_m40 | 1.32 V | 0.0645 V (+-2.34 mV) |
