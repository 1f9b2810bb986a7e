// ==========================================================================
// bo_sub4.v
// 4-bit subtractor, exact and approximate chains, and spare cells
// ==========================================================================

module bo_sub4 (
    input  [3:0] a,
    input  [3:0] b,
    output [3:0] d_exact,
    output       co_exact,
    output [3:0] d_approx,
    output       co_approx,
    input        maj_a,
    input        maj_b,
    input        maj_c,
    output       maj_x,
    input        ha_a,
    input        ha_b,
    output       ha_s,
    output       ha_co
);

    // Each chain computes d = a + !b + 1 with inverters and a tie of its
    // own, so that its area, delay and leakage are counted alone.
    wire [3:0] b_n_exact, b_n_approx;
    wire [3:0] carry_exact, carry_approx;

    // Exact chain
    sg13g2_tiehi tie_exact (.L_HI(carry_exact[0]));

    sg13g2_inv_1 inv_exact0 (.A(b[0]), .Y(b_n_exact[0]));
    sg13g2_inv_1 inv_exact1 (.A(b[1]), .Y(b_n_exact[1]));
    sg13g2_inv_1 inv_exact2 (.A(b[2]), .Y(b_n_exact[2]));
    sg13g2_inv_1 inv_exact3 (.A(b[3]), .Y(b_n_exact[3]));

    bo_fa_1 fa_exact0 (.A(a[0]), .B(b_n_exact[0]), .CI(carry_exact[0]), .S(d_exact[0]), .CO(carry_exact[1]));
    bo_fa_1 fa_exact1 (.A(a[1]), .B(b_n_exact[1]), .CI(carry_exact[1]), .S(d_exact[1]), .CO(carry_exact[2]));
    bo_fa_1 fa_exact2 (.A(a[2]), .B(b_n_exact[2]), .CI(carry_exact[2]), .S(d_exact[2]), .CO(carry_exact[3]));
    bo_fa_1 fa_exact3 (.A(a[3]), .B(b_n_exact[3]), .CI(carry_exact[3]), .S(d_exact[3]), .CO(co_exact));

    // Approximate chain
    sg13g2_tiehi tie_approx (.L_HI(carry_approx[0]));

    sg13g2_inv_1 inv_approx0 (.A(b[0]), .Y(b_n_approx[0]));
    sg13g2_inv_1 inv_approx1 (.A(b[1]), .Y(b_n_approx[1]));
    sg13g2_inv_1 inv_approx2 (.A(b[2]), .Y(b_n_approx[2]));
    sg13g2_inv_1 inv_approx3 (.A(b[3]), .Y(b_n_approx[3]));

    bo_fa_ama1_1 fa_approx0 (.A(a[0]), .B(b_n_approx[0]), .CI(carry_approx[0]), .S(d_approx[0]), .CO(carry_approx[1]));
    bo_fa_ama1_1 fa_approx1 (.A(a[1]), .B(b_n_approx[1]), .CI(carry_approx[1]), .S(d_approx[1]), .CO(carry_approx[2]));
    bo_fa_ama1_1 fa_approx2 (.A(a[2]), .B(b_n_approx[2]), .CI(carry_approx[2]), .S(d_approx[2]), .CO(carry_approx[3]));
    bo_fa_ama1_1 fa_approx3 (.A(a[3]), .B(b_n_approx[3]), .CI(carry_approx[3]), .S(d_approx[3]), .CO(co_approx));

    // Spare row cells
    bo_maj3_1 maj (.A(maj_a), .B(maj_b), .C(maj_c), .X(maj_x));
    bo_ha_1   ha  (.A(ha_a), .B(ha_b), .S(ha_s), .CO(ha_co));

endmodule
