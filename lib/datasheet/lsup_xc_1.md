# lsup_xc_1

Size 7.2 x 7.56 um = 54.432 um^2, SITE pinchSite2H.

| pin | direction | use | layers |
|---|---|---|---|
| A | INPUT | SIGNAL | Metal1, Metal2 |
| VDD | INOUT | POWER | Metal1 |
| VDDH | INOUT | POWER | Metal3 |
| VSS | INOUT | GROUND | Metal1 |
| X | OUTPUT | SIGNAL | Metal1, Metal2 |

## pinch_shift_typ_1p2V_3p3V_25C: VDD 1.2 V, VDDH 3.3 V, 25 C

A capacitance 0.0122225 pF, leakage 0.0260283 nW (mean; per state !A: 0.0207875, A: 0.0312691 nW).

Internal energy per output edge at 0.15 ns, 0.012 pF (pJ; the load's C V^2 excluded):

| supply | X rise | X fall |
|---|---|---|
| VDD | -0.00136488 | 0.018242 |
| VDDH | 0.228406 | 0.217583 |

| SOA (worst over every bench) | device | model | quantity | peak V | limit V | margin V |
|---|---|---|---|---|---|---|
| thin oxide, peak vs model card | X11 | sg13_lv_pmos | Vdb | 1.3135 | 1.6 | 0.2865 |
| thick oxide, settled vs VDDH | X0 | sg13_hv_nmos | Vgd | 3.3 | 3.3 | 0 |
| thick oxide, instantaneous peak vs VDDH | X4 | sg13_hv_pmos | Vgb | 3.758 | 3.3 | -0.458 |

| A slew ns | load pF | cell_rise ns | cell_fall ns | rise_tr ns | fall_tr ns |
|---|---|---|---|---|---|
| 0.02 | 0.001 | 0.393226 | 0.775492 | 0.118389 | 0.0842304 |
| 0.02 | 0.012 | 0.528829 | 0.89238 | 0.219939 | 0.180114 |
| 0.02 | 0.08 | 1.05049 | 1.35709 | 0.887865 | 0.715239 |
| 0.15 | 0.001 | 0.459612 | 0.815482 | 0.117448 | 0.0843354 |
| 0.15 | 0.012 | 0.594663 | 0.932034 | 0.219025 | 0.18013 |
| 0.15 | 0.08 | 1.11627 | 1.39666 | 0.887838 | 0.71525 |
| 1 | 0.001 | 1.00111 | 1.06496 | 0.112569 | 0.0846144 |
| 1 | 0.012 | 1.13299 | 1.18143 | 0.215062 | 0.18024 |
| 1 | 0.08 | 1.65133 | 1.64576 | 0.887774 | 0.71528 |

## pinch_shift_slow_1p08V_3p0V_125C: VDD 1.08 V, VDDH 3 V, 125 C

A capacitance 0.0119119 pF, leakage 0.279509 nW (mean; per state !A: 0.230366, A: 0.328653 nW).

Internal energy per output edge at 0.15 ns, 0.012 pF (pJ; the load's C V^2 excluded):

| supply | X rise | X fall |
|---|---|---|
| VDD | -0.000984526 | 0.0145331 |
| VDDH | 0.232511 | 0.209295 |

| SOA (worst over every bench) | device | model | quantity | peak V | limit V | margin V |
|---|---|---|---|---|---|---|
| thin oxide, peak vs model card | X11 | sg13_lv_pmos | Vdb | 1.2081 | 1.6 | 0.3919 |
| thick oxide, settled vs VDDH | X14 | sg13_hv_pmos | Vgs | 3.0001 | 3 | -0.0001 |
| thick oxide, instantaneous peak vs VDDH | X4 | sg13_hv_pmos | Vgb | 3.4004 | 3 | -0.4004 |

| A slew ns | load pF | cell_rise ns | cell_fall ns | rise_tr ns | fall_tr ns |
|---|---|---|---|---|---|
| 0.02 | 0.001 | 1.05037 | 1.65762 | 0.263041 | 0.135236 |
| 0.02 | 0.012 | 1.2962 | 1.83991 | 0.421758 | 0.282314 |
| 0.02 | 0.08 | 2.12952 | 2.52717 | 1.44239 | 1.06018 |
| 0.15 | 0.001 | 1.11475 | 1.68436 | 0.262226 | 0.13531 |
| 0.15 | 0.012 | 1.3603 | 1.86638 | 0.421079 | 0.282356 |
| 0.15 | 0.08 | 2.19381 | 2.55377 | 1.44234 | 1.06019 |
| 1 | 0.001 | 1.62355 | 1.97821 | 0.257057 | 0.135513 |
| 1 | 0.012 | 1.86781 | 2.15981 | 0.416828 | 0.282477 |
| 1 | 0.08 | 2.70179 | 2.84669 | 1.44211 | 1.06021 |

## pinch_shift_slow_1p08V_3p0V_m40C: VDD 1.08 V, VDDH 3 V, -40 C

A capacitance 0.0116806 pF, leakage 0.000687051 nW (mean; per state !A: 0.00130941, A: 6.46897e-05 nW).

Internal energy per output edge at 0.15 ns, 0.012 pF (pJ; the load's C V^2 excluded):

| supply | X rise | X fall |
|---|---|---|
| VDD | -0.000940514 | 0.0143161 |
| VDDH | 0.288809 | 0.239973 |

| SOA (worst over every bench) | device | model | quantity | peak V | limit V | margin V |
|---|---|---|---|---|---|---|
| thin oxide, peak vs model card | X11 | sg13_lv_pmos | Vdb | 1.2237 | 1.6 | 0.3763 |
| thick oxide, settled vs VDDH | X0 | sg13_hv_nmos | Vgd | 3 | 3 | 0 |
| thick oxide, instantaneous peak vs VDDH | X4 | sg13_hv_pmos | Vgb | 3.4238 | 3 | -0.4238 |

| A slew ns | load pF | cell_rise ns | cell_fall ns | rise_tr ns | fall_tr ns |
|---|---|---|---|---|---|
| 0.02 | 0.001 | 1.12894 | 1.45103 | 0.166148 | 0.089292 |
| 0.02 | 0.012 | 1.29584 | 1.5833 | 0.278924 | 0.194863 |
| 0.02 | 0.08 | 1.87911 | 2.10136 | 1.02337 | 0.767593 |
| 0.15 | 0.001 | 1.1986 | 1.48823 | 0.166029 | 0.0893984 |
| 0.15 | 0.012 | 1.36509 | 1.62023 | 0.278843 | 0.194892 |
| 0.15 | 0.08 | 1.9483 | 2.13846 | 1.02337 | 0.767597 |
| 1 | 0.001 | 1.74868 | 1.87301 | 0.165469 | 0.0893966 |
| 1 | 0.012 | 1.91526 | 2.00466 | 0.278442 | 0.195008 |
| 1 | 0.08 | 2.49928 | 2.52254 | 1.02332 | 0.767607 |

## pinch_shift_fast_1p32V_3p6V_m40C: VDD 1.32 V, VDDH 3.6 V, -40 C

A capacitance 0.0126608 pF, leakage 0.0318847 nW (mean; per state !A: 0.041749, A: 0.0220205 nW).

Internal energy per output edge at 0.15 ns, 0.012 pF (pJ; the load's C V^2 excluded):

| supply | X rise | X fall |
|---|---|---|
| VDD | -0.00167805 | 0.0229109 |
| VDDH | 0.240558 | 0.243153 |

| SOA (worst over every bench) | device | model | quantity | peak V | limit V | margin V |
|---|---|---|---|---|---|---|
| thin oxide, peak vs model card | X11 | sg13_lv_pmos | Vdb | 1.4102 | 1.6 | 0.1898 |
| thick oxide, settled vs VDDH | X0 | sg13_hv_nmos | Vgd | 3.6 | 3.6 | 0 |
| thick oxide, instantaneous peak vs VDDH | X4 | sg13_hv_pmos | Vgb | 4.0569 | 3.6 | -0.4569 |

| A slew ns | load pF | cell_rise ns | cell_fall ns | rise_tr ns | fall_tr ns |
|---|---|---|---|---|---|
| 0.02 | 0.001 | 0.186394 | 0.449131 | 0.0585835 | 0.0603669 |
| 0.02 | 0.012 | 0.264911 | 0.531674 | 0.126787 | 0.129585 |
| 0.02 | 0.08 | 0.622084 | 0.878928 | 0.599469 | 0.5372 |
| 0.15 | 0.001 | 0.251369 | 0.491207 | 0.058122 | 0.0604293 |
| 0.15 | 0.012 | 0.329475 | 0.573494 | 0.126423 | 0.129583 |
| 0.15 | 0.08 | 0.68646 | 0.920585 | 0.599452 | 0.537206 |
| 1 | 0.001 | 0.746837 | 0.664002 | 0.0686727 | 0.0609285 |
| 1 | 0.012 | 0.824301 | 0.74653 | 0.131048 | 0.130235 |
| 1 | 0.08 | 1.17081 | 1.0938 | 0.599341 | 0.537402 |
