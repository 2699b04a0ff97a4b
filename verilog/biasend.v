// vb__biasend: no logic: the end-cap of a body-bias island (no VNB pin).
// Behavioural model (source).  Power pins with USE_POWER_PINS.
`timescale 1ns / 1ps
`default_nettype none

module vb__biasend (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB
`endif
);
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB;
`else
    supply1 VPWR, VPB;
    supply0 VGND;
`endif
endmodule
`default_nettype wire
