// ------------------------------------------------------------------
// settle_early_tb.v   edges in the first half of the window
// ------------------------------------------------------------------

`timescale 1ns/1ps

module settle_early_tb;

`include "harness.vh"

    // ---- stimulus ------------------------------------------------

    initial begin
        wait_until(0.25);
        run = 1'b1;

        // cycle 1, one edge just after the window opens
        wait_cycle(1, 300.0);   resp_a = 1'b1;
        wait_cycle(1, 904.1);   resp_a = 1'b0;
        wait_cycle(1, 930.0);   resp_b = 1'b1;

        // cycle 2, resp_a quiet and resp_b at the middle of the window
        wait_cycle(2, 951.9);   resp_b = 1'b0;
    end

    // ---- checks --------------------------------------------------

    initial begin
        expect_cycle(1, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1);
        expect_cycle(2, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0);
        finish;
    end

endmodule
