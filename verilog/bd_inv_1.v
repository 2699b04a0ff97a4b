// vb__bd_inv_1: Y = !A, bulk-driven (the inputs drive the wells; 0.4 V supply).
// Behavioural model (source).  Power pins with USE_POWER_PINS: VGN and VGP are
// the gate-bias pins (nfet gates, pfet gates), held at VPWR and VGND.
`timescale 1ns / 1ps
`default_nettype none

module vb__bd_inv_1 (
    Y
    ,A
`ifdef USE_POWER_PINS
    ,VPWR, VGND, VGN, VGP
`endif
);
    output Y;
    input  A;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VGN, VGP;
`else
    supply1 VPWR, VGN;
    supply0 VGND, VGP;
`endif
    not g0 (Y, A);
endmodule
`default_nettype wire
