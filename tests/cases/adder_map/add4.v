// ==========================================================================
// add4.v
// 4-bit adders for the adder map's tests
// ==========================================================================

module add4_ci (
    input  [3:0] a,
    input  [3:0] b,
    input        ci,
    output [3:0] s,
    output       co
);
    assign {co, s} = a + b + ci;
endmodule

module add4 (
    input  [3:0] a,
    input  [3:0] b,
    output [3:0] s,
    output       co
);
    assign {co, s} = a + b;
endmodule
