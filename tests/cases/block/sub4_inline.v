// ==========================================================================
// sub4_inline.v
// Subtractor with the complement written inline
// ==========================================================================

module sub4_inline (
    input  [3:0] a,
    input  [3:0] b,
    output [3:0] d,
    output       co
);
    assign {co, d} = a + ~b + 1;
endmodule
