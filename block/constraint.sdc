# pinch-shift block: 1.2 V logic at 50 MHz; the level shifters are slow (VDDH 3.3 V outputs).
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay  2.0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 2.0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
