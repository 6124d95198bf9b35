# ------------------------------------------------------------------
# timing.test   cycle timing against brctl and its testbenches
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases timing]
source [file join $root botari botari.tcl]

set rtl     [file join $root rtl brctl.v]
set harness [file join $root tb harness.vh]

# a real number given as NAME = VALUE in a Verilog file
proc real_of {path name} {
    if {![regexp "$name\\s*=\\s*(\[0-9.\]+)\\s*;" [botari::ngspice::read_text $path] -> value]} {
        error "[file tail $path] gives no $name"
    }
    return $value
}

# ---- against brctl -----------------------------------------------

test timing-1.1 {brctl's cycle, reset and window in clock periods are the table's} -body {
    set values [botari::timing::verilog_parameters $rtl {CYCLE RESET WINDOW}]
    list [expr {[dict get $values CYCLE] == $botari::timing::cycle_periods}] \
        [expr {[dict get $values RESET] == $botari::timing::reset_periods}] \
        [expr {[dict get $values WINDOW] == $botari::timing::window_periods}]
} -result {1 1 1}

test timing-1.2 {brctl's challenge ROM is the bench's draw of seed 2012} -body {
    expr {[botari::timing::verilog_rom $rtl next_challenge] eq [botari::ring_bench::challenges 2012 16]}
} -result 1

test timing-1.3 {the cycle in ns: reset 4, window opening 900 after release, cycle 1000} -body {
    lmap value [list [botari::timing::reset_length] [botari::timing::release_to_window] \
        [botari::timing::window_length] [botari::timing::cycle_length] [botari::timing::evaluation_length]] {
        format %.6g [expr {$value * 1e9}]
    }
} -result {4 900 96 1000 996}

# ---- against the testbenches -------------------------------------

test timing-2.1 {the testbench harness has the table's cycle, first edge and challenge list} -body {
    list [expr {abs([real_of $harness PERIOD] * 1e-9 - [botari::timing::cycle_length]) < 1e-15}] \
        [expr {abs([real_of $harness origin] * 1e-9 - $botari::timing::first_edge) < 1e-15}] \
        [expr {[botari::timing::verilog_rom $harness challenge_of] eq [botari::ring_bench::challenges]}]
} -result {1 1 1}

test timing-2.2 {the known-answer testbench puts its first three edges where the bench does} -body {
    set text [botari::ngspice::read_text [file join $root tb reference_tb.v]]
    set edges [lmap {line at} [regexp -all -inline {wait_cycle\(\d, ([0-9.]+)\);\s+reference} $text] {
        expr {round($at)}
    }]
    expr {[lrange $edges 0 2] eq $botari::timing::reference_edges}
} -result 1

# ---- readers -----------------------------------------------------

test timing-3.1 {a missing parameter fails} -body {
    botari::timing::verilog_parameters [file join $cases no_window.v] {CYCLE RESET WINDOW}
} -returnCodes error -result {no_window.v gives parameter WINDOW 0 times, not once}

test timing-3.2 {a parameter that is no whole number fails} -body {
    botari::timing::verilog_parameters [file join $cases garbled.v] {CYCLE RESET WINDOW}
} -returnCodes error -result {garbled.v gives parameter RESET as '4.5', not a whole number}

test timing-3.3 {a ROM entry given twice fails} -body {
    botari::timing::verilog_rom [file join $cases twice.v] next_challenge
} -returnCodes error -result {twice.v gives next_challenge entry 3 twice}

test timing-3.4 {a ROM with an entry missing fails} -body {
    botari::timing::verilog_rom $rtl challenge_of
} -returnCodes error -result {brctl.v lacks challenge_of entry 0}

test timing-3.5 {a missing source fails} -body {
    botari::timing::verilog_parameters [file join $cases none.v] {CYCLE}
} -returnCodes error -match glob -result {couldn't open*none.v*}

cleanupTests
