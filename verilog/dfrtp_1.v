// vb__dfrtp_1: rising-edge D flip-flop, asynchronous active-low reset: Q = 0 while RESET_B is low
// Behavioural model (source).  Power pins with USE_POWER_PINS.
`timescale 1ns / 1ps
`default_nettype none

module vb__dfrtp_1 (
    Q
    ,D
    ,CLK
    ,RESET_B
`ifdef USE_POWER_PINS
    ,VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input  D;
    input  CLK;
    input  RESET_B;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR, VPB;
    supply0 VGND, VNB;
`endif
    reg q;
    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) q <= 1'b0;
        else          q <= D;
    assign Q = q;
    // timing: from lib/vibiasrings__tt_025C_1v80.lib by char/vtiming.py: each delay at the
    // tables' middle point (slew 0.08 ns, load 0.005 pF); STA reads the whole tables
    specify
        (posedge CLK => (Q +: D)) = (0.3946, 0.3098);
        (negedge RESET_B => (Q +: RESET_B)) = (0.3384, 0.3384);
        $setuphold(posedge CLK, posedge D, -0.01456, 0.0879);
        $setuphold(posedge CLK, negedge D, 0.1265, -0.01848);
        $recrem(posedge RESET_B, posedge CLK, -0.07391, 0.1137);
    endspecify
    // end of timing
endmodule
`default_nettype wire
