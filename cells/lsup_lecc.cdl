************************************************************************
* Library Name: pinch_shift
* Cell Name:    lsup_lecc
* View Name:    schematic
* LECC level up-shifter (Matsuzuka et al., IEEE TCAS-I 64(8) 2017, Fig. 2),
* re-sized for SG13G2, A on VDD (VDDL, 0.3-1.2 V) into X on VDDH (3.3 V).
* Device names are the paper's: input inverter (MNA/MPA) makes INB;
* HLECC MN1 (A) + MN2 (QB) drives mirror MP1-MP2 into VR, MN3 (INB) holds VR
* low; LLECC MN4 (INB) + MN5 (Q) drives mirror MP3-MP4 into VF, MN6 (A)
* holds VF low; latch MN7 (VR) / MN8 (VF) with MP5+MP7 and MP6+MP8 pull-ups
* gives QB and Q; output inverter MNX/MPX makes X from QB.
* Why thin MN1/MN3/MN4/MN6: their gates see only VDDL; a thick nMOS carries
* about 1/500 of a thin one's current at 0.3 V gate drive.
* Why the cascodes MNC1/MNC3/MNC4/MNC6: without them the drains of those
* thin devices rise to about VDDH - Vt(hv) = 2.3-2.6 V, past the 1.6 V of
* their model card.  Each thin drain sits under a thick nMOS whose gate is
* VB, so it stays below VB - Vt(hv), about 0.8-1.0 V at every corner.
* Why VB comes from MPB1-MPB4: four diode-connected thick pMOS in series
* (W/L 0.15/4 um) from VDDH to VSS, tapped one diode above VSS: VB 1.16-
* 1.33 V over the corners (DC), no thin device in the path and no supply but
* VDDH.  It draws 0.1 nA at typ (0.24 nA at 125 C and at ff -40 C, 0.2 pA
* at ss -40 C): 0.33 nW of the cell's 0.77 nW static power at typ, the price
* of a bias that stays put; shorter or deeper stacks drew less but their DC
* point at ss -40 C fell to 0.3-0.7 V, where the cascodes starve.  MNB, a
* thick nMOS gate capacitor, holds VB against the Cgd kicks of the cascodes,
* which the stack's current is far too small to undo within a period.
* Layout note: L 4 um does not fit across a 3.78 um row; the floorplan must
* give MPB1-4 a region of their own (issue 7).
* Why the mirrors are 2:1 (MP1 0.30, MP2 0.15 um): MN3/MN6, as wide as
* MN1/MN4, then beat the mirrored current twice over while the input
* inverter is still switching (an early sizing with a 1:1 mirror and
* MN3/MN6 a third of MN1/MN4 let the LLECC re-fire and the latch fight
* itself at ss -40 C).  tau_p = C_P1/g_mp1 is flat around this size: the
* MP1/MP3 sweep puts 0.30 um within 3 % of its smallest (reports/
* lsup_lecc.md).
* Why MN1/MN3/MN4/MN6 are 1.0 um and the input inverter 1.0/2.0 um: the
* pre-amplifier's current sets the delay (Eq. 7); at 0.3 V, ss, -40 C an
* early 0.3 um sizing took up to 42 us of the 10 kHz half period (50 us),
* 1.0 um takes 6-11 us.
* X follows A.  *.DRIVE lists the devices whose width scales with drive.
************************************************************************

.SUBCKT lsup_lecc A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
*.POWER VDD:1.2 VDDH:3.3
*.GROUND VSS
*.RELATED A:VDD X:VDDH
*.FUNCTION X=A
*.KIND level_shifter LH
*.DRIVE MNX MPX
MPA INB A VDD VDD sg13_lv_pmos m=1 w=2.00u l=130.00n ng=1
MNA INB A VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
MP1 P1 P1 VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=450.00n ng=1
MP2 VR P1 VDDH VDDH sg13_hv_pmos m=1 w=150.00n l=450.00n ng=1
MN2 P1 QB H2 VSS sg13_hv_nmos m=1 w=300.00n l=450.00n ng=1
MNC1 H2 VB H3 VSS sg13_hv_nmos m=1 w=300.00n l=450.00n ng=1
MN1 H3 A VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
MNC3 VR VB R1 VSS sg13_hv_nmos m=1 w=300.00n l=450.00n ng=1
MN3 R1 INB VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
MP3 P3 P3 VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=450.00n ng=1
MP4 VF P3 VDDH VDDH sg13_hv_pmos m=1 w=150.00n l=450.00n ng=1
MN5 P3 Q L2 VSS sg13_hv_nmos m=1 w=300.00n l=450.00n ng=1
MNC4 L2 VB L3 VSS sg13_hv_nmos m=1 w=300.00n l=450.00n ng=1
MN4 L3 INB VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
MNC6 VF VB F1 VSS sg13_hv_nmos m=1 w=300.00n l=450.00n ng=1
MN6 F1 A VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
MN7 QB VR VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MN8 Q VF VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP5 QB Q M5 VDDH sg13_hv_pmos m=1 w=300.00n l=450.00n ng=1
MP7 M5 VR VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=450.00n ng=1
MP6 Q QB M6 VDDH sg13_hv_pmos m=1 w=300.00n l=450.00n ng=1
MP8 M6 VF VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=450.00n ng=1
MNX X QB VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MPX X QB VDDH VDDH sg13_hv_pmos m=1 w=1.00u l=450.00n ng=1
MPB1 BS1 BS1 VDDH VDDH sg13_hv_pmos m=1 w=150.00n l=4.00u ng=1
MPB2 BS2 BS2 BS1 VDDH sg13_hv_pmos m=1 w=150.00n l=4.00u ng=1
MPB3 VB VB BS2 VDDH sg13_hv_pmos m=1 w=150.00n l=4.00u ng=1
MPB4 VSS VSS VB VDDH sg13_hv_pmos m=1 w=150.00n l=4.00u ng=1
MNB VSS VB VSS VSS sg13_hv_nmos m=1 w=2.00u l=2.00u ng=1
.ENDS
