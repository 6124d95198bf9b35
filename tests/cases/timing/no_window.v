// A module header without WINDOW, for tests/timing.test
module brctl #(
    parameter CYCLE  = 1000,
    parameter RESET  = 4
) ();
endmodule
