# lsup_lecc_lv (schematic)

Source `cells/lsup_lecc_lv.cdl`, 20 devices (10 sg13_lv_nmos, 10 sg13_lv_pmos). Kit models, ngspice, one thread a run; each output loaded by a minimum inverter on its own supply. Written by `pinch-shift char cells/lsup_lecc_lv.cdl` (248 runs).

## Conversion

X within 10 % of its rails at the end of every half period, SOA clean. Delays 50 % A to 50 % X (ns), the last rise and fall of the bench.

| corner | VDDH | VDDL | frequency | converts | rise ns | fall ns | thin-oxide SOA margin |
|---|---|---|---|---|---|---|---|
| typ | 1.2 V | 0.4 V | 10 kHz | yes | 23.45 | 26.21 | +0.208 V |
| typ | 1.2 V | 0.4 V | 100 kHz | yes | 5.665 | 9.1 | +0.180 V |
| typ | 1.2 V | 0.3 V | 10 kHz | yes | 54.55 | 81.82 | +0.260 V |
| typ | 1.2 V | 0.3 V | 100 kHz | yes | 39.06 | 65.65 | +0.258 V |
| slow_125 | 1.08 V | 0.4 V | 10 kHz | yes | 21.27 | 21.71 | +0.356 V |
| slow_125 | 1.08 V | 0.4 V | 100 kHz | yes | 5.101 | 7.703 | +0.306 V |
| slow_125 | 1.08 V | 0.3 V | 10 kHz | yes | 37.73 | 49.17 | +0.381 V |
| slow_125 | 1.08 V | 0.3 V | 100 kHz | yes | 22.3 | 34.7 | +0.378 V |
| slow_m40 | 1.08 V | 0.4 V | 10 kHz | yes | 194.9 | 414.6 | +0.303 V |
| slow_m40 | 1.08 V | 0.4 V | 100 kHz | yes | 175.4 | 386.9 | +0.301 V |
| slow_m40 | 1.08 V | 0.3 V | 10 kHz | yes | 6028 | 1.089e+04 | +0.381 V |
| slow_m40 | 1.08 V | 0.3 V | 100 kHz | NO | 4570 | 4084 | +0.338 V |
| fast_m40 | 1.32 V | 0.4 V | 10 kHz | yes | 22.13 | 23.89 | +0.129 V |
| fast_m40 | 1.32 V | 0.4 V | 100 kHz | yes | 4.444 | 6.71 | +0.089 V |
| fast_m40 | 1.32 V | 0.3 V | 10 kHz | yes | 52.43 | 75.43 | +0.205 V |
| fast_m40 | 1.32 V | 0.3 V | 100 kHz | yes | 36.61 | 57.65 | +0.196 V |

## Highest converting frequency, minimum VDDL, worst thin-oxide margin

Bisected by count, then confirmed on the safe side: the five points 5 % apart below f max and 1 mV apart above the minimum VDDL convert too (near these limits the outcome is mixed: the delay is about the half period).

| corner | f max at 0.4 V | f max at 0.3 V | min VDDL (10 kHz) | thin-oxide margin |
|---|---|---|---|---|
| typ | 9.058e+04 kHz | 1.31e+04 kHz | 0.0335 V (+-0.59 mV) | +0.180 V |
| slow_125 | 9.734e+04 kHz | 2.35e+04 kHz | <= 0.0200 V (search bottom) | +0.306 V |
| slow_m40 | 1446 kHz | 82.05 kHz | 0.2415 V (+-0.59 mV) | +0.301 V |
| fast_m40 | >= 1e+05 kHz (search top) | 1.407e+04 kHz | 0.0628 V (+-0.59 mV) | +0.089 V |

## 0.4 V -> 1.2 V, typ, 100 kHz

Beside the paper's figures as context, not as a pass mark (0.18 um CMOS).

| figure | this cell | paper, sim. 1.8 V, 100 kHz | paper, meas. 3.3 V, 10 kHz |
|---|---|---|---|
| delay rise / fall | 5.67 / 9.10 ns | 21.4 ns | - |
| energy per transition | 0.02556 pJ (rise 0.02705, fall 0.02407) | 0.24 pJ | 7.19 pJ |
| energy, X rise, per supply | VDD -6.629e-05 pJ, VDDH 0.02711 pJ | - | - |
| energy, X fall, per supply | VDD 0.001558 pJ, VDDH 0.02251 pJ | - | - |
| static power (hold 200 us per state) | !A: 0.2147 nW, A: 0.189 nW | 0.15 nW | 1.5 nW |
| minimum VDDL | 0.033 V (typ, 10 kHz) | - | 0.16 V |
| area | (layout: issue 7) | 95.6 um^2 | 95.6 um^2 |

## Eq. 7: delay against VDDL

ln(t) = a - VDDL / (eta kT/q), least squares per corner and edge, 10 kHz, from the minimum VDDL up to 0.5 V.

| corner | points | eta rise | R^2 rise | eta fall | R^2 fall |
|---|---|---|---|---|---|
| typ | 8 | 2.598 | 0.9386 | 2.340 | 0.9501 |
| slow_125 | 8 | 2.949 | 0.9083 | 2.175 | 0.9417 |
| slow_m40 | 8 | 1.722 | 0.9825 | 1.746 | 0.9932 |
| fast_m40 | 8 | 2.867 | 0.9194 | 2.676 | 0.9311 |

![delay against VDDL with the Eq. 7 fit](lsup_lecc_lv_eq7.svg)

## tau_p = C_P / g_m of the mirrors (typ, 0.3 V, error state held)

| mirror | diode | W | node | C_P | g_m | tau_p |
|---|---|---|---|---|---|---|
| HLECC | MP1 | 0.15 um | P1 | 0.768 fF | 1631.917 nS | 0.471 ns |
| LLECC | MP3 | 0.15 um | P3 | 0.824 fF | 1631.730 nS | 0.505 ns |

### MP1 = MP3 width sweep (tau_p as above; conversion at slow_m40, 0.3 V, 10 kHz)

| W | tau_p | C_P | g_m | converts | rise | fall |
|---|---|---|---|---|---|---|
| 0.15 um (chosen) | 0.471 ns | 0.768 fF | 1631.917 nS | yes | 6028 ns | 1.089e+04 ns |
| 0.20 um | 0.559 ns | 0.817 fF | 1462.431 nS | yes | 8792 ns | 1.422e+04 ns |
| 0.30 um | 0.603 ns | 0.882 fF | 1461.677 nS | yes | 1.895e+04 ns | 2.407e+04 ns |
| 0.45 um | 0.668 ns | 1.008 fF | 1509.464 nS | yes | 3.515e+04 ns | 4.031e+04 ns |
| 0.60 um | 0.740 ns | 1.143 fF | 1545.301 nS | NO | - | 4.627e+04 ns |

The chosen width's tau_p, 0.471 ns, is within 5 % of the smallest that converts, 0.471 ns.

## Schematic faults (typ, 0.4 V, 10 kHz)

| fault | converts | |
|---|---|---|
| vr_vf_swapped | no (caught) | X=1.200 V at t=50.00 us with A=0 (want <= 0.12) |
| mn2_gate_cut | no (caught) | X=0.000 V at t=100.05 us with A=1 (want >= 1.08) |
