# ------------------------------------------------------------------
# timing.tcl   brctl cycle timing shared by the ring benches
# ------------------------------------------------------------------

# brctl counts its cycle in clock periods (rtl/brctl.v parameters
# CYCLE, RESET and WINDOW); tests/timing.test holds the two equal.
namespace eval botari::timing {
    variable clock_period    1e-9
    variable cycle_periods   1000
    variable reset_periods   4
    variable window_periods  96
    variable first_edge      0.5e-9
    variable bridge_delay    1e-9
    variable dac_edge        20e-12
    variable reference_edges {900 930 980}
}

# ---- lengths in seconds ------------------------------------------

proc botari::timing::cycle_length {} {
    variable clock_period
    variable cycle_periods
    return [expr {$cycle_periods * $clock_period}]
}

proc botari::timing::reset_length {} {
    variable clock_period
    variable reset_periods
    return [expr {$reset_periods * $clock_period}]
}

proc botari::timing::window_length {} {
    variable clock_period
    variable window_periods
    return [expr {$window_periods * $clock_period}]
}

proc botari::timing::evaluation_length {} {
    return [expr {[cycle_length] - [reset_length]}]
}

# from the end of reset to the opening of the confirmation window
proc botari::timing::release_to_window {} {
    return [expr {[cycle_length] - [reset_length] - [window_length]}]
}

# last edges of the three known-answer cycles, in s from each cycle's start
proc botari::timing::reference_times {} {
    variable clock_period
    variable reference_edges
    return [lmap periods $reference_edges {expr {$periods * $clock_period}}]
}

# ---- Verilog sources ---------------------------------------------

# Integer parameters NAMES of a Verilog module header, as a dict
proc botari::timing::verilog_parameters {path names} {
    set text [botari::ngspice::read_text $path]
    set values [dict create]
    foreach name $names {
        set found [regexp -all -inline "parameter\\s+$name\\s*=\\s*(\[^,;\\s)\]+)" $text]
        if {[llength $found] != 2} {
            error "[file tail $path] gives parameter $name [expr {[llength $found] / 2}] times, not once"
        }
        set value [lindex $found 1]
        if {![regexp {^[1-9][0-9]*$} $value]} {
            error "[file tail $path] gives parameter $name as '$value', not a whole number"
        }
        dict set values $name $value
    }
    return $values
}

# The 16 entries of a case table of 8-bit hex values, in index order,
# each as a list of bits, stage 0 first
proc botari::timing::verilog_rom {path target} {
    set text [botari::ngspice::read_text $path]
    set entries [dict create]
    foreach {line index value} [regexp -all -inline "4'd(\\d+):\\s*$target\\s*=\\s*8'h(\[0-9a-fA-F\]{2});" $text] {
        if {[dict exists $entries $index]} {
            error "[file tail $path] gives $target entry $index twice"
        }
        dict set entries $index [expr {"0x$value"}]
    }
    set rom {}
    for {set index 0} {$index < 16} {incr index} {
        if {![dict exists $entries $index]} {
            error "[file tail $path] lacks $target entry $index"
        }
        set value [dict get $entries $index]
        lappend rom [lmap stage {0 1 2 3 4 5 6 7} {expr {($value >> $stage) & 1}}]
    }
    return $rom
}
