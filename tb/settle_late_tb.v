// ------------------------------------------------------------------
// settle_late_tb.v   edges in the second half of the window
// ------------------------------------------------------------------

`timescale 1ns/1ps

module settle_late_tb;

`include "harness.vh"

    // ---- stimulus ------------------------------------------------

    initial begin
        wait_until(0.25);
        run = 1'b1;

        // cycle 1, resp_b 0.1 ns before the wrap
        wait_cycle(1, 952.1);   resp_a = 1'b1;
        wait_cycle(1, 999.9);   resp_b = 1'b1;

        // cycle 2, the last resp_a edge comes with the wrap itself
        wait_cycle(2, 980.0);   resp_a = 1'b0;
        wait_cycle(2, 1000.0);  resp_a = 1'b1;
    end

    // ---- checks --------------------------------------------------

    // The edge at the wrap of cycle 2 may or may not be sampled into
    // response_a, so response_a is read from cycle 3 alone. Cycle 3
    // must come out settled, because that edge is no part of it.
    initial begin
        expect_cycle(1, 1'b0, 1'b0, 1'b1, 1'b1, 1'b1);

        wait_cycle(2, PERIOD + 0.25);
        expect_value("settled_a of cycle 2", settled_a, 0);
        expect_value("settled_b of cycle 2", settled_b, 1);

        expect_cycle(3, 1'b1, 1'b1, 1'b1, 1'b1, 1'b1);
        finish;
    end

endmodule
