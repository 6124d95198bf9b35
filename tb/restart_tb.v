// ------------------------------------------------------------------
// restart_tb.v   run taken low during a cycle
// ------------------------------------------------------------------

`timescale 1ns/1ps

module restart_tb;

`include "harness.vh"

    // rst must rise on the edge that starts the cycle and fall after
    // exactly four periods.
    task automatic expect_release(input [3:0] number);
        integer period;

        wait_cycle(1, -0.1);
        expect_value("rst before start", rst, 0);

        for (period = 0; period < 4; period = period + 1) begin
            wait_cycle(1, period + 0.25);
            expect_value($sformatf("rst at count %0d", period), rst, 1);
            expect_value("index at start", index, number);
            expect_value("c at start", c, challenge_of(number));
        end

        wait_cycle(1, 4.25);
        expect_value("rst at count 4", rst, 0);
        expect_value("valid at count 4", valid, 0);
    endtask

    initial begin
        integer step;

        // ---- idle at power-up ------------------------------------

        first = 4'd5;
        wait_until(0.1);
        expect_idle(4'd5);

        // ---- first run -------------------------------------------

        wait_until(0.25);
        run = 1'b1;
        expect_release(4'd5);

        wait_cycle(1, 950.0);
        resp_a = 1'b1;
        expect_cycle(1, 1'b0, 1'b1, 1'b1, 1'b1, 1'b0);

        // ---- run low inside the window ---------------------------

        wait_cycle(2, 500.0);
        expect_value("index of cycle 2", index, 6);
        expect_value("c of cycle 2", c, challenge_of(4'd6));

        wait_cycle(2, 920.0);
        resp_a = 1'b0;
        wait_cycle(2, 940.1);
        run = 1'b0;

        wait_cycle(2, 941.25);
        expect_idle(4'd5);

        // ---- first changed while idle ----------------------------

        wait_until(1950.0);
        first = 4'd12;
        wait_until(1950.1);
        expect_idle(4'd12);

        for (step = 0; step < 50; step = step + 1) begin
            wait_until(2000.0 + 10.0 * step);
            expect_idle(4'd12);
        end

        // ---- clean restart ---------------------------------------

        origin = 2500.5;
        wait_until(2500.25);
        run = 1'b1;
        expect_release(4'd12);

        expect_cycle(1, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0);
        expect_value("index after restart", index, 13);

        // ---- run low during reset --------------------------------

        wait_cycle(2, 0.75);
        expect_value("rst at count 0", rst, 1);
        run = 1'b0;

        wait_cycle(2, 1.25);
        expect_idle(4'd12);

        origin = 3600.5;
        wait_until(3600.25);
        run = 1'b1;
        expect_release(4'd12);

        wait_cycle(1, 960.0);
        resp_b = 1'b1;
        expect_cycle(1, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1);

        finish;
    end

endmodule
