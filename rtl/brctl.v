// ------------------------------------------------------------------
// brctl.v   challenge sequencer and settling monitor
// ------------------------------------------------------------------

module brctl #(
    parameter CYCLE  = 1000,        // clock periods per cycle
    parameter RESET  = 4,           // periods of ring reset
    parameter WINDOW = 96           // periods of confirmation window
) (
    input  wire       clk,
    input  wire       run,          // 0 holds the sequencer idle
    input  wire [3:0] first,        // challenge index of the first cycle
    input  wire       hold,         // ring reset for the whole cycle
    input  wire       resp_a,
    input  wire       resp_b,
    // The name is a common C++ word, which stops a plain --cc build
    // and becomes __SYM__reference in the C++ model. d_cosim takes ports by position, so the waiver is safe.
    // verilator lint_off SYMRSVDWORD
    input  wire       reference,    // known-answer input
    // verilator lint_on SYMRSVDWORD
    output wire       rst,
    output wire [7:0] c,
    output wire [7:0] cb,
    output wire [3:0] index,
    output reg        response_a,
    output reg        response_b,
    output reg        settled_a,
    output reg        settled_b,
    output reg        settled_ref,
    output reg        valid
);

    localparam integer    BITS    = $clog2(CYCLE);
    localparam [BITS-1:0] LAST    = CYCLE - 1;
    localparam [BITS-1:0] RELEASE = RESET;
    localparam [BITS-1:0] OPEN    = CYCLE - WINDOW;

    // ---- state ---------------------------------------------------

    reg            running;
    reg [BITS-1:0] count;
    reg            ring_reset;
    reg            window;
    reg [3:0]      cycle_index;
    reg [7:0]      challenge;

    reg  [3:0]      next_index;
    reg  [7:0]      next_challenge;
    wire            wrap       = running && count == LAST;
    wire [BITS-1:0] next_count = (running && !wrap) ? count + 1'b1 : {BITS{1'b0}};

    wire unsettled_a;
    wire unsettled_b;
    wire unsettled_ref;

    // Power-up state for the simulators. The operating point of the
    // ring bench is solved before the first clock edge, so the idle
    // outputs must already hold.
    initial begin
        running     = 1'b0;
        count       = {BITS{1'b0}};
        ring_reset  = 1'b0;
        window      = 1'b0;
        cycle_index = 4'd0;
        challenge   = 8'h00;
        response_a  = 1'b0;
        response_b  = 1'b0;
        settled_a   = 1'b0;
        settled_b   = 1'b0;
        settled_ref = 1'b0;
        valid       = 1'b0;
    end

    // ---- challenge index -----------------------------------------

    always @* begin
        if (!run || !running)
            next_index = first;
        else if (wrap)
            next_index = cycle_index + 4'd1;
        else
            next_index = cycle_index;
    end

    // ---- challenge ROM -------------------------------------------

    always @* begin
        case (next_index)
            4'd0:    next_challenge = 8'ha7;
            4'd1:    next_challenge = 8'h47;
            4'd2:    next_challenge = 8'hcd;
            4'd3:    next_challenge = 8'hed;
            4'd4:    next_challenge = 8'h8b;
            4'd5:    next_challenge = 8'he0;
            4'd6:    next_challenge = 8'hbe;
            4'd7:    next_challenge = 8'h9a;
            4'd8:    next_challenge = 8'h9b;
            4'd9:    next_challenge = 8'h10;
            4'd10:   next_challenge = 8'he6;
            4'd11:   next_challenge = 8'h8f;
            4'd12:   next_challenge = 8'h90;
            4'd13:   next_challenge = 8'hc1;
            4'd14:   next_challenge = 8'h5a;
            4'd15:   next_challenge = 8'h7d;
        endcase
    end

    // ---- sequencer -----------------------------------------------

    always @(posedge clk) begin
        cycle_index <= next_index;
        challenge   <= next_challenge;

        if (!run) begin
            running     <= 1'b0;
            count       <= {BITS{1'b0}};
            ring_reset  <= 1'b0;
            window      <= 1'b0;
            response_a  <= 1'b0;
            response_b  <= 1'b0;
            settled_a   <= 1'b0;
            settled_b   <= 1'b0;
            settled_ref <= 1'b0;
            valid       <= 1'b0;
        end else begin
            running    <= 1'b1;
            count      <= next_count;
            ring_reset <= hold || next_count < RELEASE;
            window     <= next_count >= OPEN;

            if (wrap) begin
                response_a  <= resp_a;
                response_b  <= resp_b;
                settled_a   <= !unsettled_a;
                settled_b   <= !unsettled_b;
                settled_ref <= !unsettled_ref;
                valid       <= 1'b1;
            end
        end
    end

    // ---- outputs -------------------------------------------------

    // While idle the ROM is read at first without a clock, so that
    // c and cb are right at the operating point. Both come from the
    // one value, because c = cb = 0 holds every ring node high.
    wire [7:0] applied = running ? challenge : next_challenge;

    assign rst   = ring_reset;
    assign c     = applied;
    assign cb    = ~applied;
    assign index = running ? cycle_index : first;

`ifndef SYNTHESIS
    always @(posedge clk)
        assert (cb === ~c) else $fatal(1, "brctl: cb is not the complement of c");
`endif

    // ---- settling monitors ---------------------------------------

    brctl_monitor monitor_a (
        .clk       (clk),
        .window    (window),
        .watched   (resp_a),
        .unsettled (unsettled_a)
    );

    brctl_monitor monitor_b (
        .clk       (clk),
        .window    (window),
        .watched   (resp_b),
        .unsettled (unsettled_b)
    );

    brctl_monitor monitor_ref (
        .clk       (clk),
        .window    (window),
        .watched   (reference),
        .unsettled (unsettled_ref)
    );

endmodule

// ---- settling monitor --------------------------------------------

// An edge of the watched input inside the window sets its mark to
// the inverse of its base, and the pair stays unequal until the
// clock side copies the mark into the base. Only input edges write a
// mark and only clock edges write a base. The copy is made on every
// clock edge that finds the window closed, when no input edge can
// write a mark. An edge that comes with the wrap still finds the
// window open, so it is left out of that cycle's flag and cleared
// at the next clock edge.
//
// The monitor shares this file so that the model builds from one
// source, hence the file-name waiver.
// verilator lint_off DECLFILENAME
module brctl_monitor (
    input  wire clk,
    input  wire window,
    input  wire watched,
    output wire unsettled
);
// verilator lint_on DECLFILENAME

    reg rise_mark;
    reg fall_mark;
    reg rise_base;
    reg fall_base;

    initial begin
        rise_mark = 1'b0;
        fall_mark = 1'b0;
        rise_base = 1'b0;
        fall_base = 1'b0;
    end

    // ---- input edges ---------------------------------------------

    always @(posedge watched)
        if (window)
            rise_mark <= !rise_base;

    always @(negedge watched)
        if (window)
            fall_mark <= !fall_base;

    // ---- clear while closed --------------------------------------

    always @(posedge clk)
        if (!window) begin
            rise_base <= rise_mark;
            fall_base <= fall_mark;
        end

    assign unsettled = (rise_mark != rise_base) || (fall_mark != fall_base);

endmodule
