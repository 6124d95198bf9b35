// A module header whose RESET is no whole number, for tests/timing.test
module brctl #(
    parameter CYCLE  = 1000,
    parameter RESET  = 4.5,
    parameter WINDOW = 96
) ();
endmodule
