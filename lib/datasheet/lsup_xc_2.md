# lsup_xc_2

Size 8.16 x 7.56 um = 61.6896 um^2, SITE pinchSite2H.

| pin | direction | use | layers |
|---|---|---|---|
| A | INPUT | SIGNAL | Metal1, Metal2 |
| VDD | INOUT | POWER | Metal1 |
| VDDH | INOUT | POWER | Metal3 |
| VSS | INOUT | GROUND | Metal1 |
| X | OUTPUT | SIGNAL | Metal1 |
