// vb__inv_2: Y = !A
// Behavioural model (source).  Power pins with USE_POWER_PINS.
`timescale 1ns / 1ps
`default_nettype none

module vb__inv_2 (
    Y
    ,A
`ifdef USE_POWER_PINS
    ,VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input  A;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR, VPB;
    supply0 VGND, VNB;
`endif
    not g0 (Y, A);
endmodule
`default_nettype wire
