// ------------------------------------------------------------------
// harness.vh   clock, instance and checks shared by the testbenches
// ------------------------------------------------------------------

    localparam real PERIOD = 1000.0;    // ns per cycle at 1 GHz
    localparam real LIMIT  = 30000.0;   // watchdog, ns

    reg        clk       = 1'b0;
    reg        run       = 1'b0;
    reg  [3:0] first     = 4'd0;
    reg        hold      = 1'b0;
    reg        resp_a    = 1'b0;
    reg        resp_b    = 1'b0;
    reg        reference = 1'b0;

    wire       rst;
    wire [7:0] c;
    wire [7:0] cb;
    wire [3:0] index;
    wire       response_a;
    wire       response_b;
    wire       settled_a;
    wire       settled_b;
    wire       settled_ref;
    wire       valid;

    real       origin = 0.5;            // rising edge that starts cycle 1
    integer    checks = 0;

    brctl dut (
        .clk         (clk),
        .run         (run),
        .first       (first),
        .hold        (hold),
        .resp_a      (resp_a),
        .resp_b      (resp_b),
        .reference   (reference),
        .rst         (rst),
        .c           (c),
        .cb          (cb),
        .index       (index),
        .response_a  (response_a),
        .response_b  (response_b),
        .settled_a   (settled_a),
        .settled_b   (settled_b),
        .settled_ref (settled_ref),
        .valid       (valid)
    );

    // ---- clock and watchdog --------------------------------------

    always #0.5 clk = ~clk;

    initial begin
        $timeformat(-9, 3, " ns", 0);
        #(LIMIT);
        $fatal(1, "FAIL watchdog expired at %t", $realtime);
    end

    // ---- challenge list ------------------------------------------

    function [7:0] challenge_of(input [3:0] number);
        case (number)
            4'd0:    challenge_of = 8'ha7;
            4'd1:    challenge_of = 8'h47;
            4'd2:    challenge_of = 8'hcd;
            4'd3:    challenge_of = 8'hed;
            4'd4:    challenge_of = 8'h8b;
            4'd5:    challenge_of = 8'he0;
            4'd6:    challenge_of = 8'hbe;
            4'd7:    challenge_of = 8'h9a;
            4'd8:    challenge_of = 8'h9b;
            4'd9:    challenge_of = 8'h10;
            4'd10:   challenge_of = 8'he6;
            4'd11:   challenge_of = 8'h8f;
            4'd12:   challenge_of = 8'h90;
            4'd13:   challenge_of = 8'hc1;
            4'd14:   challenge_of = 8'h5a;
            4'd15:   challenge_of = 8'h7d;
        endcase
    endfunction

    // ---- complement ----------------------------------------------

    always @(c, cb)
        #0.001 if (cb !== ~c)
            $fatal(1, "FAIL cb %h is not the complement of c %h at %t", cb, c, $realtime);

    // ---- timing --------------------------------------------------

    function real cycle_start(input integer number);
        cycle_start = origin + (number - 1) * PERIOD;
    endfunction

    task automatic wait_until(input real moment);
        if (moment < $realtime)
            $fatal(1, "FAIL testbench asked for %0.3f ns at %t", moment, $realtime);
        #(moment - $realtime);
    endtask

    task automatic wait_cycle(input integer number, input real offset);
        wait_until(cycle_start(number) + offset);
    endtask

    // ---- checks --------------------------------------------------

    task automatic expect_value(input string what, input [31:0] actual, input [31:0] expected);
        checks = checks + 1;
        if (actual !== expected)
            $fatal(1, "FAIL %0s is %0h, expected %0h at %t", what, actual, expected, $realtime);
    endtask

    // Flags of cycle number, read just after the wrap that ends it.
    task automatic expect_cycle(
        input integer number,
        input         settled_a_expected,
        input         settled_b_expected,
        input         settled_ref_expected,
        input         response_a_expected,
        input         response_b_expected
    );
        wait_cycle(number, PERIOD - 0.25);
        expect_value($sformatf("valid before end of cycle %0d", number), valid, number > 1);

        wait_cycle(number, PERIOD + 0.25);
        expect_value($sformatf("valid after cycle %0d", number), valid, 1);
        expect_value($sformatf("settled_a of cycle %0d", number), settled_a, settled_a_expected);
        expect_value($sformatf("settled_b of cycle %0d", number), settled_b, settled_b_expected);
        expect_value($sformatf("settled_ref of cycle %0d", number), settled_ref, settled_ref_expected);
        expect_value($sformatf("response_a of cycle %0d", number), response_a, response_a_expected);
        expect_value($sformatf("response_b of cycle %0d", number), response_b, response_b_expected);
    endtask

    task automatic expect_idle(input [3:0] number);
        reg [7:0] complement;

        complement = ~challenge_of(number);
        expect_value("rst while idle", rst, 0);
        expect_value("valid while idle", valid, 0);
        expect_value("settled_a while idle", settled_a, 0);
        expect_value("settled_b while idle", settled_b, 0);
        expect_value("settled_ref while idle", settled_ref, 0);
        expect_value("response_a while idle", response_a, 0);
        expect_value("response_b while idle", response_b, 0);
        expect_value("index while idle", index, number);
        expect_value("c while idle", c, challenge_of(number));
        expect_value("cb while idle", cb, complement);
    endtask

    task automatic finish;
        $display("brctl tb complete, %0d checks", checks);
        $finish;
    endtask
