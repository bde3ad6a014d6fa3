.SUBCKT odd A X VDD VSS
MN0 X A VSS VSS nfet_01v8 m=1 w=420.00n l=130.00n ng=1
MP0 X A VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
.ENDS
