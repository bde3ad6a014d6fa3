# Helpers shared by pdn.tcl and vddh_connect.tcl.
# LS_CELLS: masters with a VDDH pin (double height, SITE pinchSite2H).

proc vddh_masters { } {
  set out {}
  foreach name $::env(LS_CELLS) {
    set m [[ord::get_db] findMaster $name]
    if { $m == "NULL" } { utl::error FLW 901 "level-shifter master $name not loaded" }
    lappend out $m
  }
  return $out
}

# Metal3 VDDH pin box of a master in its own (R0) coordinates, in DBU: {xl yl xh yh}
proc vddh_pin_box { master } {
  set mt [$master findMTerm VDDH]
  if { $mt == "NULL" } { utl::error FLW 902 "[$master getName] has no VDDH pin" }
  set yl 1e12; set yh -1e12; set xl 1e12; set xh -1e12
  foreach mp [$mt getMPins] {
    foreach b [$mp getGeometry] {
      if { [[$b getTechLayer] getName] ne "Metal3" } { continue }
      set yl [expr min($yl, [$b yMin])]; set yh [expr max($yh, [$b yMax])]
      set xl [expr min($xl, [$b xMin])]; set xh [expr max($xh, [$b xMax])]
    }
  }
  if { $yh < $yl } { utl::error FLW 903 "[$master getName] VDDH has no Metal3 shape" }
  return [list $xl $yl $xh $yh]
}

# Metal5 stripe {offset width} in microns relative to the core's lower edge.
# Every master must put its VDDH pin at the same height.
proc vddh_stripe_geometry { } {
  set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
  set centre ""
  set h 0
  foreach m [vddh_masters] {
    lassign [vddh_pin_box $m] xl yl xh yh
    set c [expr ($yl + $yh) / 2]
    if { $centre ne "" && $c != $centre } {
      utl::error FLW 904 "level shifters disagree on the VDDH pin height"
    }
    set centre $c
    set h [expr max($h, $yh - $yl)]
  }
  # Metal5 must hold a TopVia1 (0.42 cut + 0.1 enclosure): at least 0.62 um
  set w [expr max(0.8, min(2.0, double($h) / $dbu))]
  # the VDD/VSS via stacks (Metal1 rails up to TopMetal1) put Metal5 pads on the rails at
  # 0, 3.78 and 7.56: the VDDH stripe must keep clear of them
  set c_um [expr double($centre) / $dbu]
  foreach rail {0.0 3.78 7.56} {
    if { abs($c_um - $rail) - $w / 2.0 < 0.6 } {
      utl::error FLW 905 "VDDH pin centre y=$c_um is too close to the rail at $rail for a Metal5 stripe of width $w (keep the pin centre >= [expr $w / 2.0 + 0.6] um from 0, 3.78 and 7.56)"
    }
  }
  if { double($h) / $dbu < 0.29 } {
    utl::error FLW 906 "VDDH Metal3 pin is [expr double($h) / $dbu] um tall: at least 0.29 um is needed for Via3"
  }
  set row_y [ls_row_base]
  set core_y [[[ord::get_db_block] getCoreArea] yMin]
  # pdngen places the stripe centre at core yMin + offset (checked in 26Q2)
  set off [expr (double($row_y - $core_y) + $centre) / $dbu]
  return [list [format %.3f $off] [format %.3f $w]]
}

# y (DBU) of the lowest row of the level shifters' own site (their double rows)
proc ls_row_base { } {
  set site [[lindex [vddh_masters] 0] getSite]
  set y ""
  foreach r [[ord::get_db_block] getRows] {
    if { [[$r getSite] getName] ne [$site getName] } { continue }
    set ry [lindex [$r getOrigin] 1]
    if { $y eq "" || $ry < $y } { set y $ry }
  }
  if { $y eq "" } {
    # no hybrid rows: use the lowest R0 row of the core site
    foreach r [[ord::get_db_block] getRows] {
      if { [$r getOrient] ne "R0" } { continue }
      set ry [lindex [$r getOrigin] 1]
      if { $y eq "" || $ry < $y } { set y $ry }
    }
  }
  return $y
}

# clear dont_touch on every instance that has it; returns them for dont_touch_restore
proc dont_touch_lift { } {
  set out {}
  foreach i [[ord::get_db_block] getInsts] {
    if { [$i isDoNotTouch] } { $i setDoNotTouch 0; lappend out $i }
  }
  return $out
}
proc dont_touch_restore { insts } {
  foreach i $insts { $i setDoNotTouch 1 }
}
