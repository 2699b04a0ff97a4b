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
endmodule
`default_nettype wire
