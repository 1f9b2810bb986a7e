// ==========================================================================
// tb_fa.v
// Exhaustive testbench of a mapped $fa case
// ==========================================================================

// The case, its width and the constant bits of each input are given
// with -D, the constants as masks of zeros and ones.

`timescale 1ns/1ps
`ifndef ZERO_A
`define ZERO_A 0
`endif
`ifndef ZERO_B
`define ZERO_B 0
`endif
`ifndef ZERO_C
`define ZERO_C 0
`endif
`ifndef ONE_A
`define ONE_A 0
`endif
`ifndef ONE_B
`define ONE_B 0
`endif
`ifndef ONE_C
`define ONE_C 0
`endif

module tb;
    reg  [`WIDTH-1:0] a, b, c;
    reg  [`WIDTH-1:0] operand_a, operand_b, operand_c;
    wire [`WIDTH-1:0] x, y;
    integer           vector, count, errors;

    `TOP dut (.a(a), .b(b), .c(c), .x(x), .y(y));

    initial begin
        errors = 0;
        count  = 1 << (3 * `WIDTH);
        for (vector = 0; vector < count; vector = vector + 1) begin
            {c, b, a} = vector;
            operand_a = (a & ~`ZERO_A) | `ONE_A;
            operand_b = (b & ~`ZERO_B) | `ONE_B;
            operand_c = (c & ~`ZERO_C) | `ONE_C;
            #5;
            if (y !== (operand_a ^ operand_b ^ operand_c) ||
                x !== ((operand_a & operand_b) | (operand_a & operand_c) | (operand_b & operand_c))) begin
                errors = errors + 1;
                $display("mismatch a=%b b=%b c=%b: x=%b y=%b", a, b, c, x, y);
            end
        end
        $display("vectors %0d errors %0d", count, errors);
        $finish;
    end
endmodule
