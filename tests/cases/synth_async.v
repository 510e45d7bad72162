// synth_async -- a tiny island RTL with an asynchronous active-low reset and an
// asynchronous active-low set (issue 13): synth/island.tcl must map the first
// register onto yafl__dfrtp_* and the second onto yafl__dfstp_* (tests/checks.d/synth.sh).
module synth_async (input clk, input rst_n, input set_n, input [1:0] d, output reg [1:0] q, output reg p);
    always @(posedge clk or negedge rst_n)
        if (!rst_n) q <= 2'b00;
        else        q <= d;
    always @(posedge clk or negedge set_n)
        if (!set_n) p <= 1'b1;
        else        p <= d[0] ^ d[1];
endmodule
