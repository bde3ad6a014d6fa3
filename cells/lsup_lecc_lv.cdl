************************************************************************
* Library Name: pinch_shift
* Cell Name:    lsup_lecc_lv
* View Name:    schematic
* All-thin-oxide LECC level up-shifter for VDDH = 1.2 V: the topology of
* lsup_lecc (Matsuzuka et al. 2017, Fig. 2; the variant the paper measured
* with only 1.8 V devices, its Fig. 20), every device sg13_lv at L 0.13 um.
* A on VDD (VDDL) into X on VDDH (1.2 V).  Names as in lsup_lecc: input
* inverter MNA/MPA (INB); HLECC MN1 (A) + MN2 (QB), mirror MP1-MP2 into VR,
* MN3 (INB) holds VR low; LLECC MN4 (INB) + MN5 (Q), mirror MP3-MP4 into
* VF, MN6 (A) holds VF low; latch MN7/MN8 with MP5+MP7, MP6+MP8; output
* inverter MNX/MPX.
* Why no cascodes and no bias: no node swings past VDDH = 1.2-1.32 V, inside
* the 1.6 V of the thin-oxide model card.
* Sizes follow lsup_lecc (pre-amplifier 1.0 um for current at 0.3 V) but
* for the mirrors: MP1 = MP2 = MP3 = MP4 = 0.15 um, the kit's minimum.  With
* thin-oxide diodes tau_p = C_P1/g_mp1 grows with MP1 from the minimum up,
* and the 1:1 mirror still loses to MN3/MN6 while the input inverter
* switches, at every corner (reports/lsup_lecc_lv.md, MP1/MP3 sweep).
* X follows A.  *.DRIVE lists the devices whose width scales with drive.
************************************************************************

.SUBCKT lsup_lecc_lv A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
*.POWER VDD:1.2 VDDH:1.2
*.GROUND VSS
*.RELATED A:VDD X:VDDH
*.FUNCTION X=A
*.KIND level_shifter LH
*.DRIVE MNX MPX
MPA INB A VDD VDD sg13_lv_pmos m=1 w=2.00u l=130.00n ng=1
MNA INB A VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
MP1 P1 P1 VDDH VDDH sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MP2 VR P1 VDDH VDDH sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MN2 P1 QB H3 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN1 H3 A VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
MN3 VR INB VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
MP3 P3 P3 VDDH VDDH sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MP4 VF P3 VDDH VDDH sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MN5 P3 Q L3 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN4 L3 INB VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
MN6 VF A VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
MN7 QB VR VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN8 Q VF VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP5 QB Q M5 VDDH sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP7 M5 VR VDDH VDDH sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP6 Q QB M6 VDDH sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP8 M6 VF VDDH VDDH sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNX X QB VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPX X QB VDDH VDDH sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
.ENDS
