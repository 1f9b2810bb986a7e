// ==========================================================================
// user_datapath.v
// Small datapath synthesised with the README's config.mk
// ==========================================================================

module user_datapath (
    input  [7:0] a,
    input  [7:0] b,
    input        ci,
    input  [7:0] c,
    input  [7:0] d,
    input  [7:0] x,
    input  [7:0] y,
    input  [7:0] z,
    output [8:0] sum_ci,
    output [8:0] sum,
    output [7:0] vote
);

    // Adders
    // Bit 0 of c + d has no carry in, so it is a half adder.
    assign sum_ci = a + b + ci;
    assign sum    = c + d;

    // Majority vote
    // No XOR shares these inputs, so extract_fa leaves the vote to ABC.
    assign vote = (x & y) | (y & z) | (x & z);

endmodule
