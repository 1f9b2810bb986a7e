// ==========================================================================
// bo_fa_1.v
// Full adder, function only
// ==========================================================================

`timescale 1ns/1ps
`celldefine
module bo_fa_1 (CO, S, A, B, CI);
    output CO;
    output S;
    input  A;
    input  B;
    input  CI;

    assign S  = A ^ B ^ CI;
    assign CO = (A & B) | (A & CI) | (B & CI);
endmodule
`endcelldefine
