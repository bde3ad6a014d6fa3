# lsup_lecc (schematic)

Source `cells/lsup_lecc.cdl`, 29 devices (10 sg13_hv_nmos, 13 sg13_hv_pmos, 5 sg13_lv_nmos, 1 sg13_lv_pmos). Kit models, ngspice, one thread a run; each output loaded by a minimum inverter on its own supply. Written by `pinch-shift char cells/lsup_lecc.cdl` (242 runs).

## Conversion

X within 10 % of its rails at the end of every half period, SOA clean. Delays 50 % A to 50 % X (ns), the last rise and fall of the bench.

| corner | VDDH | VDDL | frequency | converts | rise ns | fall ns | thin-oxide SOA margin |
|---|---|---|---|---|---|---|---|
| typ | 3.3 V | 0.4 V | 10 kHz | yes | 28.37 | 31.54 | +0.695 V |
| typ | 3.3 V | 0.4 V | 100 kHz | yes | 10.85 | 14.4 | +0.666 V |
| typ | 3.3 V | 0.3 V | 10 kHz | yes | 73.12 | 103.9 | +0.716 V |
| typ | 3.3 V | 0.3 V | 100 kHz | yes | 56.49 | 86.95 | +0.687 V |
| slow_125 | 3 V | 0.4 V | 10 kHz | yes | 27.83 | 27.73 | +0.790 V |
| slow_125 | 3 V | 0.4 V | 100 kHz | yes | 11.5 | 14.19 | +0.747 V |
| slow_125 | 3 V | 0.3 V | 10 kHz | yes | 61.94 | 73.97 | +0.794 V |
| slow_125 | 3 V | 0.3 V | 100 kHz | yes | 46.71 | 61.46 | +0.774 V |
| slow_m40 | 3 V | 0.4 V | 10 kHz | yes | 232.2 | 450.2 | +0.737 V |
| slow_m40 | 3 V | 0.4 V | 100 kHz | yes | 206.1 | 416.9 | +0.713 V |
| slow_m40 | 3 V | 0.3 V | 10 kHz | yes | 6052 | 1.113e+04 | +0.755 V |
| slow_m40 | 3 V | 0.3 V | 100 kHz | NO | 4807 | 4497 | +0.752 V |
| fast_m40 | 3.6 V | 0.4 V | 10 kHz | yes | 24.99 | 26.68 | +0.598 V |
| fast_m40 | 3.6 V | 0.4 V | 100 kHz | yes | 7.199 | 9.532 | +0.580 V |
| fast_m40 | 3.6 V | 0.3 V | 10 kHz | yes | 64.08 | 155.2 | +0.620 V |
| fast_m40 | 3.6 V | 0.3 V | 100 kHz | yes | 46.61 | 120 | +0.595 V |

## f max at 0.4 V, f max at 0.3 V, min VDDL (10 kHz), thin-oxide margin

Bisected by count, then confirmed on the safe side: the five points 5 % apart below f max and 1 mV apart above the minimum VDDL convert too (near these limits the outcome is mixed: the delay is about the half period).

| corner | VDDH | f max at 0.4 V | f max at 0.3 V | min VDDL (10 kHz) | thin-oxide margin |
|---|---|---|---|---|---|
| typ | 3.3 V | 48.7 MHz | 8.977 MHz | 0.0856 V (+-2.34 mV) | +0.666 V |
| slow_125 | 3 V | 43.71 MHz | 10.37 MHz | 0.0294 V (+-2.34 mV) | +0.747 V |
| slow_m40 | 3 V | 1.843 MHz | 45.32 kHz | 0.2591 V (+-2.34 mV) | +0.713 V |
| fast_m40 | 3.6 V | 84.41 MHz | 3.051 MHz | 0.1489 V (+-2.34 mV) | +0.580 V |

## 0.4 V -> 3.3 V, typ, 100 kHz

Beside the paper's figures as context, not as a pass mark (0.18 um CMOS).

| figure | this cell | paper, sim. 1.8 V, 100 kHz | paper, meas. 3.3 V, 10 kHz |
|---|---|---|---|
| delay rise / fall | 10.85 / 14.40 ns | 21.4 ns | - |
| energy per transition | 0.2912 pJ (rise 0.3034, fall 0.2791) | 0.24 pJ | 7.19 pJ |
| energy, X rise, per supply | VDDH 0.3034 pJ, VDD -6.625e-05 pJ | - | - |
| energy, X fall, per supply | VDDH 0.2776 pJ, VDD 0.001548 pJ | - | - |
| static power (hold 200 us per state) | !A: 0.769 nW, A: 0.7709 nW | 0.15 nW | 1.5 nW |
| minimum VDDL | 0.086 V (typ, 10 kHz) | - | 0.16 V |
| area | (layout: issue 7) | 95.6 um^2 | 95.6 um^2 |

## Eq. 7: delay against VDDL

ln(t) = a - VDDL / (eta kT/q), least squares per corner and edge, 10 kHz, from the minimum VDDL up to 0.5 V.

| corner | points | eta rise | R^2 rise | eta fall | R^2 fall |
|---|---|---|---|---|---|
| typ | 6 | 2.751 | 0.9319 | 2.645 | 0.9650 |
| slow_125 | 6 | 2.416 | 0.9436 | 2.079 | 0.9462 |
| slow_m40 | 6 | 1.871 | 0.9769 | 1.755 | 0.9914 |
| fast_m40 | 6 | 4.405 | 0.9261 | 2.131 | 0.8936 |

![delay against VDDL with the Eq. 7 fit](lsup_lecc_eq7.svg)

## tau_p = C_P / g_m of the mirrors (typ, 0.3 V, error state held)

| mirror | diode | W | node | C_P | g_m | tau_p |
|---|---|---|---|---|---|---|
| HLECC | MP1 | 0.30 um | P1 | 0.953 fF | 926.528 nS | 1.029 ns |
| LLECC | MP3 | 0.30 um | P3 | 0.954 fF | 926.440 nS | 1.029 ns |

### MP1 = MP3 width sweep (tau_p as above; conversion at slow_m40, 0.3 V, 10 kHz)

| W | tau_p | C_P | g_m | converts | rise | fall |
|---|---|---|---|---|---|---|
| 0.15 um | 1.017 ns | 0.774 fF | 761.068 nS | yes | 9558 ns | 1.487e+04 ns |
| 0.20 um | 1.006 ns | 0.837 fF | 831.518 nS | yes | 5843 ns | 1.088e+04 ns |
| 0.30 um (chosen) | 1.029 ns | 0.953 fF | 926.528 nS | yes | 6052 ns | 1.113e+04 ns |
| 0.45 um | 1.105 ns | 1.121 fF | 1014.574 nS | yes | 6878 ns | 1.21e+04 ns |
| 0.60 um | 1.200 ns | 1.286 fF | 1071.514 nS | yes | 1.268e+04 ns | 1.806e+04 ns |

The delays of this table sit in the mixed band near the corner's limit: they moved by up to a third when only the deck's text changed (a parameter order), while tau_p and whether each size converts did not.

The chosen width's tau_p, 1.029 ns, is within 5 % of the smallest that converts, 1.006 ns.

## Schematic faults (typ, 0.4 V, 10 kHz)

| fault | converts | |
|---|---|---|
| mn2_gate_cut | no (caught) | X=0.000 V at t=100.05 us with A=1 (want >= 2.97) |
| vr_vf_swapped | no (caught) | X=3.300 V at t=50.00 us with A=0 (want <= 0.33) |
