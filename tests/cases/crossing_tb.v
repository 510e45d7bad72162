// crossing_tb.v -- truth table of an up-shifter model (yafl__lsup_* / yafl__lsupen_*).
// Compile with -DCELL=<module> [-DHAS_EN] [-DUSE_POWER_PINS]; prints one line
// "a en vddl x" per input combination (en is 1 without HAS_EN, vddl is 1
// without USE_POWER_PINS), then "done N".  checks/crossing_model.sh judges.
`timescale 1ns / 1ps
module crossing_tb;
    reg a, en, vddl;
    wire x;
    reg vpwr = 1'b1, vgnd = 1'b0;
    `CELL dut (
        .X(x), .A(a)
`ifdef HAS_EN
        , .EN(en)
`endif
`ifdef USE_POWER_PINS
        , .VDDL(vddl), .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd)
`endif
    );
    integer i, n;
    initial begin
        n = 0;
        for (i = 0; i < 8; i = i + 1) begin
            {vddl, en, a} = i[2:0];
`ifndef HAS_EN
            if (en !== 1'b1) continue;
`endif
`ifndef USE_POWER_PINS
            if (vddl !== 1'b1) continue;
`endif
            #1 $display("%b %b %b %b", a, en, vddl, x);
            n = n + 1;
        end
        $display("done %0d", n);
        $finish;
    end
endmodule
