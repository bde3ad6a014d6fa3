# Test case for tests/test_views.py.  a_lo's transition and x_hi's load sit exactly on the
# lsup_xc_1 table point index_1[3] = 0.2 ns, index_2[3] = 0.02 pF, so OpenSTA's delay for
# u_ls A->X must equal the table value without interpolation.
create_clock -name clk -period 10 [get_ports clk]
set_input_delay 1.0 -clock clk [get_ports {a_lo d rst_n}]
set_input_transition 0.2 [get_ports {a_lo d rst_n clk}]
set_output_delay 0.5 -clock clk [get_ports {x_hi q_hi}]
set_load 0.02 [get_ports {x_hi q_hi}]
