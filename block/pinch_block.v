// pinch-shift test block: a few kit flops and gates in the 1.2 V (VDD) domain feeding
// double-height level shifters lsup_xc_1 whose X outputs (VDDH domain, 3.3 V) go straight to
// block outputs.  X is never fed into a thin-oxide kit gate (3.3 V on a 1.5 V gate oxide).
module pinch_block (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       en,
  input  wire [3:0] d,
  output wire [3:0] q_h,   // level-shifted (VDDH) copies of the register
  output wire       par    // low-voltage parity of the register
);
  reg [3:0] r;
  always @(posedge clk or negedge rst_n)
    if (!rst_n)  r <= 4'b0;
    else if (en) r <= r + d;

  assign par = ^r;

  lsup_xc_1 u_ls0 (.A(r[0]), .X(q_h[0]));
  lsup_xc_1 u_ls1 (.A(r[1]), .X(q_h[1]));
  lsup_xc_1 u_ls2 (.A(r[2]), .X(q_h[2]));
  lsup_xc_1 u_ls3 (.A(r[3]), .X(q_h[3]));
endmodule
