// ==========================================================================
// tb_sub4.v
// Exhaustive testbench of a routed subtractor netlist
// ==========================================================================

// BLOCK names the top module. Its ports are a, b, d and co, or the
// exact chain's d_exact and co_exact where EXACT_CHAIN is defined.
`timescale 1ns/1ps
module tb;
    reg  [3:0] a, b;
    wire [3:0] d;
    wire       co;
    integer    vector, errors;

`ifdef EXACT_CHAIN
    `BLOCK dut (.a(a), .b(b), .d_exact(d), .co_exact(co),
                .maj_a(1'b0), .maj_b(1'b0), .maj_c(1'b0), .maj_x());
`else
    `BLOCK dut (.a(a), .b(b), .d(d), .co(co));
`endif

    // co is the carry out of a + !b + 1, so it is 1 where a >= b
    initial begin
        errors = 0;
        for (vector = 0; vector < 256; vector = vector + 1) begin
            {b, a} = vector;
            #10;
            if (d !== a - b || co !== (a >= b)) begin
                errors = errors + 1;
                $display("mismatch a=%0d b=%0d: d=%b co=%b", a, b, d, co);
            end
        end
        $display("vectors 256 errors %0d", errors);
        $finish;
    end
endmodule
