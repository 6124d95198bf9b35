// ------------------------------------------------------------------
// short_pulse_tb.v   pulses shorter than a clock period
// ------------------------------------------------------------------

`timescale 1ns/1ps

module short_pulse_tb;

`include "harness.vh"

    // ---- stimulus ------------------------------------------------

    // Rising clock edges fall on whole-ns offsets into each cycle, so
    // every pulse lies between two of them.
    initial begin
        resp_b = 1'b1;
        wait_until(0.25);
        run = 1'b1;

        // cycle 1, 0.3 ns high on resp_a and 0.3 ns low on resp_b
        wait_cycle(1, 930.1);   resp_a = 1'b1;
        wait_cycle(1, 930.4);   resp_a = 1'b0;
        wait_cycle(1, 975.2);   resp_b = 1'b0;
        wait_cycle(1, 975.5);   resp_b = 1'b1;

        // cycle 2, 1 ps on resp_a
        wait_cycle(2, 990.300); resp_a = 1'b1;
        wait_cycle(2, 990.301); resp_a = 1'b0;
    end

    // ---- checks --------------------------------------------------

    initial begin
        expect_cycle(1, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1);
        expect_cycle(2, 1'b0, 1'b1, 1'b1, 1'b0, 1'b1);
        expect_cycle(3, 1'b1, 1'b1, 1'b1, 1'b0, 1'b1);
        finish;
    end

endmodule
