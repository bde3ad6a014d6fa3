# Worst setup (max) and hold (min) slack of the finished block at each STA corner, loaded as
# final_report.tcl does (the flow's load_design, then the extracted SPEF).  Run through ORFS
# `make ... run RUN_SCRIPT=<this>`; prints "PINCH_SLACK <corner> max|min <group> <slack ns>".
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
if { [file exists $::env(RESULTS_DIR)/6_final.spef] } {
  read_spef $::env(RESULTS_DIR)/6_final.spef
}
set_propagated_clock [all_clocks]
foreach corner $::env(CORNERS) {
  foreach path_delay {max min} {
    sta::redirect_string_begin
    report_checks -path_delay $path_delay -corner $corner -format slack_only -digits 3
    set txt [sta::redirect_string_end]
    foreach line [split $txt "\n"] {
      if { [regexp {^(\S+)\s+(-?[0-9.]+)\s*$} $line -> group slack] } {
        puts "PINCH_SLACK $corner $path_delay $group $slack"
      }
    }
  }
}
