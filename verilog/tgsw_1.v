// vb__tgsw_1: access switch of a vb::array site.
// S = 1, SB = 0: VIN <-> DA and DY <-> VOUT (bidirectional switches);
// S = 0, SB = 1: both open, DA held at VGND (a pull-down, weaker than a switch's drive).
// Behavioural model (source).  Power pins with USE_POWER_PINS.
`timescale 1ns / 1ps
`default_nettype none

module vb__tgsw_1 (
    DA
    ,DY
    ,S
    ,SB
    ,VIN
    ,VOUT
`ifdef USE_POWER_PINS
    ,VPWR, VGND, VPB, VNB
`endif
);
    inout DA;
    inout DY;
    input S;
    input SB;
    inout VIN;
    inout VOUT;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR, VPB;
    supply0 VGND, VNB;
`endif
    tranif1 in_n  (VIN, DA, S);
    tranif0 in_p  (VIN, DA, SB);
    tranif1 out_n (DY, VOUT, S);
    tranif0 out_p (DY, VOUT, SB);
    // the hold nfet: a resistive pull-down, so a closed switch overrides it
    rnmos   hold  (DA, VGND, SB);
endmodule
`default_nettype wire
