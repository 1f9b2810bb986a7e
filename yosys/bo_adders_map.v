// ==========================================================================
// bo_adders_map.v
// Yosys techmap of $fa cells onto borrow-chain adders
// ==========================================================================

// Apply after extract_fa, as ORFS does with ADDER_MAP_FILE. Each bit is
// mapped on its own, so a constant in one bit does not change its
// neighbours. A bit with two or three constant inputs gets no cell. It is
// written as plain logic, which the following techmap and opt fold into a
// wire, an inverter or a constant.

(* techmap_celltype = "$fa" *)
module _bo_fa (A, B, C, X, Y);
    parameter WIDTH = 1;

    (* force_downto *)
    input  [WIDTH-1:0] A, B, C;
    (* force_downto *)
    output [WIDTH-1:0] X, Y;

    parameter _TECHMAP_CONSTMSK_A_ = {WIDTH{1'b0}};
    parameter _TECHMAP_CONSTMSK_B_ = {WIDTH{1'b0}};
    parameter _TECHMAP_CONSTMSK_C_ = {WIDTH{1'b0}};
    parameter _TECHMAP_CONSTVAL_A_ = {WIDTH{1'bx}};
    parameter _TECHMAP_CONSTVAL_B_ = {WIDTH{1'bx}};
    parameter _TECHMAP_CONSTVAL_C_ = {WIDTH{1'bx}};

    genvar i;
    generate
        for (i = 0; i < WIDTH; i = i + 1) begin : bit

            // Two or three constants
            if (_TECHMAP_CONSTMSK_A_[i] + _TECHMAP_CONSTMSK_B_[i] + _TECHMAP_CONSTMSK_C_[i] > 1) begin : folded
                assign Y[i] = A[i] ^ B[i] ^ C[i];
                assign X[i] = (A[i] & B[i]) | (A[i] & C[i]) | (B[i] & C[i]);
            end

            // Half adders
            else if (_TECHMAP_CONSTVAL_A_[i] === 1'b0) begin : half_a
                bo_ha_1 ha (.A(B[i]), .B(C[i]), .S(Y[i]), .CO(X[i]));
            end
            else if (_TECHMAP_CONSTVAL_B_[i] === 1'b0) begin : half_b
                bo_ha_1 ha (.A(A[i]), .B(C[i]), .S(Y[i]), .CO(X[i]));
            end
            else if (_TECHMAP_CONSTVAL_C_[i] === 1'b0) begin : half_c
                bo_ha_1 ha (.A(A[i]), .B(B[i]), .S(Y[i]), .CO(X[i]));
            end

            // Full adders
            else begin : full
                bo_fa_1 fa (.A(A[i]), .B(B[i]), .CI(C[i]), .S(Y[i]), .CO(X[i]));
            end
        end
    endgenerate
endmodule
