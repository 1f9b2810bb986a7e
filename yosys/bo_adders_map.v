// ==========================================================================
// bo_adders_map.v
// Yosys techmap of $fa cells onto borrow-chain adders
// ==========================================================================

// Apply after extract_fa, as ORFS does with ADDER_MAP_FILE.
// A bit with a constant-zero input is a half adder. It is refused here,
// so the following generic techmap leaves it to the kit's gates.

(* techmap_celltype = "$fa" *)
module _bo_fa (A, B, C, X, Y);
    parameter WIDTH = 1;

    (* force_downto *)
    input  [WIDTH-1:0] A, B, C;
    (* force_downto *)
    output [WIDTH-1:0] X, Y;

    parameter _TECHMAP_CONSTVAL_A_ = {WIDTH{1'bx}};
    parameter _TECHMAP_CONSTVAL_B_ = {WIDTH{1'bx}};
    parameter _TECHMAP_CONSTVAL_C_ = {WIDTH{1'bx}};

    // Half adders
    function has_zero;
        input integer width;
        input [WIDTH-1:0] a, b, c;
        integer i;
        begin
            has_zero = 1'b0;
            for (i = 0; i < width; i = i + 1)
                if (a[i] === 1'b0 || b[i] === 1'b0 || c[i] === 1'b0)
                    has_zero = 1'b1;
        end
    endfunction

    wire _TECHMAP_FAIL_ = has_zero(WIDTH, _TECHMAP_CONSTVAL_A_,
                                   _TECHMAP_CONSTVAL_B_, _TECHMAP_CONSTVAL_C_);

    // Full adders
    genvar i;
    generate
        for (i = 0; i < WIDTH; i = i + 1) begin : bit
            bo_fa_1 fa (.A(A[i]), .B(B[i]), .CI(C[i]), .S(Y[i]), .CO(X[i]));
        end
    endgenerate
endmodule
