* Hand-written, in the style of Magic's R+C extraction (extresist; ext2spice extresist on) of
* chain_conly.spice, with the faults of Magic issue #550 as seen on lsup_xc_1:
* - a_10_20# is split and killed: its substrate C (2.0 fF) is gone and its couplings to A, X
*   and VDD are grounded on its nodes (0.75 fF in all);
* - X is split but keeps its name: all its C (1.35 fF) is grounded on its nodes, and its
*   coupling to A is written again as a coupling.
X0 a_10_20.t0 A VSS VSS sg13_lv_nmos ad=0.1p pd=1.5u as=0.1p ps=1.5u w=0.42u l=0.13u
X1 VDD A a_10_20.t1 VDD sg13_lv_pmos ad=0.1p pd=1.7u as=0.1p ps=1.7u w=0.54u l=0.13u
X2 X.t0 a_10_20.t2 VSS VSS sg13_lv_nmos ad=0.1p pd=1.5u as=0.1p ps=1.5u w=0.42u l=0.13u
X3 VDD a_10_20.t3 X.t1 VDD sg13_lv_pmos ad=0.1p pd=1.7u as=0.1p ps=1.7u w=0.54u l=0.13u
C0 X A 0.05f
C1 VDD A 0.1f
C2 VDD VSS 0.5f
R0 a_10_20.t0 a_10_20.n0 20.5
R1 a_10_20.n0 a_10_20.t1 12.0
R2 a_10_20.n0 a_10_20.t2 14.0
R3 a_10_20.n0 a_10_20.t3 9.0
R4 X.t0 X 8.0
R5 X X.t1 10.0
C3 A VSS 0.8f
C4 a_10_20.t0 VSS 0.15f
C5 a_10_20.t1 VSS 0.15f
C6 a_10_20.n0 VSS 0.3f
C7 a_10_20.t2 VSS 0.1f
C8 a_10_20.t3 VSS 0.05f
C9 X.t0 VSS 0.4f
C10 X.t1 VSS 0.5f
C11 X VSS 0.45f
