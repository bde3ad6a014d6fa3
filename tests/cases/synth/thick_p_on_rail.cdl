* TEST CASE: an inverter whose pMOS is thick oxide on the row's own VDD rail.  No region holds
* a thick pMOS in the kit row's VDD band (its pSD band and NWell belong to thin oxide), so the
* floorplan must refuse the cell, naming MP1.  Used by tests/test_synth.py.
.SUBCKT thick_p_on_rail A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
*.POWER VDD:1.2
*.GROUND VSS
*.RELATED A:VDD X:VDD
*.FUNCTION X=!A
*.KIND plain
MN1 X A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1 X A VDD VDD sg13_hv_pmos m=1 w=1.00u l=450.00n ng=1
.ENDS
