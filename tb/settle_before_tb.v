// ------------------------------------------------------------------
// settle_before_tb.v   responses that settle before the window
// ------------------------------------------------------------------

`timescale 1ns/1ps

module settle_before_tb;

`include "harness.vh"

    // ---- stimulus ------------------------------------------------

    initial begin
        wait_until(0.25);
        run = 1'b1;

        // cycle 1, last edges one period and 0.1 ns before the window
        wait_cycle(1, 200.0);   resp_a = 1'b1;
        wait_cycle(1, 450.0);   resp_b = 1'b1;
        wait_cycle(1, 600.0);   resp_a = 1'b0;
        wait_cycle(1, 903.0);   resp_a = 1'b1;
        wait_cycle(1, 903.9);   resp_b = 1'b0;

        // cycle 2, edges during reset and early evaluation
        wait_cycle(2, 0.1);     resp_a = 1'b0;
        wait_cycle(2, 2.0);     resp_b = 1'b1;
        wait_cycle(2, 5.0);     resp_a = 1'b1;
        wait_cycle(2, 5.3);     resp_a = 1'b0;
    end

    // ---- checks --------------------------------------------------

    initial begin
        expect_cycle(1, 1'b1, 1'b1, 1'b1, 1'b1, 1'b0);
        expect_cycle(2, 1'b1, 1'b1, 1'b1, 1'b0, 1'b1);
        finish;
    end

endmodule
