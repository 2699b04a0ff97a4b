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
    // timing: from lib/vibiasrings__tt_025C_1v80.lib by char/vtiming.py: each delay at the
    // tables' middle point (slew 0.08 ns, load 0.005 pF); STA reads the whole tables
    specify
        (S => X) = (0.2048, 0.2208);
        (A0 +=> X) = (0.1679, 0.1548);
        (A1 +=> X) = (0.1713, 0.1537);
    endspecify
    // end of timing
endmodule
`default_nettype wire
