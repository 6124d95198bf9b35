// ------------------------------------------------------------------
// sequence_tb.v   challenge order, reset timing and hold
// ------------------------------------------------------------------

`timescale 1ns/1ps

module sequence_tb;

`include "harness.vh"

    localparam integer CYCLES = 20;
    localparam integer HELD   = 19;     // cycle run with hold = 1

    integer count  = -1;                // model count, -1 while idle
    integer number = 0;                 // model cycle, from 1
    integer high   = 0;                 // periods with rst high
    reg     taken  = 1'b0;              // hold at the last edge

    // ---- model ---------------------------------------------------

    always @(posedge clk) begin
        taken = hold;
        if (!run) begin
            count = -1;
        end else if (count < 0 || count == 999) begin
            count  = 0;
            number = number + 1;
        end else begin
            count = count + 1;
        end
    end

    // ---- compare at every falling edge ---------------------------

    always @(negedge clk) begin
        if (count >= 0) begin
            expect_value("rst", rst, taken || count < 4);
            expect_value("index", index, (number - 1) % 16);
            expect_value("c", c, challenge_of((number - 1) % 16));
            expect_value("cb", cb, {24'd0, ~challenge_of((number - 1) % 16)});

            if (rst)
                high = high + 1;
            if (count == 999) begin
                expect_value($sformatf("periods of rst in cycle %0d", number),
                             high, number == HELD ? 1000 : 4);
                high = 0;
            end
        end
    end

    // ---- stimulus and listed order -------------------------------

    initial begin
        integer cycle;

        wait_until(0.1);
        expect_idle(4'd0);

        wait_until(0.25);
        run = 1'b1;

        for (cycle = 1; cycle <= CYCLES; cycle = cycle + 1) begin
            wait_cycle(cycle, 500.0);
            expect_value($sformatf("index of cycle %0d", cycle), index, (cycle - 1) % 16);
            expect_value($sformatf("c of cycle %0d", cycle), c, challenge_of((cycle - 1) % 16));

            if (cycle == HELD - 1 || cycle == HELD) begin
                wait_cycle(cycle, PERIOD - 0.25);
                hold = cycle == HELD - 1;
            end
        end

        wait_cycle(CYCLES, PERIOD - 0.25);
        expect_value("cycles seen by the model", number, CYCLES);
        finish;
    end

endmodule
