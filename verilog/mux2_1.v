// vb__mux2_1: X = S ? A1 : A0
// Behavioural model (source).  Power pins with USE_POWER_PINS.
`timescale 1ns / 1ps
`default_nettype none

module vb__mux2_1 (
    X
    ,A0
    ,A1
    ,S
`ifdef USE_POWER_PINS
    ,VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input  A0;
    input  A1;
    input  S;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR, VPB;
    supply0 VGND, VNB;
`endif
    assign X = S ? A1 : A0;
endmodule
`default_nettype wire
