// aon_counter -- YAFL example (issue 14): a 0.5 V always-on island feeding 1.8 V
// logic, and 1.8 V signals entering the island.
//
//   island u_aon (0.5 V, VPWR_L, clock CLKL):
//     8-bit Johnson counter: 8 yafl__tspc17v1_1, feedback through a yafl__nor2_1
//       of the last bit and CLR (CLR=1 shifts in zeros: the flops have no reset,
//       so CLR held for 8 CLKL edges clears the counter)
//     4 capture flops: CFG (registered in the 1.8 V part) enters the island through
//       yafl__isolo_1 clamps (SLEEP = ISO): X = A & !ISO
//     12 yafl__lsup_1 up-shifters carry the 12 flop outputs to 1.8 V
//   1.8 V part (VPWR, clock CLK, kit cells from synthesis):
//     registers CFG, synchronises the 12 shifted bits (two flops each), counts the
//     changes of the Johnson bit 0 (CNT), and drives JOUT, COUT, CNT.
//
// 1.8 V into the island: sky130_fd_sc_hd has no cell that shifts 1.8 V down to
// 0.5 V (lpflow_lsbuf_lh_hl_isowell_tap has hvt pfets on its output supply and is
// characterised at 1.8 V only).  A 1.8 V level on the gate of a 0.5 V cell is
// within the devices' 1.8 V rating and only drives it harder, so the 1.8 V signal
// drives the island cell's input directly; the clamp (yafl__isolo, SLEEP from the
// island side) holds the island input at 0 while the 1.8 V part is off and its
// output floats (the iso cells are checked floating anywhere in 0..1.8 V).
module aon_island (
    input  wire       CLKL,
    input  wire       CLR,
    input  wire       ISO,
    input  wire [3:0] cfg,      // 1.8 V levels
    output wire [7:0] jh,       // 1.8 V (up-shifted)
    output wire [3:0] ch        // 1.8 V (up-shifted)
);
    wire [7:0] j;
    wire [3:0] c, ci;
    wire j0d;
    // an island gate, not a clamp: the clamps' A is characterised at the 1.8 V
    // level (the down-shift), a 0.5 V signal there is outside its tables
    yafl__nor2_1   u_clr (.A(j[7]), .B(CLR), .Y(j0d));
    yafl__tspc17v1_1 u_j0 (.CLK(CLKL), .D(j0d), .Q(j[0]));
    genvar i;
    generate
        for (i = 1; i < 8; i = i + 1) begin : jc
            yafl__tspc17v1_1 u_j (.CLK(CLKL), .D(j[i-1]), .Q(j[i]));
        end
        for (i = 0; i < 4; i = i + 1) begin : cc
`ifdef AON_FAULT_NO_ISO
            // planted fault (fault_crossing_iso): the 1.8 V bit enters the island
            // at a flop's D instead of a clamp's A; the flow must stop
            assign ci[i] = cfg[i];
`else
            yafl__isolo_1    u_iso (.A(cfg[i]), .SLEEP(ISO), .X(ci[i]));
`endif
            yafl__tspc17v1_1 u_c   (.CLK(CLKL), .D(ci[i]), .Q(c[i]));
            yafl__lsup_1     u_lsc (.A(c[i]), .X(ch[i]));
        end
        for (i = 0; i < 8; i = i + 1) begin : jl
`ifdef AON_FAULT_NO_SHIFTER
            // planted fault (flow/signoff.sh fault_crossing_ls): bit 0 leaves the
            // island without its up-shifter; the flow must stop
            if (i == 0) assign jh[i] = j[i]; else
`endif
            yafl__lsup_1 u_lsj (.A(j[i]), .X(jh[i]));
        end
    endgenerate
endmodule

module aon_counter (
    input  wire       CLK,      // 1.8 V clock
    input  wire       RST_N,    // 1.8 V reset, active low
    input  wire [3:0] CFG,      // 1.8 V
    input  wire       CLKL,     // island clock
    input  wire       CLR,      // island: clear the Johnson counter
    input  wire       ISO,      // island: clamp the 1.8 V inputs
    output reg  [7:0] JOUT,     // Johnson state, synchronised to CLK
    output reg  [3:0] COUT,     // captured CFG, synchronised to CLK
    output reg  [7:0] CNT       // changes of Johnson bit 0 since reset
);
    reg  [3:0] cfg_q;
    wire [7:0] jh;
    wire [3:0] ch;
`ifdef AON_FAULT_SHARED_CLOCK
    // planted fault (fault_crossing_clock): the island on the 1.8 V clock; the
    // flow must stop (one tree of kit buffers would reach both domains)
    aon_island u_aon (.CLKL(CLK), .CLR(CLR), .ISO(ISO), .cfg(cfg_q), .jh(jh), .ch(ch));
`else
    aon_island u_aon (.CLKL(CLKL), .CLR(CLR), .ISO(ISO), .cfg(cfg_q), .jh(jh), .ch(ch));
`endif

    reg [7:0] j_s1;
    reg [3:0] c_s1;
    always @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            cfg_q <= 0; j_s1 <= 0; c_s1 <= 0; JOUT <= 0; COUT <= 0; CNT <= 0;
        end else begin
            cfg_q <= CFG;
            j_s1 <= jh;   JOUT <= j_s1;
            c_s1 <= ch;   COUT <= c_s1;
            if (j_s1[0] != JOUT[0]) CNT <= CNT + 1'b1;
        end
endmodule
