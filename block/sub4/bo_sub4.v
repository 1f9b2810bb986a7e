// ==========================================================================
// bo_sub4.v
// 4-bit subtractor of bo_fa_1 cells, with one bo_maj3_1
// ==========================================================================

module bo_sub4 (
    input  [3:0] a,
    input  [3:0] b,
    output [3:0] d_exact,
    output       co_exact,
    input        maj_a,
    input        maj_b,
    input        maj_c,
    output       maj_x
);

    wire [3:0] b_n;
    wire [3:0] carry;

    // d = a + !b + 1
    sg13g2_tiehi tie_ci (.L_HI(carry[0]));

    sg13g2_inv_1 inv_b0 (.A(b[0]), .Y(b_n[0]));
    sg13g2_inv_1 inv_b1 (.A(b[1]), .Y(b_n[1]));
    sg13g2_inv_1 inv_b2 (.A(b[2]), .Y(b_n[2]));
    sg13g2_inv_1 inv_b3 (.A(b[3]), .Y(b_n[3]));

    // Exact chain
    bo_fa_1 fa_exact0 (.A(a[0]), .B(b_n[0]), .CI(carry[0]), .S(d_exact[0]), .CO(carry[1]));
    bo_fa_1 fa_exact1 (.A(a[1]), .B(b_n[1]), .CI(carry[1]), .S(d_exact[1]), .CO(carry[2]));
    bo_fa_1 fa_exact2 (.A(a[2]), .B(b_n[2]), .CI(carry[2]), .S(d_exact[2]), .CO(carry[3]));
    bo_fa_1 fa_exact3 (.A(a[3]), .B(b_n[3]), .CI(carry[3]), .S(d_exact[3]), .CO(co_exact));

    // Spare row cells
    bo_maj3_1 maj (.A(maj_a), .B(maj_b), .C(maj_c), .X(maj_x));

endmodule
