// yafl_sr320 -- 320-bit parallel shift register: 16 chains x 20 flops, one clock
// (issue 6, after Section VI of the TSPC17 paper).  Structural: every cell is
// instantiated by name, so synthesis only flattens and links.
//
//   CLK --> u_ckroot (clkbuf_8) --> ch[c].u_ckleaf[h] (clkbuf_4) --> 10 flops each
//
// Two leaves per chain (issue 10): one clkbuf_4 drove 20 flops, 20 x 5.4 fF of
// yafl__tspc17v1_1 CLK pin plus the wire = 0.14 pF, above its Liberty
// max_capacitance (0.12 pF), and the flops' CLK transition at ss (2.0 us) above
// theirs (1.8 us).  Ten flops per leaf halve both; the root then drives 32 leaves.
//   D[c] --> ff[0] --> ... --> ff[19] --> u_ls[c] (lsup_1, 0.5 V -> 1.8 V) --> Q[c]
//
// Domains: the flops and the clock tree form the 0.5 V island (power VPWR_L);
// the 16 up-shifters sit in the 1.8 V area (VPWR), their VDDL pin on VPWR_L.
// The flop is `YAFL_FLOP (default yafl__tspc17v1_1: the lowest clock load, issue 10); the comparison build sets
// it to sky130_fd_sc_hd__dfxtp_1 (same pins CLK, D, Q).
`ifndef YAFL_FLOP
`define YAFL_FLOP yafl__tspc17v1_1
`endif

module yafl_sr320 #(
    parameter NCHAIN = 16,
    parameter NBITS  = 20
) (
    input  wire              CLK,
    input  wire [NCHAIN-1:0] D,
    output wire [NCHAIN-1:0] Q
);
    wire clk_root;
    yafl__clkbuf_8 u_ckroot (.A(CLK), .X(clk_root));

    genvar c, i;
    generate
        for (c = 0; c < NCHAIN; c = c + 1) begin : ch
            wire [NBITS:0] s;
            assign s[0] = D[c];
            wire [1:0] clk_leaf;
            yafl__clkbuf_4 u_ckleaf0 (.A(clk_root), .X(clk_leaf[0]));
            yafl__clkbuf_4 u_ckleaf1 (.A(clk_root), .X(clk_leaf[1]));
            for (i = 0; i < NBITS; i = i + 1) begin : ff
                `YAFL_FLOP u_ff (.CLK(clk_leaf[i / (NBITS / 2)]), .D(s[i]), .Q(s[i+1]));
            end
            yafl__lsup_1 u_ls (.A(s[NBITS]), .X(Q[c]));
        end
    endgenerate
endmodule
