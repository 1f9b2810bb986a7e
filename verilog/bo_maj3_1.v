// ==========================================================================
// bo_maj3_1.v
// Majority of three, function only
// ==========================================================================

`timescale 1ns/1ps
`celldefine
module bo_maj3_1 (X, A, B, C);
    output X;
    input  A;
    input  B;
    input  C;

    assign X = (A & B) | (A & C) | (B & C);
endmodule
`endcelldefine
