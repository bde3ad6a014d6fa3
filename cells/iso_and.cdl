************************************************************************
* Library Name: pinch_shift
* Cell Name:    iso_and
* View Name:    schematic
* Isolation clamp on the VDD (1.2 V) domain: X = A AND EN, so X is held low
* while EN is low (a powered-down source on A cannot drive X).  NAND2
* (MN1/MN2 in series, MP1/MP2 in parallel) into an inverter (MN3/MP3),
* all thin oxide at L 0.13 um, widths that fit a single 3.78 um row (the
* kit's rows hold about 0.7 um nMOS and 1.1 um pMOS per finger).
* EN drives the bottom of the nMOS stack, so its own fall cuts the stack
* at the rail.  *.DRIVE lists the devices whose width scales with drive.
************************************************************************

.SUBCKT iso_and A EN X VDD VSS
*.PININFO A:I EN:I X:O VDD:B VSS:B
*.POWER VDD:1.2
*.GROUND VSS
*.RELATED A:VDD EN:VDD X:VDD
*.FUNCTION X=A&EN
*.KIND isolation EN
*.DRIVE MN3 MP3
MP1 NX A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP2 NX EN VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN1 NX A N1 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2 N1 EN VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3 X NX VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP3 X NX VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
