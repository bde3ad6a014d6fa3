* TEST CASE: lsup_xc with one more thick-oxide inverter on its output (X2 = !X), the netlist the
* old fixed-template placer found 0 legal placements for (issue 7).  Used by tests/test_synth.py.
.SUBCKT xc_extra_inv A X X2 VDD VDDH VSS
*.PININFO A:I X:O X2:O VDD:B VDDH:B VSS:B
*.POWER VDD:1.2 VDDH:3.3
*.GROUND VSS
*.RELATED A:VDD X:VDDH X2:VDDH
*.FUNCTION X=A
*.FUNCTION X2=!A
*.KIND level_shifter LH
MN0 AN A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 AN A VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MN1 QB A VSS VSS sg13_hv_nmos m=1 w=2.00u l=450.00n ng=1
MN2 Q AN VSS VSS sg13_hv_nmos m=1 w=2.00u l=450.00n ng=1
MP1 QB Q VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=450.00n ng=1
MP2 Q QB VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=450.00n ng=1
MN3 X QB VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP3 X QB VDDH VDDH sg13_hv_pmos m=1 w=1.00u l=450.00n ng=1
MN4 X2 X VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP4 X2 X VDDH VDDH sg13_hv_pmos m=1 w=1.00u l=450.00n ng=1
.ENDS
