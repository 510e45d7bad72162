// yafl__dfstp_1 -- functional model: positive-edge D flip-flop with active-low asynchronous set (SET_B = 0 forces Q = 1),
// C2MOS master-slave, drive 1, 0.5 V island.  Q <= D on rising CLK while SET_B = 1.

`ifndef YAFL__DFSTP_1_V
`define YAFL__DFSTP_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module yafl__dfstp_1 (
    Q      ,
    CLK    ,
    D      ,
    SET_B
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
    input  SET_B;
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
    always @(posedge CLK or negedge SET_B or negedge awake)
        if (!awake)        buf_Q <= 1'bx;
        else if (!SET_B) buf_Q <= 1'b1;
        else               buf_Q <= D;
`else
    always @(posedge CLK or negedge SET_B)
        if (!SET_B) buf_Q <= 1'b1;
        else          buf_Q <= D;
`endif

    buf buf0 (Q, buf_Q);

endmodule
`endcelldefine

`default_nettype wire
`endif // YAFL__DFSTP_1_V
