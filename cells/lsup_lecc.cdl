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
* Every device is at or above its model's minimum size (thin oxide W 0.15,
* L 0.13 um; thick oxide W 0.30 um, L 0.45 um nMOS / 0.40 um pMOS), which
* pinch-shift's netlist reader enforces.
* Why thin MN1/MN3/MN4/MN6: their gates see only VDDL; a thick nMOS carries
* about 1/500 of a thin one's current at 0.3 V gate drive.
* Why the cascodes MNC1/MNC3/MNC4/MNC6: without them the drains of those
* thin devices rise to about VDDH - Vt(hv) = 2.3-2.6 V, past the 1.6 V of
* their model card.  Each thin drain sits under a thick nMOS whose gate is
* VB, so it stays below VB - Vt(hv).
* Why VB comes from MPB1-MPB4: four diode-connected thick pMOS in series
* (W/L 0.30/4 um, the thick-oxide minimum W) from VDDH to VSS, tapped one
* diode above VSS: no thin device in the path and no supply but VDDH.  The
* stack's current is part of the cell's static power (reports/lsup_lecc.md);
* shorter or deeper stacks drew less but their DC point at ss -40 C fell to
* 0.3-0.7 V, where the cascodes starve.  MNB, a thick nMOS gate capacitor,
* holds VB against the Cgd kicks of the cascodes, which the stack's current
* is far too small to undo within a period.
* Layout note: L 4 um does not fit across a 3.78 um row; the double-height
* floorplan gives MPB1-4 columns of their own.
* Why the mirrors are 1:1 (MP1 = MP2, MP3 = MP4 = 0.30 um): MP2 and MP4
* cannot be narrower than the thick-oxide minimum, and a wider diode only
* adds C_P: the MP1/MP3 sweep of reports/lsup_lecc.md puts 0.30 um within
* 5 % of the smallest tau_p = C_P1/g_mp1 that converts at 0.3 V, ss -40 C.
* Why MN1/MN3/MN4/MN6 are 1.0 um and the input inverter 1.0/2.0 um: the
* pre-amplifier's current sets the delay (Eq. 7); at 0.3 V, ss, -40 C an
* early 0.3 um sizing took up to 42 us of the 10 kHz half period (50 us).
* Wider was tried in schematic runs of the study's benches (not kept in
* reports/): 2.0 um and a 2.0/4.0 um inverter gave tau_p 0.70 ns (1.25 ns
* here) and a min VDDL of 0.247 V at ss -40 C (0.255 V here), but with
* A high MN3 then drains the floating VR towards VSS, MN7 lets go of QB, and
* MN7's gate-drain coupling pulls QB 7 mV below VSS 200 us into the hold:
* not at rest where the bench judges thick oxide (typ leakage bench).  MN3/
* MN6 at 1.0 um with MN1/MN4 at 2.0 um held, but its min VDDL at ss -40 C
* rose to 0.273 V.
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
MP2 VR P1 VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=450.00n ng=1
MN2 P1 QB H2 VSS sg13_hv_nmos m=1 w=300.00n l=450.00n ng=1
MNC1 H2 VB H3 VSS sg13_hv_nmos m=1 w=300.00n l=450.00n ng=1
MN1 H3 A VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
MNC3 VR VB R1 VSS sg13_hv_nmos m=1 w=300.00n l=450.00n ng=1
MN3 R1 INB VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
MP3 P3 P3 VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=450.00n ng=1
MP4 VF P3 VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=450.00n ng=1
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
MPB1 BS1 BS1 VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=4.00u ng=1
MPB2 BS2 BS2 BS1 VDDH sg13_hv_pmos m=1 w=300.00n l=4.00u ng=1
MPB3 VB VB BS2 VDDH sg13_hv_pmos m=1 w=300.00n l=4.00u ng=1
MPB4 VSS VSS VB VDDH sg13_hv_pmos m=1 w=300.00n l=4.00u ng=1
MNB VSS VB VSS VSS sg13_hv_nmos m=1 w=2.00u l=2.00u ng=1
.ENDS
