# Tie every level shifter's Metal3 VDDH pin to the VDDH Metal5 stripe of its double row.
# Run after detailed placement (POST_DETAIL_PLACE_TCL).  The cells have symmetric VSS/VDD/VSS
# rails, so dpl may pick R0 or MX on an even (R0) row; MX is turned back to R0 (R180 to MY)
# in the same footprint so that the pin lies under the stripe.  The cells are then FIRM so
# that the later legalisations (CTS, global route repair) do not move them.
source $::env(BLOCK_DIR)/vddh_util.tcl

set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set masters [vddh_masters]
set row_y [ls_row_base]
set h2 [expr round(7.56 * $dbu)]
set dt_insts [dont_touch_lift]
set n 0
set flipped 0
foreach inst [$block getInsts] {
  if { [lsearch -exact $masters [$inst getMaster]] < 0 } { continue }
  incr n
  set bb [$inst getBBox]
  set x [$bb xMin]; set y [$bb yMin]
  set o [$inst getOrient]
  if { $o eq "MX" || $o eq "R180" } {
    $inst setOrient [expr { $o eq "MX" ? "R0" : "MY" }]
    $inst setLocation $x $y
    set bb [$inst getBBox]
    if { [$bb xMin] != $x || [$bb yMin] != $y } {
      utl::error FLW 910 "[$inst getName]: flip moved the cell"
    }
    incr flipped
  }
  if { ($y - $row_y) % $h2 != 0 } {
    utl::error FLW 911 "[$inst getName] at y=[expr double($y)/$dbu] is not on an even (R0) row"
  }
  $inst setPlacementStatus FIRM
}
dont_touch_restore $dt_insts
puts "VDDH: $n level shifters ($flipped turned from MX/R180), now FIRM"

# pdngen ignores CORE masters in instance grids (PDN-1041), so the via stacks are drawn here:
# over the overlap of the pin and the stripe, a Metal4 plate with Via3 and Via4 cuts.
set tech [ord::get_db_tech]
set v3 [$tech findVia Via3_XX]
set v4 [$tech findVia Via4_XX]
set m4 [$tech findLayer Metal4]
set vnet [$block findNet VDDH]
if { $vnet == "NULL" } { utl::error FLW 914 "no VDDH net (pdn.tcl not run?)" }
# stripe y range from the Metal5 VDDH stripes already in the database
set stripes {}
foreach sw [$vnet getSWires] {
  foreach w [$sw getWires] {
    if { [$w isVia] } { continue }
    if { [[$w getTechLayer] getName] ne "Metal5" } { continue }
    lappend stripes [list [$w xMin] [$w yMin] [$w xMax] [$w yMax]]
  }
}
if { ![llength $stripes] } { utl::error FLW 915 "no Metal5 VDDH stripes" }
set sw [odb::dbSWire_create $vnet ROUTED]
set pitch [expr round(0.60 * $dbu)]
set inset [expr round(0.30 * $dbu)]
set m4_inset [expr round(0.12 * $dbu)]
set nvia 0
foreach inst [$block getInsts] {
  if { [lsearch -exact $masters [$inst getMaster]] < 0 } { continue }
  set it [$inst findITerm VDDH]
  if { [$it getNet] != $vnet } { utl::error FLW 912 "[$inst getName]/VDDH is not on net VDDH" }
  set done 0
  foreach lg [$it getGeometries] {
    lassign $lg glayer g
    if { [$glayer getName] ne "Metal3" } { continue }
    foreach s $stripes {
      lassign $s sx0 sy0 sx1 sy1
      set x0 [expr max([$g xMin], $sx0)]; set x1 [expr min([$g xMax], $sx1)]
      set y0 [expr max([$g yMin], $sy0)]; set y1 [expr min([$g yMax], $sy1)]
      if { $x1 - $x0 < 2 * $inset || $y1 - $y0 < round(0.29 * $dbu) } { continue }
      set yc [expr ($y0 + $y1) / 2]
      # Metal4 plate (min area) over the overlap, held off the cell edges
      odb::dbSBox_create $sw $m4 [expr $x0 + $m4_inset] [expr $yc - round(0.2 * $dbu)] \
        [expr $x1 - $m4_inset] [expr $yc + round(0.2 * $dbu)] STRIPE
      set span [expr $x1 - $x0 - 2 * $inset]
      set k [expr $span / $pitch + 1]
      set xs [expr $x0 + $inset + ($span - ($k - 1) * $pitch) / 2]
      for { set i 0 } { $i < $k } { incr i } {
        set xc [expr $xs + $i * $pitch]
        odb::dbSBox_create $sw $v3 $xc $yc STRIPE
        odb::dbSBox_create $sw $v4 $xc $yc STRIPE
        incr nvia
      }
      set done 1
      break
    }
    if { $done } { break }
  }
  if { !$done } { utl::error FLW 913 "[$inst getName]: VDDH pin does not overlap a Metal5 VDDH stripe" }
}
puts "VDDH: $n level-shifter VDDH pins tied to the Metal5 stripes with $nvia Via3+Via4 stacks"
