// yafl__lsup_1 -- functional model: 0.5 V -> 1.8 V up-shifter, X = A (drive 1).
// A and VDDL belong to the 0.5 V island; X, VPWR, VGND, VPB, VNB to the 1.8 V row.

`ifndef YAFL__LSUP_1_V
`define YAFL__LSUP_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module yafl__lsup_1 (
    X   ,
    A
`ifdef USE_POWER_PINS
    ,
    VDDL,
    VPWR,
    VGND,
    VPB ,
    VNB
`endif
);

    // Module ports
    output X   ;
    input  A   ;
`ifdef USE_POWER_PINS
    input  VDDL;
    input  VPWR;
    input  VGND;
    input  VPB ;
    input  VNB ;
`endif

`ifdef USE_POWER_PINS
    // Shifts only with both domains powered; otherwise X is unknown.
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VDDL === 1'b1);
    assign X = powered ? A : 1'bx;
`else
    buf buf0 (X, A);
`endif

endmodule
`endcelldefine

`default_nettype wire
`endif // YAFL__LSUP_1_V
