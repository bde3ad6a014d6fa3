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

A capacitance 0.0136749 pF, leakage 0.0259309 nW (mean; per state !A: 0.0205846, A: 0.0312771 nW).

Internal energy per output edge at 0.15 ns, 0.012 pF (pJ; the load's C V^2 excluded):

| supply | X rise | X fall |
|---|---|---|
| VDD | 0.000323004 | 0.0204022 |
| VDDH | 0.213336 | 0.222102 |

| SOA (worst over every bench) | device | model | quantity | peak V | limit V | margin V |
|---|---|---|---|---|---|---|
| thin oxide, peak vs model card | X1 | sg13_lv_pmos | Vsb | 1.2703 | 1.6 | 0.3297 |
| thick oxide, settled vs VDDH | X5 | sg13_hv_nmos | Vgd | 3.3 | 3.3 | 0 |
| thick oxide, instantaneous peak vs VDDH | X11 | sg13_hv_pmos | Vgb | 3.7242 | 3.3 | -0.4242 |

| A slew ns | load pF | cell_rise ns | cell_fall ns | rise_tr ns | fall_tr ns |
|---|---|---|---|---|---|
| 0.02 | 0.001 | 0.42547 | 0.8137 | 0.127891 | 0.100566 |
| 0.02 | 0.012 | 0.545515 | 0.923971 | 0.222812 | 0.192134 |
| 0.02 | 0.08 | 1.0807 | 1.38668 | 0.944588 | 0.730536 |
| 0.15 | 0.001 | 0.488869 | 0.848204 | 0.126516 | 0.100599 |
| 0.15 | 0.012 | 0.608277 | 0.958003 | 0.221647 | 0.192181 |
| 0.15 | 0.08 | 1.14353 | 1.42047 | 0.944593 | 0.730557 |
| 1 | 0.001 | 1.0252 | 1.10471 | 0.121973 | 0.100851 |
| 1 | 0.012 | 1.14211 | 1.21433 | 0.218353 | 0.192331 |
| 1 | 0.08 | 1.67434 | 1.67628 | 0.944614 | 0.730597 |

## pinch_shift_slow_1p08V_3p0V_125C: VDD 1.08 V, VDDH 3 V, 125 C

A capacitance 0.0133735 pF, leakage 0.269673 nW (mean; per state !A: 0.210676, A: 0.328669 nW).

Internal energy per output edge at 0.15 ns, 0.012 pF (pJ; the load's C V^2 excluded):

| supply | X rise | X fall |
|---|---|---|
| VDD | 0.000371443 | 0.0162707 |
| VDDH | 0.221023 | 0.213736 |

| SOA (worst over every bench) | device | model | quantity | peak V | limit V | margin V |
|---|---|---|---|---|---|---|
| thin oxide, peak vs model card | X1 | sg13_lv_pmos | Vds | 1.2054 | 1.6 | 0.3946 |
| thick oxide, settled vs VDDH | X6 | sg13_hv_pmos | Vgb | 3 | 3 | 0 |
| thick oxide, instantaneous peak vs VDDH | X11 | sg13_hv_pmos | Vgb | 3.3763 | 3 | -0.3763 |

| A slew ns | load pF | cell_rise ns | cell_fall ns | rise_tr ns | fall_tr ns |
|---|---|---|---|---|---|
| 0.02 | 0.001 | 1.11968 | 1.72648 | 0.275404 | 0.161171 |
| 0.02 | 0.012 | 1.3335 | 1.89628 | 0.420431 | 0.300808 |
| 0.02 | 0.08 | 2.16848 | 2.57873 | 1.50123 | 1.08309 |
| 0.15 | 0.001 | 1.17827 | 1.74228 | 0.27414 | 0.161293 |
| 0.15 | 0.012 | 1.39181 | 1.9119 | 0.4194 | 0.300843 |
| 0.15 | 0.08 | 2.22723 | 2.59444 | 1.5012 | 1.08311 |
| 1 | 0.001 | 1.67326 | 2.02591 | 0.268056 | 0.161305 |
| 1 | 0.012 | 1.88526 | 2.19482 | 0.414499 | 0.300953 |
| 1 | 0.08 | 2.72129 | 2.8764 | 1.50111 | 1.08316 |

## pinch_shift_slow_1p08V_3p0V_m40C: VDD 1.08 V, VDDH 3 V, -40 C

A capacitance 0.0131646 pF, leakage 0.000678492 nW (mean; per state !A: 0.00127946, A: 7.75283e-05 nW).

Internal energy per output edge at 0.15 ns, 0.012 pF (pJ; the load's C V^2 excluded):

| supply | X rise | X fall |
|---|---|---|
| VDD | 0.00039189 | 0.0160361 |
| VDDH | 0.261264 | 0.247304 |

| SOA (worst over every bench) | device | model | quantity | peak V | limit V | margin V |
|---|---|---|---|---|---|---|
| thin oxide, peak vs model card | X1 | sg13_lv_pmos | Vds | 1.2083 | 1.6 | 0.3917 |
| thick oxide, settled vs VDDH | X5 | sg13_hv_nmos | Vgd | 3 | 3 | 0 |
| thick oxide, instantaneous peak vs VDDH | X11 | sg13_hv_pmos | Vgb | 3.3927 | 3 | -0.3927 |

| A slew ns | load pF | cell_rise ns | cell_fall ns | rise_tr ns | fall_tr ns |
|---|---|---|---|---|---|
| 0.02 | 0.001 | 1.08175 | 1.52737 | 0.177224 | 0.108443 |
| 0.02 | 0.012 | 1.23136 | 1.65228 | 0.286409 | 0.208647 |
| 0.02 | 0.08 | 1.84003 | 2.16873 | 1.1076 | 0.78425 |
| 0.15 | 0.001 | 1.14262 | 1.55416 | 0.176881 | 0.108372 |
| 0.15 | 0.012 | 1.29165 | 1.67874 | 0.286059 | 0.208689 |
| 0.15 | 0.08 | 1.90084 | 2.19524 | 1.1076 | 0.784257 |
| 1 | 0.001 | 1.68235 | 1.92918 | 0.175734 | 0.108636 |
| 1 | 0.012 | 1.83075 | 2.05317 | 0.285151 | 0.208792 |
| 1 | 0.08 | 2.4408 | 2.56898 | 1.1076 | 0.784284 |

## pinch_shift_fast_1p32V_3p6V_m40C: VDD 1.32 V, VDDH 3.6 V, -40 C

A capacitance 0.0140955 pF, leakage 0.0318867 nW (mean; per state !A: 0.0417276, A: 0.0220458 nW).

Internal energy per output edge at 0.15 ns, 0.012 pF (pJ; the load's C V^2 excluded):

| supply | X rise | X fall |
|---|---|---|
| VDD | 0.000377535 | 0.0255168 |
| VDDH | 0.226395 | 0.245895 |

| SOA (worst over every bench) | device | model | quantity | peak V | limit V | margin V |
|---|---|---|---|---|---|---|
| thin oxide, peak vs model card | X1 | sg13_lv_pmos | Vsb | 1.3777 | 1.6 | 0.2223 |
| thick oxide, settled vs VDDH | X5 | sg13_hv_nmos | Vgd | 3.6 | 3.6 | 0 |
| thick oxide, instantaneous peak vs VDDH | X11 | sg13_hv_pmos | Vgd | 4.0303 | 3.6 | -0.4303 |

| A slew ns | load pF | cell_rise ns | cell_fall ns | rise_tr ns | fall_tr ns |
|---|---|---|---|---|---|
| 0.02 | 0.001 | 0.207076 | 0.467817 | 0.0666546 | 0.0719899 |
| 0.02 | 0.012 | 0.279062 | 0.546491 | 0.133633 | 0.138409 |
| 0.02 | 0.08 | 0.648321 | 0.893236 | 0.641771 | 0.548564 |
| 0.15 | 0.001 | 0.27066 | 0.506734 | 0.0660587 | 0.0720282 |
| 0.15 | 0.012 | 0.342189 | 0.58503 | 0.133222 | 0.138472 |
| 0.15 | 0.08 | 0.711317 | 0.93146 | 0.641778 | 0.548582 |
| 1 | 0.001 | 0.76316 | 0.690584 | 0.074885 | 0.0729054 |
| 1 | 0.012 | 0.833238 | 0.769179 | 0.137459 | 0.139502 |
| 1 | 0.08 | 1.19263 | 1.11585 | 0.641823 | 0.548879 |
