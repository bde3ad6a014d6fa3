# pinch-shift block: 1.2 V logic at 50 MHz; the level shifters are slow (VDDH 3.3 V outputs).
# Every value here is stated in spec.toml; tests/test_block_spec.py loads this file in openroad
# and compares what it applies with the spec.  Keep `set clk_period` a plain number: ORFS reads
# it with sed for ABC_CLOCK_PERIOD_IN_PS.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay  2.0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 2.0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]

# on-chip variation on top of the corner Liberty; nets wider (one nominal RC corner)
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.90
set_timing_derate -late  -net_delay  1.10

# lsup_xc_1's tables end at 1 ns input transition and 0.08 pF load
set_max_transition  1.0  [current_design]
set_max_capacitance 0.08 [current_design]
