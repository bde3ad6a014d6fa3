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

A capacitance 0.0117017 pF, leakage 0.0260394 nW (mean; per state !A: 0.0208069, A: 0.0312719 nW).

Internal energy per output edge at 0.15 ns, 0.012 pF (pJ; the load's C V^2 excluded):

| supply | X rise | X fall |
|---|---|---|
| VDD | -0.000556455 | 0.0173083 |
| VDDH | 0.200442 | 0.193288 |

| SOA (worst over every bench) | device | model | quantity | peak V | limit V | margin V |
|---|---|---|---|---|---|---|
| thin oxide, peak vs model card | X11 | sg13_lv_pmos | Vdb | 1.2836 | 1.6 | 0.3164 |
| thick oxide, settled vs VDDH (the limit) | X0 | sg13_hv_nmos | Vgd | 3.3 | 3.3 | 0 |
| thick oxide, instantaneous peak vs VDDH (reported) | X4 | sg13_hv_pmos | Vgb | 3.7489 | 3.3 | -0.4489 |

Thick-oxide overshoot in the conversion bench (VDDL 1.2 V, 100 kHz, 5 fF on X; reported, not gated): this cell 3.595 V, X4 |vgb|, 2.572 ns past VDDH; the kit's sg13g2_LevelUp in the same bench 3.66 V, MP2 |vdb|, 2.677 ns past VDDH.

| A slew ns | load pF | cell_rise ns | cell_fall ns | rise_tr ns | fall_tr ns |
|---|---|---|---|---|---|
| 0.02 | 0.001 | 0.359985 | 0.715211 | 0.102194 | 0.0775265 |
| 0.02 | 0.012 | 0.489274 | 0.830721 | 0.201048 | 0.172903 |
| 0.02 | 0.08 | 1.0066 | 1.29047 | 0.884531 | 0.709652 |
| 0.15 | 0.001 | 0.425984 | 0.756298 | 0.100932 | 0.0774386 |
| 0.15 | 0.012 | 0.554447 | 0.871466 | 0.199877 | 0.172944 |
| 0.15 | 0.08 | 1.07171 | 1.33109 | 0.884527 | 0.70967 |
| 1 | 0.001 | 0.968669 | 1.00288 | 0.0963645 | 0.0777512 |
| 1 | 0.012 | 1.09355 | 1.118 | 0.196179 | 0.173116 |
| 1 | 0.08 | 1.60756 | 1.57739 | 0.884521 | 0.709703 |

## pinch_shift_slow_1p08V_3p0V_125C: VDD 1.08 V, VDDH 3 V, 125 C

A capacitance 0.0113871 pF, leakage 0.279517 nW (mean; per state !A: 0.230375, A: 0.328659 nW).

Internal energy per output edge at 0.15 ns, 0.012 pF (pJ; the load's C V^2 excluded):

| supply | X rise | X fall |
|---|---|---|
| VDD | -0.000352164 | 0.0137482 |
| VDDH | 0.20381 | 0.184567 |

| SOA (worst over every bench) | device | model | quantity | peak V | limit V | margin V |
|---|---|---|---|---|---|---|
| thin oxide, peak vs model card | X12 | sg13_lv_nmos | Vds | 1.2013 | 1.6 | 0.3987 |
| thick oxide, settled vs VDDH (the limit) | X14 | sg13_hv_pmos | Vgb | 3 | 3 | 0 |
| thick oxide, instantaneous peak vs VDDH (reported) | X4 | sg13_hv_pmos | Vgb | 3.3948 | 3 | -0.3948 |

Thick-oxide overshoot in the conversion bench (VDDL 1.2 V, 100 kHz, 5 fF on X; reported, not gated): this cell 3.283 V, X4 |vgb|, 2.806 ns past VDDH; the kit's sg13g2_LevelUp in the same bench 3.328 V, MP2 |vdb|, 3.026 ns past VDDH.

| A slew ns | load pF | cell_rise ns | cell_fall ns | rise_tr ns | fall_tr ns |
|---|---|---|---|---|---|
| 0.02 | 0.001 | 0.942145 | 1.50837 | 0.226236 | 0.124191 |
| 0.02 | 0.012 | 1.17996 | 1.68827 | 0.383885 | 0.270514 |
| 0.02 | 0.08 | 2.00847 | 2.36707 | 1.43488 | 1.05024 |
| 0.15 | 0.001 | 1.00475 | 1.53842 | 0.224884 | 0.124265 |
| 0.15 | 0.012 | 1.24198 | 1.71813 | 0.382794 | 0.270495 |
| 0.15 | 0.08 | 2.07072 | 2.39699 | 1.43486 | 1.05026 |
| 1 | 0.001 | 1.51586 | 1.82851 | 0.2191 | 0.124372 |
| 1 | 0.012 | 1.75097 | 2.00786 | 0.377954 | 0.270675 |
| 1 | 0.08 | 2.5799 | 2.68624 | 1.43475 | 1.05028 |

## pinch_shift_slow_1p08V_3p0V_m40C: VDD 1.08 V, VDDH 3 V, -40 C

A capacitance 0.0111596 pF, leakage 0.00069839 nW (mean; per state !A: 0.00131749, A: 7.92908e-05 nW).

Internal energy per output edge at 0.15 ns, 0.012 pF (pJ; the load's C V^2 excluded):

| supply | X rise | X fall |
|---|---|---|
| VDD | -0.000329437 | 0.0135127 |
| VDDH | 0.254602 | 0.210913 |

| SOA (worst over every bench) | device | model | quantity | peak V | limit V | margin V |
|---|---|---|---|---|---|---|
| thin oxide, peak vs model card | X12 | sg13_lv_nmos | Vds | 1.2022 | 1.6 | 0.3978 |
| thick oxide, settled vs VDDH (the limit) | X0 | sg13_hv_nmos | Vgd | 3 | 3 | 0 |
| thick oxide, instantaneous peak vs VDDH (reported) | X4 | sg13_hv_pmos | Vgb | 3.4169 | 3 | -0.4169 |

Thick-oxide overshoot in the conversion bench (VDDL 1.2 V, 100 kHz, 5 fF on X; reported, not gated): this cell 3.333 V, X4 |vgb|, 2.492 ns past VDDH; the kit's sg13g2_LevelUp in the same bench 3.398 V, MP2 |vdb|, 2.606 ns past VDDH.

| A slew ns | load pF | cell_rise ns | cell_fall ns | rise_tr ns | fall_tr ns |
|---|---|---|---|---|---|
| 0.02 | 0.001 | 1.01021 | 1.31546 | 0.146552 | 0.082407 |
| 0.02 | 0.012 | 1.1739 | 1.44623 | 0.258181 | 0.18717 |
| 0.02 | 0.08 | 1.7562 | 1.95916 | 1.01946 | 0.761493 |
| 0.15 | 0.001 | 1.07555 | 1.35643 | 0.146228 | 0.0823552 |
| 0.15 | 0.012 | 1.23862 | 1.487 | 0.257904 | 0.187191 |
| 0.15 | 0.08 | 1.82098 | 1.99999 | 1.01946 | 0.761501 |
| 1 | 0.001 | 1.62439 | 1.73882 | 0.145207 | 0.0825556 |
| 1 | 0.012 | 1.78705 | 1.8691 | 0.257218 | 0.187315 |
| 1 | 0.08 | 2.37026 | 2.38175 | 1.01945 | 0.76152 |

## pinch_shift_fast_1p32V_3p6V_m40C: VDD 1.32 V, VDDH 3.6 V, -40 C

A capacitance 0.0121353 pF, leakage 0.0319046 nW (mean; per state !A: 0.041778, A: 0.0220312 nW).

Internal energy per output edge at 0.15 ns, 0.012 pF (pJ; the load's C V^2 excluded):

| supply | X rise | X fall |
|---|---|---|
| VDD | -0.000660776 | 0.021819 |
| VDDH | 0.213136 | 0.216494 |

| SOA (worst over every bench) | device | model | quantity | peak V | limit V | margin V |
|---|---|---|---|---|---|---|
| thin oxide, peak vs model card | X11 | sg13_lv_pmos | Vdb | 1.3852 | 1.6 | 0.2148 |
| thick oxide, settled vs VDDH (the limit) | X0 | sg13_hv_nmos | Vgd | 3.6 | 3.6 | 0 |
| thick oxide, instantaneous peak vs VDDH (reported) | X4 | sg13_hv_pmos | Vgb | 4.0488 | 3.6 | -0.4488 |

Thick-oxide overshoot in the conversion bench (VDDL 1.2 V, 100 kHz, 5 fF on X; reported, not gated): this cell 3.878 V, X4 |vgb|, 2.216 ns past VDDH; the kit's sg13g2_LevelUp in the same bench 3.949 V, MP2 |vdb|, 2.238 ns past VDDH.

| A slew ns | load pF | cell_rise ns | cell_fall ns | rise_tr ns | fall_tr ns |
|---|---|---|---|---|---|
| 0.02 | 0.001 | 0.173343 | 0.413939 | 0.0519273 | 0.0555864 |
| 0.02 | 0.012 | 0.24874 | 0.49564 | 0.118378 | 0.124609 |
| 0.02 | 0.08 | 0.603403 | 0.839885 | 0.597748 | 0.53358 |
| 0.15 | 0.001 | 0.238549 | 0.455893 | 0.0513944 | 0.0555997 |
| 0.15 | 0.012 | 0.313433 | 0.537377 | 0.117921 | 0.12463 |
| 0.15 | 0.08 | 0.66793 | 0.881463 | 0.597748 | 0.533592 |
| 1 | 0.001 | 0.726327 | 0.629851 | 0.0622415 | 0.0560986 |
| 1 | 0.012 | 0.801944 | 0.711499 | 0.123692 | 0.125259 |
| 1 | 0.08 | 1.14723 | 1.05584 | 0.597761 | 0.533841 |
