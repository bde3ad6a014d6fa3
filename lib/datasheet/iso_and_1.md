# iso_and_1

Size 2.4 x 3.78 um = 9.072 um^2, SITE CoreSite.

| pin | direction | use | layers |
|---|---|---|---|
| A | INPUT | SIGNAL | Metal1 |
| EN | INPUT | SIGNAL | Metal1 |
| VDD | INOUT | POWER | Metal1 |
| VSS | INOUT | GROUND | Metal1 |
| X | OUTPUT | SIGNAL | Metal1 |
