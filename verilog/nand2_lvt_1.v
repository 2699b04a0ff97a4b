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
endmodule
`default_nettype wire
