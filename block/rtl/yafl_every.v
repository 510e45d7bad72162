// yafl_every -- every cell of the kit at least once, in the 0.5 V island /
// 1.8 V row arrangement of yafl_sr320 (issue 6 item 5).
//
// Clock (island): CLK -> clkinv_8 -> clkinv_4 -> clkbuf_8 -+-> clkbuf_4 -> f0, f1
//                                                          +-> clkbuf_2 -> f2, f3
//                                                          +-> clkbuf_1 -> clkinv_2 -> clkinv_1 -> f4, f5
// Data (island): D (1.8 V level) -> isolo_1 -> buf_1 -> f0 (tspc17v2_1) -> buf_2 -> f1 (tspc17v2_2) -> buf_4
//   -> f2 (tspc17v1_1) -> buf_8 -> f3 (tspc17v1_2) -> f4 (tgl24_1) -> f5 (tgl24_2)
//   -> f6 (tspc17v2_4) -> f7 (tspc17v1_4) = q
// Outputs: q -> lsup_1 -> Q[0]
//          D -> isolo_{2,4} (SLEEP clamps 0) -> lsup_{2,4}     -> Q[1..2]
//          D -> isohi_{1,2,4} (SLEEP clamps 1) -> lsupen_{1,2,4} -> Q[3..5] (EN, 1.8 V)
// The clamps take D at the 1.8 V level: their A is the island's entry (HL down-shift,
// characterised at 1.8 V); an island net on A would be outside its tables.
// Every even number of inversions on the clock path: all flops take the rising CLK.
module yafl_every (
    input  wire       CLK,
    input  wire       D,
    input  wire       SLEEP,
    input  wire       EN,
    output wire [5:0] Q
);
    wire c1, c2, c3, ca, cb, cc, cd, ce;
    yafl__clkinv_8 u_ck0 (.A(CLK), .Y(c1));
    yafl__clkinv_4 u_ck1 (.A(c1),  .Y(c2));
    yafl__clkbuf_8 u_ck2 (.A(c2),  .X(c3));
    yafl__clkbuf_4 u_ck3 (.A(c3),  .X(ca));
    yafl__clkbuf_2 u_ck4 (.A(c3),  .X(cb));
    yafl__clkbuf_1 u_ck5 (.A(c3),  .X(cc));
    yafl__clkinv_2 u_ck6 (.A(cc),  .Y(cd));
    yafl__clkinv_1 u_ck7 (.A(cd),  .Y(ce));

    wire d0, q0, d1, q1, d2, q2, d3, q3, q4, q5, q6, q;
    wire [5:0] iso;
    yafl__isolo_1     u_i0 (.A(D), .SLEEP(SLEEP), .X(iso[0]));
    yafl__buf_1       u_b0 (.A(iso[0]), .X(d0));
    yafl__tspc17v2_1  u_f0 (.CLK(ca), .D(d0), .Q(q0));
    yafl__buf_2       u_b1 (.A(q0), .X(d1));
    yafl__tspc17v2_2  u_f1 (.CLK(ca), .D(d1), .Q(q1));
    yafl__buf_4       u_b2 (.A(q1), .X(d2));
    yafl__tspc17v1_1  u_f2 (.CLK(cb), .D(d2), .Q(q2));
    yafl__buf_8       u_b3 (.A(q2), .X(d3));
    yafl__tspc17v1_2  u_f3 (.CLK(cb), .D(d3), .Q(q3));
    yafl__tgl24_1     u_f4 (.CLK(ce), .D(q3), .Q(q4));
    yafl__tgl24_2     u_f5 (.CLK(ce), .D(q4), .Q(q5));
    yafl__tspc17v2_4  u_f6 (.CLK(ca), .D(q5), .Q(q6));
    yafl__tspc17v1_4  u_f7 (.CLK(cb), .D(q6), .Q(q));

    yafl__isolo_2 u_i1 (.A(D), .SLEEP(SLEEP), .X(iso[1]));
    yafl__isolo_4 u_i2 (.A(D), .SLEEP(SLEEP), .X(iso[2]));
    yafl__isohi_1 u_i3 (.A(D), .SLEEP(SLEEP), .X(iso[3]));
    yafl__isohi_2 u_i4 (.A(D), .SLEEP(SLEEP), .X(iso[4]));
    yafl__isohi_4 u_i5 (.A(D), .SLEEP(SLEEP), .X(iso[5]));

    yafl__lsup_1   u_s0 (.A(q), .X(Q[0]));
    yafl__lsup_2   u_s1 (.A(iso[1]), .X(Q[1]));
    yafl__lsup_4   u_s2 (.A(iso[2]), .X(Q[2]));
    yafl__lsupen_1 u_s3 (.A(iso[3]), .EN(EN), .X(Q[3]));
    yafl__lsupen_2 u_s4 (.A(iso[4]), .EN(EN), .X(Q[4]));
    yafl__lsupen_4 u_s5 (.A(iso[5]), .EN(EN), .X(Q[5]));
endmodule
