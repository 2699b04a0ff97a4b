// DAMAGED copy of verilog/conb.v for make sim: HI and LO swapped.
// Behavioural model, written by hand.  Power pins with USE_POWER_PINS.
`timescale 1ns / 1ps
`default_nettype none

module vb__conb (
    HI
    ,LO
`ifdef USE_POWER_PINS
    ,VPWR, VGND, VPB, VNB
`endif
);
    output HI;
    output LO;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR, VPB;
    supply0 VGND, VNB;
`endif
    assign HI = 1'b0;
    assign LO = 1'b1;
endmodule
`default_nettype wire
