// tb_pattern -- clocks a '0'/'1' pattern file (+pattern=FILE) through the
// flop model named by -DDUT=<module> (default yafl__tspc17v2_1); prints "k Q" per bit, like pattern_deck.py samples.
// Timing as in pattern_deck.py: rising edge j at t=j*P; bit k is put on D at
// (k+0.75)*P (bit 0 from t=0), flipped at (k+1.3)*P, captured at edge k+1, and Q is observed at
// (k+2)*P - 0.02*P, just before edge k+2.  Define USE_POWER_PINS for the
// powered port list.  Ends with "done N" (N = number of bits).
`timescale 1ns / 1ps
`ifndef DUT
`define DUT yafl__tspc17v2_1
`endif
module tb_pattern;
    localparam real P = 100.0;        // clock period, ns (model is zero-delay)
    localparam MAXBITS = 1 << 20;

    reg  CLK = 1'b0;
    reg  D   = 1'b0;
    wire Q;

`ifdef USE_POWER_PINS
    reg VPWR = 1'b1, VGND = 1'b0, VPB = 1'b1, VNB = 1'b0;
    `DUT dut (.Q(Q), .CLK(CLK), .D(D),
                          .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
`else
    `DUT dut (.Q(Q), .CLK(CLK), .D(D));
`endif

    reg bits [0:MAXBITS-1];
    integer n, k, fd, c;
    reg [8*4096-1:0] fname;

    // clock: rising edges at j*P (j >= 1), 50 % duty
    initial begin
        #(P / 2.0);
        forever begin
            #(P / 2.0) CLK = 1'b1;
            #(P / 2.0) CLK = 1'b0;
        end
    end

    initial begin
        if (!$value$plusargs("pattern=%s", fname)) begin
            $display("tb_pattern: missing +pattern=FILE");
            $finish_and_return(2);
        end
        fd = $fopen(fname, "r");
        if (fd == 0) begin
            $display("tb_pattern: cannot open %0s", fname);
            $finish_and_return(2);
        end
        // same rule as pattern_deck.py: every '0'/'1' character is a bit
        n = 0;
        c = $fgetc(fd);
        while (c != -1) begin
            if (c == "0" || c == "1") begin
                if (n >= MAXBITS) begin
                    $display("tb_pattern: more than %0d bits", MAXBITS);
                    $finish_and_return(2);
                end
                bits[n] = (c == "1");
                n = n + 1;
            end
            c = $fgetc(fd);
        end
        $fclose(fd);
        if (n == 0) begin
            $display("tb_pattern: no bits in %0s", fname);
            $finish_and_return(2);
        end
        // as pattern_deck.py: bit k settles at (k+0.75)P, and flips to its
        // opposite at (k+1.3)P, while CLK is high after the capturing edge
        D = bits[0];
        for (k = 0; k < n; k = k + 1) begin
            #((k + 1.3) * P - $realtime) D = !bits[k];
            if (k + 1 < n) #((k + 1.75) * P - $realtime) D = bits[k + 1];
        end
    end

    // observer: Q just before edge k+2.  The bit must already be on Q a
    // quarter period after edge k+1 (before the falling edge), so a model that
    // captures on the falling edge -- which this D timing alone cannot tell
    // apart -- is reported as an error (exit status 1).
    integer errors = 0;
    reg q_early;
    initial begin : observe
        integer j;
        #(1);                          // let the loader run first
        wait (n > 0);
        for (j = 0; j < n; j = j + 1) begin
            #((j + 1.25) * P - $realtime) q_early = Q;
            #((j + 2) * P - 0.02 * P - $realtime);
            $display("%0d %b", j, Q);
            if (Q !== q_early) begin
                $display("tb_pattern: ERROR bit %0d: Q=%b a quarter period after edge k+1 but %b just before edge k+2 (not a rising-edge capture)", j, q_early, Q);
                errors = errors + 1;
            end
        end
        $display("done %0d", n);
        if (errors != 0) $finish_and_return(1);
        $finish;
    end
endmodule
