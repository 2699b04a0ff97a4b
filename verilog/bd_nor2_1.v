// vb__bd_nor2_1: Y = !(A | B), bulk-driven (the inputs drive the wells; 0.4 V supply).
// Behavioural model (source).  Power pins with USE_POWER_PINS: VGN and VGP are
// the gate-bias pins (nfet gates, pfet gates), held at VPWR and VGND.
`timescale 1ns / 1ps
`default_nettype none

module vb__bd_nor2_1 (
    Y
    ,A
    ,B
`ifdef USE_POWER_PINS
    ,VPWR, VGND, VGN, VGP
`endif
);
    output Y;
    input  A;
    input  B;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VGN, VGP;
`else
    supply1 VPWR, VGN;
    supply0 VGND, VGP;
`endif
    nor g0 (Y, A, B);
endmodule
`default_nettype wire
