// ==========================================================================
// tb_sub4.v
// All 256 vectors of the routed bo_sub4, both chains
// ==========================================================================

// Prints one line per vector: a, b, d_exact, co_exact, d_approx and
// co_approx, in decimal. block/report.py and the block tests read it.
`timescale 1ns/1ps
module tb;
    reg  [3:0] a, b;
    wire [3:0] d_exact, d_approx;
    wire       co_exact, co_approx;
    integer    vector;

    bo_sub4 dut (.a(a), .b(b), .d_exact(d_exact), .co_exact(co_exact),
                 .d_approx(d_approx), .co_approx(co_approx),
                 .maj_a(1'b0), .maj_b(1'b0), .maj_c(1'b0), .maj_x(),
                 .ha_a(1'b0), .ha_b(1'b0), .ha_s(), .ha_co());

    initial begin
        for (vector = 0; vector < 256; vector = vector + 1) begin
            {b, a} = vector;
            #10;
            $display("vector %0d %0d %0d %0d %0d %0d", a, b, d_exact, co_exact, d_approx, co_approx);
        end
        $display("end");
        $finish;
    end
endmodule
