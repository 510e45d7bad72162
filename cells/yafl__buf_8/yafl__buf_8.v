// yafl__buf_8 -- functional model: buffer, drive 8, 0.5 V island: X = A.

`ifndef YAFL__BUF_8_V
`define YAFL__BUF_8_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module yafl__buf_8 (
    X    ,
    A    
`ifdef USE_POWER_PINS
    ,
    VPWR ,
    VGND ,
    VPB  ,
    VNB
`endif
);

    // Module ports
    output X    ;
    input  A    ;
`ifdef USE_POWER_PINS
    input  VPWR ;
    input  VGND ;
    input  VPB  ;
    input  VNB  ;
`endif

    // Local signals
    wire   logic_X;
    assign logic_X = A;

`ifdef USE_POWER_PINS
    // Driven only when the rails are at their logic levels; else X.
    wire   awake = (VPWR === 1'b1) && (VGND === 1'b0);
    assign X = awake ? logic_X : 1'bx;
`else
    assign X = logic_X;
`endif

endmodule
`endcelldefine

`default_nettype wire
`endif // YAFL__BUF_8_V
