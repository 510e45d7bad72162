// yafl__lsupen_1 -- functional model: 0.5 V -> 1.8 V up-shifter with enable, X = A & EN (drive 1).
// A and VDDL belong to the 0.5 V island; EN, X, VPWR, VGND, VPB, VNB to the 1.8 V row.
// EN = 0 clamps X to 0 whatever A does, also with VDDL off (A floating).

`ifndef YAFL__LSUPEN_1_V
`define YAFL__LSUPEN_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module yafl__lsupen_1 (
    X   ,
    A   ,
    EN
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
    input  EN  ;
`ifdef USE_POWER_PINS
    input  VDDL;
    input  VPWR;
    input  VGND;
    input  VPB ;
    input  VNB ;
`endif

    // Clamp: EN low forces X low; the island side (A, VDDL) does not matter.
    wire shifted;
`ifdef USE_POWER_PINS
    wire row_on = (VPWR === 1'b1) && (VGND === 1'b0);
    assign shifted = (VDDL === 1'b1) ? A : 1'bx;
    assign X = !row_on      ? 1'bx :
               (EN === 1'b0) ? 1'b0 :
               (EN === 1'b1) ? shifted : (shifted === 1'b0 ? 1'b0 : 1'bx);
`else
    and and0 (X, A, EN);
`endif

endmodule
`endcelldefine

`default_nettype wire
`endif // YAFL__LSUPEN_1_V
