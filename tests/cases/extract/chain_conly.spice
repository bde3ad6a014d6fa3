* Hand-written, in the style of Magic's C-only extraction (extract all; ext2spice cthresh 0):
* two inverters A -> a_10_20# (AN) -> X; the substrate node is VSS.
X0 a_10_20# A VSS VSS sg13_lv_nmos ad=0.1p pd=1.5u as=0.1p ps=1.5u w=0.42u l=0.13u
X1 VDD A a_10_20# VDD sg13_lv_pmos ad=0.1p pd=1.7u as=0.1p ps=1.7u w=0.54u l=0.13u
X2 X a_10_20# VSS VSS sg13_lv_nmos ad=0.1p pd=1.5u as=0.1p ps=1.5u w=0.42u l=0.13u
X3 VDD a_10_20# X VDD sg13_lv_pmos ad=0.1p pd=1.7u as=0.1p ps=1.7u w=0.54u l=0.13u
C0 A a_10_20# 0.2f
C1 a_10_20# X 0.3f
C2 X A 0.05f
C3 VDD a_10_20# 0.25f
C4 VDD A 0.1f
C5 VDD VSS 0.5f
C6 a_10_20# VSS 2.0f **FLOATING
C7 A VSS 0.8f **FLOATING
C8 X VSS 1.0f **FLOATING
