// ==========================================================================
// cells.v
// Black-box stubs of the mapped borrow-chain cells
// ==========================================================================

(* blackbox *)
module bo_fa_1 (CO, S, A, B, CI);
    output CO;
    output S;
    input  A;
    input  B;
    input  CI;
endmodule

(* blackbox *)
module bo_ha_1 (CO, S, A, B);
    output CO;
    output S;
    input  A;
    input  B;
endmodule
