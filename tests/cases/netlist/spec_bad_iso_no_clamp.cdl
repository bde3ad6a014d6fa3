* TEST CASE (bad cell spec): EN=0 does not clamp X=A|EN
.SUBCKT and_iso A EN X VDD VSS
*.PININFO A:I EN:I X:O VDD:B VSS:B
*.POWER VDD:1.2
*.GROUND VSS
*.RELATED A:VDD EN:VDD X:VDD
*.FUNCTION X=A|EN
*.KIND isolation EN
*.DRIVE MN2 MP2
MN0 N1 A NM VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN1 NM EN VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 N1 A VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP1 N1 EN VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN2 X N1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP2 X N1 VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
.ENDS
