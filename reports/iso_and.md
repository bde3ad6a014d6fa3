# iso_and (schematic)

Source `cells/iso_and.cdl`, 6 devices (3 sg13_lv_nmos, 3 sg13_lv_pmos). Kit models, ngspice, one thread a run; each output loaded by a minimum inverter on its own supply. Written by `pinch-shift char cells/iso_and.cdl` (8 runs).

## Truth table and clamp at every corner

### typ (VDD 1.2 V)

| A | EN | X | ok |
|---|---|---|---|
| 0 | 0 | 0 | yes |
| 1 | 0 | 0 | yes |
| 1 | 1 | 1.2 | yes |
| 0 | 1 | 0 | yes |
| 1 | 1 | 1.2 | yes |
| 1 | 0 | 0 | yes |
| 0 | 0 | 0 | yes |

Clamp (enable low, data toggling): held, output range X -0.0000..0.0000 V

### slow_125 (VDD 1.08 V)

| A | EN | X | ok |
|---|---|---|---|
| 0 | 0 | 0 | yes |
| 1 | 0 | 0 | yes |
| 1 | 1 | 1.08 | yes |
| 0 | 1 | 0 | yes |
| 1 | 1 | 1.08 | yes |
| 1 | 0 | 0 | yes |
| 0 | 0 | 0 | yes |

Clamp (enable low, data toggling): held, output range X -0.0000..0.0000 V

### slow_m40 (VDD 1.08 V)

| A | EN | X | ok |
|---|---|---|---|
| 0 | 0 | 0 | yes |
| 1 | 0 | 0 | yes |
| 1 | 1 | 1.08 | yes |
| 0 | 1 | 0 | yes |
| 1 | 1 | 1.08 | yes |
| 1 | 0 | 0 | yes |
| 0 | 0 | 0 | yes |

Clamp (enable low, data toggling): held, output range X -0.0000..0.0000 V

### fast_m40 (VDD 1.32 V)

| A | EN | X | ok |
|---|---|---|---|
| 0 | 0 | 0 | yes |
| 1 | 0 | 0 | yes |
| 1 | 1 | 1.32 | yes |
| 0 | 1 | 0 | yes |
| 1 | 1 | 1.32 | yes |
| 1 | 0 | 0 | yes |
| 0 | 0 | 0 | yes |

Clamp (enable low, data toggling): held, output range X -0.0000..0.0000 V

