.SUBCKT broken A X VDD VSS
MN0 X A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
