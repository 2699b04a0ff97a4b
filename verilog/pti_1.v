// vb__pti_1: positive ternary inverter, Y = 2 if A < 2 else 0
// Ternary levels on a 2-bit thermometer code (one wire per threshold):
//   A[1:0] / Y[1:0]   2'b00 = 0 (0 V)   2'b01 = 1 (0.9 V, VDD/2)   2'b11 = 2 (1.8 V, VDD)
//   A[0] = "above the low threshold", A[1] = "above the high threshold"; 2'b10 is not a
//   level: the output is 2'bxx for it (and for any x/z input bit).
// PTI: 0 -> 2, 1 -> 2, 2 -> 0, i.e. Y = {~A[1], ~A[1]} (switches at the high threshold).
// Behavioural model (source).  Power pins with USE_POWER_PINS.
`timescale 1ns / 1ps
`default_nettype none

module vb__pti_1 (
    Y
    ,A
`ifdef USE_POWER_PINS
    ,VPWR, VGND, VPB, VNB
`endif
);
    output [1:0] Y;
    input  [1:0] A;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR, VPB;
    supply0 VGND, VNB;
`endif
    assign Y = (A === 2'b00 || A === 2'b01 || A === 2'b11) ? {~A[1], ~A[1]} : 2'bxx;
    // timing: from lib/vibiasrings__tt_025C_1v80.lib by char/vtiming.py: each delay at the
    // tables' middle point (slew 0.08 ns, load 0.005 pF); STA reads the whole tables
    specify
        (A *> Y) = (0.07866, 2.53);
    endspecify
    // end of timing
endmodule
`default_nettype wire
