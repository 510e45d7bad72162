// yafl__dfrtp_1 -- functional model: positive-edge D flip-flop with active-low asynchronous reset (RESET_B = 0 forces Q = 0),
// C2MOS master-slave, drive 1, 0.5 V island.  Q <= D on rising CLK while RESET_B = 1.

`ifndef YAFL__DFRTP_1_V
`define YAFL__DFRTP_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module yafl__dfrtp_1 (
    Q      ,
    CLK    ,
    D      ,
    RESET_B
`ifdef USE_POWER_PINS
    ,
    VPWR   ,
    VGND   ,
    VPB    ,
    VNB
`endif
);

    // Module ports
    output Q      ;
    input  CLK    ;
    input  D      ;
    input  RESET_B;
`ifdef USE_POWER_PINS
    input  VPWR   ;
    input  VGND   ;
    input  VPB    ;
    input  VNB    ;
`endif

    // Local signals
    reg  buf_Q;

`ifdef USE_POWER_PINS
    // Powered only when the rails are at their logic levels; else state is X.
    wire awake = (VPWR === 1'b1) && (VGND === 1'b0);
    always @(posedge CLK or negedge RESET_B or negedge awake)
        if (!awake)        buf_Q <= 1'bx;
        else if (!RESET_B) buf_Q <= 1'b0;
        else               buf_Q <= D;
`else
    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) buf_Q <= 1'b0;
        else          buf_Q <= D;
`endif

    buf buf0 (Q, buf_Q);

endmodule
`endcelldefine

`default_nettype wire
`endif // YAFL__DFRTP_1_V
