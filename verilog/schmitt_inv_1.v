// vb__schmitt_inv_1: Y = !A, with hysteresis (not modelled)
// Behavioural model (source).  Power pins with USE_POWER_PINS.
`timescale 1ns / 1ps
`default_nettype none

module vb__schmitt_inv_1 (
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
    // timing: from lib/vibiasrings__tt_025C_1v80.lib by char/vtiming.py: each delay at the
    // tables' middle point (slew 0.08 ns, load 0.005 pF); STA reads the whole tables
    specify
        (A -=> Y) = (0.1973, 0.1233);
    endspecify
    // end of timing
endmodule
`default_nettype wire
