// ==========================================================================
// tb_add4.v
// Exhaustive testbench of a mapped 4-bit adder
// ==========================================================================

`timescale 1ns/1ps
module tb;
    reg  [3:0] a, b;
    reg        ci;
    wire [3:0] s;
    wire       co;
    integer    vector, errors;

`ifdef WITH_CI
    add4_ci dut (.a(a), .b(b), .ci(ci), .s(s), .co(co));
`else
    add4 dut (.a(a), .b(b), .s(s), .co(co));
`endif

    initial begin
        errors = 0;
        for (vector = 0; vector < 512; vector = vector + 1) begin
            {ci, b, a} = vector;
`ifndef WITH_CI
            ci = 1'b0;
`endif
            #5;
            if ({co, s} !== a + b + ci) begin
                errors = errors + 1;
                $display("mismatch a=%0d b=%0d ci=%0d: %b", a, b, ci, {co, s});
            end
        end
        $display("vectors 512 errors %0d", errors);
        $finish;
    end
endmodule
