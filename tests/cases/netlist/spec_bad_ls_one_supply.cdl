* TEST CASE (bad cell spec): a level shifter whose input and output share VDD
.SUBCKT ls A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
*.POWER VDD:1.2 VDDH:3.3
*.GROUND VSS
*.RELATED A:VDD X:VDD
*.FUNCTION X=!A
*.KIND level_shifter LH
MN0 X A VSS VSS sg13_hv_nmos m=1 w=420.00n l=450.00n ng=1
MP0 X A VDDH VDDH sg13_hv_pmos m=1 w=420.00n l=450.00n ng=1
MP1 VDD VDD VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
.ENDS
