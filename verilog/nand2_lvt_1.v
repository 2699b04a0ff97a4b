// vb__nand2_lvt_1: Y = !(A & B) (lvt devices)
// Behavioural model (source).  Power pins with USE_POWER_PINS.
`timescale 1ns / 1ps
`default_nettype none

module vb__nand2_lvt_1 (
    Y
    ,A
    ,B
`ifdef USE_POWER_PINS
    ,VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input  A;
    input  B;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR, VPB;
    supply0 VGND, VNB;
`endif
    nand g0 (Y, A, B);
    // timing: from lib/vibiasrings__tt_025C_1v80.lib by char/vtiming.py: each delay at the
    // tables' middle point (slew 0.08 ns, load 0.005 pF); STA reads the whole tables
    specify
        (A -=> Y) = (0.5407, 0.04993);
        (B -=> Y) = (0.2497, 0.0364);
    endspecify
    // end of timing
endmodule
`default_nettype wire
