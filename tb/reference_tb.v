// ------------------------------------------------------------------
// reference_tb.v   known-answer cycles on the reference monitor
// ------------------------------------------------------------------

`timescale 1ns/1ps

module reference_tb;

`include "harness.vh"

    // ---- rings held in reset -------------------------------------

    always @(negedge clk)
        if ($realtime > origin && $realtime < cycle_start(7))
            expect_value("rst under hold", rst, 1);

    // ---- stimulus ------------------------------------------------

    // Cycles 4 to 6 repeat 1 to 3 with every edge 1 ns later, as the
    // ADC bridge of the ring bench delivers them.
    initial begin
        hold = 1'b1;
        wait_until(0.25);
        run = 1'b1;

        wait_cycle(1, 900.0);   reference = 1'b1;
        wait_cycle(2, 930.0);   reference = 1'b0;
        wait_cycle(3, 980.0);   reference = 1'b1;

        wait_cycle(4, 901.0);   reference = 1'b0;
        wait_cycle(5, 931.0);   reference = 1'b1;
        wait_cycle(6, 981.0);   reference = 1'b0;
    end

    // ---- checks --------------------------------------------------

    initial begin
        expect_cycle(1, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0);
        expect_cycle(2, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0);
        expect_cycle(3, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0);
        expect_cycle(4, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0);
        expect_cycle(5, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0);
        expect_cycle(6, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0);
        finish;
    end

endmodule
