# pinch-shift block power plan (PDN_TCL, run at the flow's 2_3 pdn step).
# Platform VDD/VSS grid (copied from the ihp-sg13g2 platform pdn.tcl, nets pinned to VDD/VSS)
# plus the level shifters' high supply VDDH:
#   * a TopMetal1/TopMetal2 core ring carrying VDD, VSS and VDDH (block pins on the ring),
#   * VDD/VSS Metal1 rails tied to the ring at the core edges (no straps over the cells),
#   * TopMetal1 vertical VDDH straps (TopVia1 onto Metal5 only: nothing below Metal5 inside),
#   * Metal5 horizontal VDDH stripes, one per double row (pitch 7.56), centred on the y of
#     the double-height cell's Metal3 VDDH pin when the cell sits at R0 on an even row.
# The Metal3 pins are tied to the Metal5 stripes after detailed placement by vddh_connect.tcl.
# VDDH is never put on Metal1: the followpins rails are restricted to VDD/VSS.
source $::env(BLOCK_DIR)/vddh_util.tcl

# global_connect skips dont_touch instances (ODB-0383): lift it on the level shifters meanwhile
set dt_insts [dont_touch_lift]
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -pin_pattern {^VDDPE$}
add_global_connection -net {VDD} -pin_pattern {^VDDCE$}
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -pin_pattern {^VSSE$}
add_global_connection -net {VDDH} -pin_pattern {^VDDH$} -power
global_connect
dont_touch_restore $dt_insts

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power {VDDH}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -nets {VDD VSS VDDH}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring -nets {VDD VSS}
# The platform's TopMetal1/TopMetal2 VDD/VSS straps drop Metal1-to-TopMetal1 via stacks onto
# the rails inside the core before placement; a cell with its own Metal2 next to a rail
# (lsup_xc_1 has) placed under a strap is shorted by them.  So by default the rails reach
# the supplies only through the ring at both core edges (enough for a small block);
# PINCH_CORE_STRAPS=1 restores the platform straps for cells that keep Metal2..Metal5 clear
# of the rails.
if { [info exists ::env(PINCH_CORE_STRAPS)] && $::env(PINCH_CORE_STRAPS) } {
  add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {13.600} \
    -extend_to_core_ring -nets {VDD VSS}
  add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {75.6} -offset {13.600} \
    -extend_to_core_ring -nets {VDD VSS}
}

# VDDH
set vddh [vddh_stripe_geometry]
lassign $vddh m5_offset m5_width
puts "VDDH: Metal5 stripes width $m5_width offset $m5_offset pitch 7.56 (from the cell's VDDH pin)"
add_pdn_stripe -grid {grid} -layer {Metal5} -width $m5_width -pitch {7.56} -offset $m5_offset \
  -extend_to_core_ring -nets {VDDH}
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {37.8} \
  -offset $::env(VDDH_TM1_OFFSET) -extend_to_core_ring -nets {VDDH}

add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
add_pdn_connect -grid {grid} -layers {Metal5 TopMetal1}
# (the flow's scripts/pdn.tcl runs pdngen after sourcing this file)
