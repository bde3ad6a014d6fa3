// Test case for tests/test_views.py: OpenSTA times paths through lsup_xc_1.
// Path 1: input port a_lo -> u_ls (lsup_xc_1) -> output port x_hi.
// Path 2: kit flop u_ff (sg13g2_dfrbp_1) -> u_ls2 (lsup_xc_1) -> output port q_hi.
module sta_top (clk, rst_n, a_lo, d, x_hi, q_hi);
  input clk, rst_n, a_lo, d;
  output x_hi, q_hi;
  wire q_lo, q_lo_n;
  lsup_xc_1 u_ls (.A(a_lo), .X(x_hi));
  sg13g2_dfrbp_1 u_ff (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q_lo), .Q_N(q_lo_n));
  lsup_xc_1 u_ls2 (.A(q_lo), .X(q_hi));
endmodule
