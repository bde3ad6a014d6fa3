************************************************************************
* Library Name: pinch_shift
* Cell Name:    lsup_xc_1
* View Name:    schematic
* TEST CASE: the cell spec of the fake lsup_xc_1 (cells/lsup_xc.cdl at drive 1);
* the views read pins, supplies, function and kind from it
************************************************************************

.SUBCKT lsup_xc_1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
*.POWER VDD:1.2 VDDH:3.3
*.GROUND VSS
*.RELATED A:VDD X:VDDH
*.FUNCTION X=A
*.KIND level_shifter LH
*.DRIVE MN3 MP3
MN0 AN A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 AN A VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MN1 QB A VSS VSS sg13_hv_nmos m=1 w=2.00u l=450.00n ng=1
MN2 Q AN VSS VSS sg13_hv_nmos m=1 w=2.00u l=450.00n ng=1
MP1 QB Q VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=450.00n ng=1
MP2 Q QB VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=450.00n ng=1
MN3 X QB VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP3 X QB VDDH VDDH sg13_hv_pmos m=1 w=1.00u l=450.00n ng=1
.ENDS
