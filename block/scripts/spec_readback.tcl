# What the flow applies, for tests/test_block_spec.py to compare with block/spec.toml.
# Run through ORFS (`make -f $FLOW_HOME/Makefile <run_block.py's variables> run
# RUN_SCRIPT=<this>`) so the environment is the one every stage sees.  The design is loaded by
# the flow's own load_design (read_liberty.tcl per CORNERS, LEFs, netlist, read_sdc, setRC),
# on $PINCH_NETLIST (pinch_block.v mapped to kit cells); tab-separated lines go to
# $PINCH_READBACK, the last one "end".
set out [open $::env(PINCH_READBACK) w]
# line-buffered: what was resolved before an error still reaches the file
fconfigure $out -buffering line
proc emit { args } {
  global out
  puts $out [join $args "\t"]
}

foreach var {CORNERS TYP_LIB_FILES SLOW_LIB_FILES FAST_LIB_FILES LIB_FILES SDC_FILE
  ABC_CLOCK_PERIOD_IN_PS RCX_RULES LAYER_PARASITICS_FILE PLATFORM_DIR SCRIPTS_DIR} {
  emit env $var [expr { [info exists ::env($var)] ? $::env($var) : "" }]
}

source $::env(SCRIPTS_DIR)/load.tcl
file copy -force $::env(PINCH_NETLIST) $::env(RESULTS_DIR)/pinch_spec.v
file copy -force $::env(SDC_FILE) $::env(RESULTS_DIR)/pinch_spec.sdc
load_design pinch_spec.v pinch_spec.sdc

# the constraints as OpenSTA holds them (10 digits: the test's tolerance is 1e-6 relative)
set applied $::env(RESULTS_DIR)/pinch_spec_applied.sdc
write_sdc -digits 10 $applied
emit applied_sdc $applied
foreach p [get_ports *] {
  emit port [get_name $p] [get_property $p direction]
}
foreach l [get_libs *] {
  emit lib [get_name $l] [get_property $l filename]
}

# per corner: wire RC (SI units) and the P/V/T the delay calculator uses for a level shifter
# and a kit flop (the operating conditions of the Liberty read at that corner)
set ls [lindex [get_cells -filter "ref_name == lsup_xc_1"] 0]
set ff [lindex [get_cells -filter "ref_name =~ sg13g2_dfrbp*"] 0]
foreach s [get_scenes] {
  set sc [sta::find_scene $s]
  emit scene $s
  emit rc $s [est::wire_signal_resistance $sc] [est::wire_signal_capacitance $sc] \
    [est::wire_clk_resistance $sc] [est::wire_clk_capacitance $sc]
  foreach {what inst from to} [list ls $ls A X kit $ff CLK Q] {
    sta::redirect_string_begin
    report_dcalc -corner $s -from [get_name $inst]/$from -to [get_name $inst]/$to
    set txt [sta::redirect_string_end]
    if { [regexp {P = (\S+) V = (\S+) T = (\S+)} $txt -> p v t] } {
      emit pvt $s $what [get_property $inst ref_name] $p $v $t
    }
  }
}
emit end
close $out
