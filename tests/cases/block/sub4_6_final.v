module bo_sub4 (co_exact,
    maj_a,
    maj_b,
    maj_c,
    maj_x,
    a,
    b,
    d_exact);
 output co_exact;
 input maj_a;
 input maj_b;
 input maj_c;
 output maj_x;
 input [3:0] a;
 input [3:0] b;
 output [3:0] d_exact;

 wire net;
 wire [3:0] b_n;
 wire [3:0] carry;

 bo_fa_1 fa_exact0 (.CO(carry[1]),
    .S(d_exact[0]),
    .A(a[0]),
    .B(b_n[0]),
    .CI(net));
 sg13g2_tiehi fa_exact0_1 (.L_HI(net));
 bo_fa_1 fa_exact1 (.CO(carry[2]),
    .S(d_exact[1]),
    .A(a[1]),
    .B(b_n[1]),
    .CI(carry[1]));
 bo_fa_1 fa_exact2 (.CO(carry[3]),
    .S(d_exact[2]),
    .A(a[2]),
    .B(b_n[2]),
    .CI(carry[2]));
 bo_fa_1 fa_exact3 (.CO(co_exact),
    .S(d_exact[3]),
    .A(a[3]),
    .B(b_n[3]),
    .CI(carry[3]));
 sg13g2_inv_1 inv_b0 (.Y(b_n[0]),
    .A(b[0]));
 sg13g2_inv_1 inv_b1 (.Y(b_n[1]),
    .A(b[1]));
 sg13g2_inv_1 inv_b2 (.Y(b_n[2]),
    .A(b[2]));
 sg13g2_inv_1 inv_b3 (.Y(b_n[3]),
    .A(b[3]));
 bo_maj3_1 maj (.X(maj_x),
    .A(maj_a),
    .B(maj_b),
    .C(maj_c));
endmodule
