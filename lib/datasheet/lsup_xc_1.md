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

A capacitance 0.0136709 pF, leakage 0.0259309 nW (mean; per state !A: 0.0205846, A: 0.0312771 nW).

Internal energy per output edge at 0.15 ns, 0.012 pF (pJ; the load's C V^2 excluded):

| supply | X rise | X fall |
|---|---|---|
| VDD | 0.000323478 | 0.0203999 |
| VDDH | 0.213345 | 0.222097 |

| SOA (worst over every bench) | device | model | quantity | peak V | limit V | margin V |
|---|---|---|---|---|---|---|
| thin oxide, peak vs model card | X1 | sg13_lv_pmos | Vsb | 1.2731 | 1.6 | 0.3269 |
| thick oxide, settled vs VDDH | X5 | sg13_hv_nmos | Vgd | 3.3 | 3.3 | 0 |
| thick oxide, instantaneous peak vs VDDH | X11 | sg13_hv_pmos | Vgb | 3.7241 | 3.3 | -0.4241 |

| A slew ns | load pF | cell_rise ns | cell_fall ns | rise_tr ns | fall_tr ns |
|---|---|---|---|---|---|
| 0.02 | 0.001 | 0.426167 | 0.813902 | 0.127862 | 0.100617 |
| 0.02 | 0.012 | 0.546231 | 0.924135 | 0.222824 | 0.192155 |
| 0.02 | 0.08 | 1.0814 | 1.38687 | 0.944595 | 0.730539 |
| 0.15 | 0.001 | 0.4889 | 0.848209 | 0.126555 | 0.10068 |
| 0.15 | 0.012 | 0.608295 | 0.957985 | 0.221666 | 0.192177 |
| 0.15 | 0.08 | 1.14355 | 1.42045 | 0.9446 | 0.730566 |
| 1 | 0.001 | 1.0252 | 1.10469 | 0.121965 | 0.100816 |
| 1 | 0.012 | 1.14211 | 1.21432 | 0.218342 | 0.192384 |
| 1 | 0.08 | 1.67434 | 1.67628 | 0.944614 | 0.730606 |

## pinch_shift_slow_1p08V_3p0V_125C: VDD 1.08 V, VDDH 3 V, 125 C

A capacitance 0.0133694 pF, leakage 0.269673 nW (mean; per state !A: 0.210676, A: 0.328669 nW).

Internal energy per output edge at 0.15 ns, 0.012 pF (pJ; the load's C V^2 excluded):

| supply | X rise | X fall |
|---|---|---|
| VDD | 0.000371239 | 0.0162693 |
| VDDH | 0.221016 | 0.213732 |

| SOA (worst over every bench) | device | model | quantity | peak V | limit V | margin V |
|---|---|---|---|---|---|---|
| thin oxide, peak vs model card | X2 | sg13_lv_nmos | Vds | 1.2013 | 1.6 | 0.3987 |
| thick oxide, settled vs VDDH | X6 | sg13_hv_pmos | Vgb | 3 | 3 | 0 |
| thick oxide, instantaneous peak vs VDDH | X11 | sg13_hv_pmos | Vgb | 3.3762 | 3 | -0.3762 |

| A slew ns | load pF | cell_rise ns | cell_fall ns | rise_tr ns | fall_tr ns |
|---|---|---|---|---|---|
| 0.02 | 0.001 | 1.12073 | 1.72696 | 0.275425 | 0.161247 |
| 0.02 | 0.012 | 1.33458 | 1.89678 | 0.420433 | 0.300772 |
| 0.02 | 0.08 | 2.16957 | 2.57933 | 1.50123 | 1.08308 |
| 0.15 | 0.001 | 1.17825 | 1.74223 | 0.274153 | 0.161233 |
| 0.15 | 0.012 | 1.39177 | 1.91187 | 0.419346 | 0.300836 |
| 0.15 | 0.08 | 2.22719 | 2.59442 | 1.50121 | 1.08311 |
| 1 | 0.001 | 1.67326 | 2.02591 | 0.268 | 0.161344 |
| 1 | 0.012 | 1.88526 | 2.19482 | 0.414462 | 0.300991 |
| 1 | 0.08 | 2.72129 | 2.87641 | 1.50111 | 1.08316 |

## pinch_shift_slow_1p08V_3p0V_m40C: VDD 1.08 V, VDDH 3 V, -40 C

A capacitance 0.0131609 pF, leakage 0.000678486 nW (mean; per state !A: 0.00127946, A: 7.7515e-05 nW).

Internal energy per output edge at 0.15 ns, 0.012 pF (pJ; the load's C V^2 excluded):

| supply | X rise | X fall |
|---|---|---|
| VDD | 0.000391347 | 0.0160352 |
| VDDH | 0.261289 | 0.247302 |

| SOA (worst over every bench) | device | model | quantity | peak V | limit V | margin V |
|---|---|---|---|---|---|---|
| thin oxide, peak vs model card | X2 | sg13_lv_nmos | Vds | 1.2021 | 1.6 | 0.3979 |
| thick oxide, settled vs VDDH | X5 | sg13_hv_nmos | Vgd | 3 | 3 | 0 |
| thick oxide, instantaneous peak vs VDDH | X11 | sg13_hv_pmos | Vgb | 3.3916 | 3 | -0.3916 |

| A slew ns | load pF | cell_rise ns | cell_fall ns | rise_tr ns | fall_tr ns |
|---|---|---|---|---|---|
| 0.02 | 0.001 | 1.08197 | 1.52933 | 0.177253 | 0.108406 |
| 0.02 | 0.012 | 1.23157 | 1.65441 | 0.286349 | 0.208657 |
| 0.02 | 0.08 | 1.84038 | 2.17085 | 1.1076 | 0.784255 |
| 0.15 | 0.001 | 1.1429 | 1.5541 | 0.176905 | 0.108463 |
| 0.15 | 0.012 | 1.29174 | 1.67871 | 0.286093 | 0.208635 |
| 0.15 | 0.08 | 1.90091 | 2.1952 | 1.1076 | 0.784261 |
| 1 | 0.001 | 1.68235 | 1.92917 | 0.175744 | 0.108618 |
| 1 | 0.012 | 1.83074 | 2.05317 | 0.285207 | 0.20877 |
| 1 | 0.08 | 2.44079 | 2.56897 | 1.1076 | 0.784299 |

## pinch_shift_fast_1p32V_3p6V_m40C: VDD 1.32 V, VDDH 3.6 V, -40 C

A capacitance 0.014097 pF, leakage 0.0318867 nW (mean; per state !A: 0.0417277, A: 0.0220458 nW).

Internal energy per output edge at 0.15 ns, 0.012 pF (pJ; the load's C V^2 excluded):

| supply | X rise | X fall |
|---|---|---|
| VDD | 0.000376289 | 0.0255182 |
| VDDH | 0.226407 | 0.245901 |

| SOA (worst over every bench) | device | model | quantity | peak V | limit V | margin V |
|---|---|---|---|---|---|---|
| thin oxide, peak vs model card | X1 | sg13_lv_pmos | Vsb | 1.3782 | 1.6 | 0.2218 |
| thick oxide, settled vs VDDH | X5 | sg13_hv_nmos | Vgd | 3.6 | 3.6 | 0 |
| thick oxide, instantaneous peak vs VDDH | X11 | sg13_hv_pmos | Vgd | 4.0305 | 3.6 | -0.4305 |

| A slew ns | load pF | cell_rise ns | cell_fall ns | rise_tr ns | fall_tr ns |
|---|---|---|---|---|---|
| 0.02 | 0.001 | 0.207464 | 0.46788 | 0.0666393 | 0.0719305 |
| 0.02 | 0.012 | 0.279455 | 0.54657 | 0.133607 | 0.138425 |
| 0.02 | 0.08 | 0.648721 | 0.893309 | 0.641767 | 0.548558 |
| 0.15 | 0.001 | 0.270672 | 0.506745 | 0.0659986 | 0.0720208 |
| 0.15 | 0.012 | 0.342201 | 0.585033 | 0.133213 | 0.138447 |
| 0.15 | 0.08 | 0.711329 | 0.931471 | 0.641781 | 0.548579 |
| 1 | 0.001 | 0.763152 | 0.690575 | 0.074901 | 0.0729067 |
| 1 | 0.012 | 0.833225 | 0.769174 | 0.137447 | 0.139515 |
| 1 | 0.08 | 1.19262 | 1.11585 | 0.641826 | 0.548888 |
