// pinch-shift level shifters: behavioural models.
// specify delays from pinch_shift_typ_1p2V_3p3V_25C.lib:
// cell_rise/cell_fall at the middle table point.
`timescale 1ns/1ps
`celldefine
module lsup_xc_1 (
    input  A,
    output X
`ifdef USE_POWER_PINS
    ,
    inout  VDD,
    inout  VDDH,
    inout  VSS
`endif
);
    buf (X, A);
    // delays: typ Liberty cell_rise/cell_fall at input transition 0.15 ns, load 0.012 pF
    specify
        (A => X) = (0.554, 0.871);
    endspecify
endmodule
`endcelldefine
