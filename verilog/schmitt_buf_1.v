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
    // timing: from lib/vibiasrings__tt_025C_1v80.lib by char/vtiming.py: each delay at the
    // tables' middle point (slew 0.08 ns, load 0.005 pF); STA reads the whole tables
    specify
        (A +=> X) = (0.1915, 0.2252);
    endspecify
    // end of timing
endmodule
`default_nettype wire
