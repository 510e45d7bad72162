// block_tb.v -- gate-level test of a routed YAFL block (issue 6 item 4).
// Reads the pattern (+pattern=FILE: one line per cycle, D[15]..D[0]) and clocks
// it into the block, D applied at the falling edge.  After rising edge i the
// 1.8 V outputs must show pattern line i-19 (20 flops per chain): the first
// value appears after 20 cycles.  Prints one "Q i bits" line per cycle and
// "GLS PASS n" or "GLS FAIL n"; with USE_POWER_PINS the supplies are driven
// (VPWR, VPWR_L = 1, VGND = 0), so an up-shifter whose VDDL is not on VPWR_L,
// or a cell on the wrong supply, gives X and fails.
`timescale 1ns/1ps
module block_tb;
    parameter NCH = 16, NBITS = 20, MAXC = 1024;
    reg [NCH-1:0] pat [0:MAXC-1];
    reg [NCH-1:0] D;
    reg CLK;
    wire [NCH-1:0] Q;
`ifdef USE_POWER_PINS
    supply1 VPWR, VPWR_L;
    supply0 VGND;
    `BLOCK dut (.CLK(CLK), .D(D), .Q(Q), .VPWR(VPWR), .VPWR_L(VPWR_L), .VGND(VGND));
`else
    `BLOCK dut (.CLK(CLK), .D(D), .Q(Q));
`endif
    integer n, i, errors;
    reg [8*256-1:0] file;
    initial begin
        if (!$value$plusargs("pattern=%s", file)) begin $display("GLS FAIL no +pattern"); $finish; end
        for (i = 0; i < MAXC; i = i + 1) pat[i] = {NCH{1'bx}};
        $readmemb(file, pat);
        n = 0;
        while (n < MAXC && pat[n] !== {NCH{1'bx}}) n = n + 1;
        if (n <= NBITS) begin $display("GLS FAIL pattern too short (%0d lines)", n); $finish; end
        errors = 0;
        CLK = 0; D = pat[0];
        for (i = 0; i < n; i = i + 1) begin
            D = pat[i];
            #500 CLK = 1;
            #400;
            $display("Q %0d %b", i, Q);
            if (i >= NBITS - 1 && Q !== pat[i-NBITS+1]) begin
                errors = errors + 1;
                $display("MISMATCH cycle %0d: Q=%b expected %b", i, Q, pat[i-NBITS+1]);
            end
            #100 CLK = 0;
        end
        if (errors == 0) $display("GLS PASS %0d cycles checked", n - NBITS + 1);
        else $display("GLS FAIL %0d cycles wrong", errors);
        $finish;
    end
endmodule
