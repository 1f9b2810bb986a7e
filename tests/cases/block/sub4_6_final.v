module bo_sub4 (co_approx,
    co_exact,
    ha_a,
    ha_b,
    ha_co,
    ha_s,
    maj_a,
    maj_b,
    maj_c,
    maj_x,
    a,
    b,
    d_approx,
    d_exact);
 output co_approx;
 output co_exact;
 input ha_a;
 input ha_b;
 output ha_co;
 output ha_s;
 input maj_a;
 input maj_b;
 input maj_c;
 output maj_x;
 input [3:0] a;
 input [3:0] b;
 output [3:0] d_approx;
 output [3:0] d_exact;

 wire net1;
 wire net;
 wire [3:0] b_n_approx;
 wire [3:0] b_n_exact;
 wire [3:0] carry_approx;
 wire [3:0] carry_exact;

 bo_fa_ama1_1 fa_approx0 (.CO(carry_approx[1]),
    .S(d_approx[0]),
    .A(a[0]),
    .B(b_n_approx[0]),
    .CI(net));
 sg13g2_tiehi fa_approx0_1 (.L_HI(net));
 bo_fa_ama1_1 fa_approx1 (.CO(carry_approx[2]),
    .S(d_approx[1]),
    .A(a[1]),
    .B(b_n_approx[1]),
    .CI(carry_approx[1]));
 bo_fa_ama1_1 fa_approx2 (.CO(carry_approx[3]),
    .S(d_approx[2]),
    .A(a[2]),
    .B(b_n_approx[2]),
    .CI(carry_approx[2]));
 bo_fa_ama1_1 fa_approx3 (.CO(co_approx),
    .S(d_approx[3]),
    .A(a[3]),
    .B(b_n_approx[3]),
    .CI(carry_approx[3]));
 bo_fa_1 fa_exact0 (.CO(carry_exact[1]),
    .S(d_exact[0]),
    .A(a[0]),
    .B(b_n_exact[0]),
    .CI(net1));
 sg13g2_tiehi fa_exact0_2 (.L_HI(net1));
 bo_fa_1 fa_exact1 (.CO(carry_exact[2]),
    .S(d_exact[1]),
    .A(a[1]),
    .B(b_n_exact[1]),
    .CI(carry_exact[1]));
 bo_fa_1 fa_exact2 (.CO(carry_exact[3]),
    .S(d_exact[2]),
    .A(a[2]),
    .B(b_n_exact[2]),
    .CI(carry_exact[2]));
 bo_fa_1 fa_exact3 (.CO(co_exact),
    .S(d_exact[3]),
    .A(a[3]),
    .B(b_n_exact[3]),
    .CI(carry_exact[3]));
 bo_ha_1 ha (.CO(ha_co),
    .S(ha_s),
    .A(ha_a),
    .B(ha_b));
 sg13g2_inv_1 inv_approx0 (.Y(b_n_approx[0]),
    .A(b[0]));
 sg13g2_inv_1 inv_approx1 (.Y(b_n_approx[1]),
    .A(b[1]));
 sg13g2_inv_1 inv_approx2 (.Y(b_n_approx[2]),
    .A(b[2]));
 sg13g2_inv_1 inv_approx3 (.Y(b_n_approx[3]),
    .A(b[3]));
 sg13g2_inv_1 inv_exact0 (.Y(b_n_exact[0]),
    .A(b[0]));
 sg13g2_inv_1 inv_exact1 (.Y(b_n_exact[1]),
    .A(b[1]));
 sg13g2_inv_1 inv_exact2 (.Y(b_n_exact[2]),
    .A(b[2]));
 sg13g2_inv_1 inv_exact3 (.Y(b_n_exact[3]),
    .A(b[3]));
 bo_maj3_1 maj (.X(maj_x),
    .A(maj_a),
    .B(maj_b),
    .C(maj_c));
endmodule
