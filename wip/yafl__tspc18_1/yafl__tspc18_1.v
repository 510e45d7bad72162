// yafl__tspc18_1 -- functional model: positive-edge D flip-flop (TSPC18 of Cai et al., 0.5 V island), Q <= D on rising CLK.

`ifndef YAFL__TSPC18_1_V
`define YAFL__TSPC18_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module yafl__tspc18_1 (
    Q   ,
    CLK ,
    D
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB ,
    VNB
`endif
);

    // Module ports
    output Q   ;
    input  CLK ;
    input  D   ;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB ;
    input  VNB ;
`endif

    // Local signals
    reg  buf_Q;

`ifdef USE_POWER_PINS
    // Powered only when the rails are at their logic levels; else state is X.
    wire awake = (VPWR === 1'b1) && (VGND === 1'b0);
    always @(posedge CLK or negedge awake)
        if (!awake) buf_Q <= 1'bx;
        else        buf_Q <= D;
`else
    always @(posedge CLK)
        buf_Q <= D;
`endif

    buf buf0 (Q, buf_Q);

endmodule
`endcelldefine

`default_nettype wire
`endif // YAFL__TSPC18_1_V
