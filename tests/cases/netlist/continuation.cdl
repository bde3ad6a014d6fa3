* continuation lines and lower-case keywords, as some netlisters write them
.subckt inv A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 X A VSS VSS sg13_lv_nmos
+ m=1 w=420.00n l=130.00n ng=1
MP0 X A VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
.ends
