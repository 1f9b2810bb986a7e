// ==========================================================================
// sub4_behav.v
// 4-bit subtractor written as an addition
// ==========================================================================

module sub4_behav (
    input  [3:0] a,
    input  [3:0] b,
    output [3:0] d,
    output       co
);

    // The complement is taken at 4 bits. Written inline, ~b would be
    // widened to the 5-bit result first and co would come out inverted.
    wire [3:0] b_n = ~b;

    assign {co, d} = a + b_n + 1'b1;

endmodule
