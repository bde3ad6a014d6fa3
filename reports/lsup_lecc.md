# lsup_lecc (schematic)

Source `cells/lsup_lecc.cdl`, 29 devices (10 sg13_hv_nmos, 13 sg13_hv_pmos, 5 sg13_lv_nmos, 1 sg13_lv_pmos). Kit models, ngspice, one thread a run; each output loaded by a minimum inverter on its own supply. Written by `pinch-shift char cells/lsup_lecc.cdl` (254 runs).

## Conversion

X within 10 % of its rails at the end of every half period, SOA clean. Delays 50 % A to 50 % X (ns), the last rise and fall of the bench.

| corner | VDDH | VDDL | frequency | converts | rise ns | fall ns | thin-oxide SOA margin |
|---|---|---|---|---|---|---|---|
| typ | 3.3 V | 0.4 V | 10 kHz | yes | 27.41 | 30.31 | +0.698 V |
| typ | 3.3 V | 0.4 V | 100 kHz | yes | 9.527 | 13.09 | +0.668 V |
| typ | 3.3 V | 0.3 V | 10 kHz | yes | 82.37 | 115.2 | +0.720 V |
| typ | 3.3 V | 0.3 V | 100 kHz | yes | 65.49 | 98.07 | +0.689 V |
| slow_125 | 3 V | 0.4 V | 10 kHz | yes | 25.51 | 25.18 | +0.795 V |
| slow_125 | 3 V | 0.4 V | 100 kHz | yes | 8.794 | 11.52 | +0.751 V |
| slow_125 | 3 V | 0.3 V | 10 kHz | yes | 55.37 | 67.63 | +0.800 V |
| slow_125 | 3 V | 0.3 V | 100 kHz | yes | 39.94 | 54.94 | +0.779 V |
| slow_m40 | 3 V | 0.4 V | 10 kHz | yes | 363.9 | 607 | +1.064 V |
| slow_m40 | 3 V | 0.4 V | 100 kHz | yes | 358.3 | 572.6 | +1.071 V |
| slow_m40 | 3 V | 0.3 V | 10 kHz | yes | 1.086e+04 | 1.653e+04 | +1.091 V |
| slow_m40 | 3 V | 0.3 V | 100 kHz | NO | - | - | +1.140 V |
| fast_m40 | 3.6 V | 0.4 V | 10 kHz | yes | 25.31 | 26.66 | +0.602 V |
| fast_m40 | 3.6 V | 0.4 V | 100 kHz | yes | 7.027 | 9.443 | +0.582 V |
| fast_m40 | 3.6 V | 0.3 V | 10 kHz | yes | 74.82 | 104.2 | +0.623 V |
| fast_m40 | 3.6 V | 0.3 V | 100 kHz | yes | 57.57 | 86.01 | +0.599 V |

## f max at 0.4 V, f max at 0.3 V, min VDDL (10 kHz), thin-oxide margin

Bisected by count, then confirmed on the safe side: the five points 5 % apart below f max and 1 mV apart above the minimum VDDL convert too (near these limits the outcome is mixed: the delay is about the half period).

| corner | VDDH | f max at 0.4 V | f max at 0.3 V | min VDDL (10 kHz) | thin-oxide margin |
|---|---|---|---|---|---|
| typ | 3.3 V | 58.29 MHz | 7.774 MHz | 0.0458 V (+-2.34 mV) | +0.668 V |
| slow_125 | 3 V | 60.43 MHz | 11.97 MHz | 0.0223 V (+-2.34 mV) | +0.751 V |
| slow_m40 | 3 V | 1.334 MHz | 46.98 kHz | 0.2547 V (+-2.34 mV) | +1.064 V |
| fast_m40 | 3.6 V | 89.77 MHz | 8.66 MHz | 0.0927 V (+-2.34 mV) | +0.582 V |

## 0.4 V -> 3.3 V, typ, 100 kHz

Beside the paper's figures as context, not as a pass mark (0.18 um CMOS).

| figure | this cell | paper, sim. 1.8 V, 100 kHz | paper, meas. 3.3 V, 10 kHz |
|---|---|---|---|
| delay rise / fall | 9.53 / 13.09 ns | 21.4 ns | - |
| energy per transition | 0.2599 pJ (rise 0.2716, fall 0.2481) | 0.24 pJ | 7.19 pJ |
| energy, X rise, per supply | VDDH 0.2717 pJ, VDD -6.627e-05 pJ | - | - |
| energy, X fall, per supply | VDDH 0.2466 pJ, VDD 0.001547 pJ | - | - |
| static power (hold 200 us per state) | !A: 0.4241 nW, A: 0.4186 nW | 0.15 nW | 1.5 nW |
| minimum VDDL | 0.046 V (typ, 10 kHz) | - | 0.16 V |
| area | (no layout yet) | 95.6 um^2 | 95.6 um^2 |

## Eq. 7: delay against VDDL

ln(t) = a - VDDL / (eta kT/q), least squares per corner and edge, 10 kHz, from the minimum VDDL up to 0.5 V.

| corner | points | eta rise | R^2 rise | eta fall | R^2 fall |
|---|---|---|---|---|---|
| typ | 6 | 2.349 | 0.9420 | 2.214 | 0.9577 |
| slow_125 | 6 | 2.799 | 0.9259 | 1.927 | 0.9415 |
| slow_m40 | 6 | 1.661 | 0.9876 | 1.654 | 0.9947 |
| fast_m40 | 6 | 2.763 | 0.9226 | 2.555 | 0.9333 |

![delay against VDDL with the Eq. 7 fit](lsup_lecc_eq7.svg)

## Thick-oxide overshoot beside the kit's sg13g2_LevelUp

The worst instantaneous |V| over any thick-oxide terminal pair, the same bench for both cells (VDDL 1.2 V, the kit cell's input supply; 100 kHz; minimum-inverter load), and how long that pair stays past the corner's VDDH. Reported, not gated: the project's thick-oxide limit is on settled voltages (docs/CONVENTIONS.md, "Safe operating area").

| corner | VDDH | this cell | sg13g2_LevelUp |
|---|---|---|---|
| typ | 3.3 V | 3.891 V, MP5 \|vgb\|, 1.228 ns past VDDH | 3.66 V, MP2 \|vdb\|, 2.677 ns past VDDH |
| slow_125 | 3 V | 3.533 V, MP5 \|vgb\|, 1.554 ns past VDDH | 3.328 V, MP2 \|vdb\|, 3.025 ns past VDDH |
| slow_m40 | 3 V | 3.367 V, MP5 \|vgb\|, 3.768 ns past VDDH | 3.397 V, MP2 \|vdb\|, 2.607 ns past VDDH |
| fast_m40 | 3.6 V | 4.196 V, MP5 \|vgb\|, 1.167 ns past VDDH | 3.949 V, MP2 \|vdb\|, 2.239 ns past VDDH |

## tau_p = C_P / g_m of the mirrors (typ, 0.3 V, error state held)

| mirror | diode | W | node | C_P | g_m | tau_p |
|---|---|---|---|---|---|---|
| HLECC | MP1 | 0.30 um | P1 | 1.154 fF | 922.377 nS | 1.251 ns |
| LLECC | MP3 | 0.30 um | P3 | 1.154 fF | 922.288 nS | 1.251 ns |

### MP1 = MP3 width sweep (tau_p as above; conversion at slow_m40, 0.3 V, 10 kHz)

| W | tau_p | C_P | g_m | converts | rise | fall |
|---|---|---|---|---|---|---|
| 0.30 um (chosen) | 1.251 ns | 1.154 fF | 922.377 nS | yes | 1.086e+04 ns | 1.653e+04 ns |
| 0.40 um | 1.281 ns | 1.262 fF | 985.273 nS | yes | 1.211e+04 ns | 1.776e+04 ns |
| 0.45 um | 1.302 ns | 1.315 fF | 1009.814 nS | yes | 9313 ns | 1.496e+04 ns |
| 0.60 um | 1.381 ns | 1.473 fF | 1066.324 nS | yes | 1.512e+04 ns | 2.09e+04 ns |
| 0.80 um | 1.505 ns | 1.682 fF | 1117.391 nS | yes | 1.324e+04 ns | 1.923e+04 ns |

The delays of this table sit in the mixed band near the corner's limit: they moved by up to a third when only the deck's text changed (a parameter order), while tau_p and whether each size converts did not.

The chosen width's tau_p, 1.251 ns, is within 5 % of the smallest that converts, 1.251 ns.

## Schematic faults (typ, 0.4 V, 10 kHz)

| fault | converts | |
|---|---|---|
| mn2_gate_cut | no (caught) | X=0.000 V at t=100.05 us with A=1 (want >= 2.97) |
| vr_vf_swapped | no (caught) | X=3.300 V at t=50.00 us with A=0 (want <= 0.33) |
