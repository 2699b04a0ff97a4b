// vb__schmitt_buf_1: X = A, with hysteresis (not modelled)
// Behavioural model (source).  Power pins with USE_POWER_PINS.
`timescale 1ns / 1ps
`default_nettype none

module vb__schmitt_buf_1 (
    X
    ,A
`ifdef USE_POWER_PINS
    ,VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input  A;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR, VPB;
    supply0 VGND, VNB;
`endif
    buf g0 (X, A);
endmodule
`default_nettype wire
