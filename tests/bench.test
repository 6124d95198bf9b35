# ------------------------------------------------------------------
# bench.test   sign-off command bench of the stage
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set limits  [file join $root signoff brpuf.limits.toml]
set scratch [file join $root build tests bench]
set botari  [file join $root botari botari.tcl]
source $botari

file delete -force $scratch
file mkdir $scratch
set corner [dict get [botari::corners::load $limits] tt]
set header [file join $scratch header.spice]
botari::ngspice::write_lines $header [botari::kit::header sky130 $corner]
set broken [file join $scratch broken_header.spice]
botari::ngspice::write_lines $broken [list ".include [file join $cases absent.spice]" ".param vdd=1.80"]

# bench under sign-off settings
proc bench {settings} {
    global env root botari scratch header
    set folder [file join $scratch run[incr ::runs]]
    file mkdir $folder
    set given [dict merge [dict create SIGNOFF_HEADER $header \
        SIGNOFF_NETLIST [file join $root cells brstage.spice] SIGNOFF_DIR $folder \
        SIGNOFF_CORNER tt SIGNOFF_PROCESS tt SIGNOFF_VDD 1.80 SIGNOFF_TEMP 27 SIGNOFF_SEED ""] $settings]
    set saved [array get env SIGNOFF_*]
    dict for {name value} $given {
        if {$value eq "" && $name ne "SIGNOFF_SEED"} {
            unset -nocomplain env($name)
        } else {
            set env($name) $value
        }
    }
    set code [catch {exec [info nameofexecutable] $botari bench stage 2>@1} output]
    array unset env SIGNOFF_*
    array set env $saved
    return [list $code [string map {"\nchild process exited abnormally" ""} $output]]
}

# ---- figures -----------------------------------------------------

test bench-1.1 {the bench prints its seven figures as name = number} -body {
    lassign [bench {}] code output
    set names {}
    foreach line [split $output \n] {
        if {![regexp "^(\\w+) = ($botari::ngspice::number)\$" $line -> name value]} {
            error "line '$line' is not name = number"
        }
        dict set figures $name $value
        lappend names $name
    }
    list $code $names [dict get $figures full_length_runs] [dict get $figures sim_ns] \
        [expr {abs([dict get $figures trip_v_a] - 0.9) < 0.03}] \
        [expr {[dict get $figures trip_v_a] == [dict get $figures trip_v_b]}] \
        [expr {[dict get $figures t_rise_ps] > 20 && [dict get $figures t_rise_ps] < 500}] \
        [expr {[dict get $figures t_fall_ps] > 20 && [dict get $figures t_fall_ps] < 500}] \
        [expr {[dict get $figures core_seconds] > 0}]
} -result {0 {trip_v_a trip_v_b t_rise_ps t_fall_ps core_seconds sim_ns full_length_runs} 0 2.2 1 1 1 1 1}

# ---- failures ----------------------------------------------------

test bench-2.1 {a garbled netlist fails with the ngspice error} -body {
    bench [list SIGNOFF_NETLIST [file join $cases netlists garbled.spice]]
} -match glob -result {1 {botari: ngspice run trip-a at tt failed: Error: unknown subckt: x1.xmpa_in out ina*}}

test bench-2.2 {a netlist that never closes the cell fails} -body {
    bench [list SIGNOFF_NETLIST [file join $cases netlists unclosed.spice]]
} -match glob -result {1 {botari: netlist *unclosed.spice does not close .subckt brstage with .ends}}

test bench-2.3 {a header that names a missing model file fails} -body {
    bench [list SIGNOFF_HEADER $broken]
} -match glob -result {1 {botari: ngspice run trip-a at tt failed: Error: Could not find include file *absent.spice*}}

test bench-2.4 {a run outside the sign-off tool fails} -body {
    bench {SIGNOFF_HEADER {}}
} -result {1 {botari: SIGNOFF_HEADER is not set: bench stage runs under the sign-off tool's command bench}}

test bench-2.5 {a temperature that the header does not set fails} -body {
    bench {SIGNOFF_TEMP 125}
} -match glob -result {1 {botari: ngspice run trip-a at tt failed: it ran at 27.000000 C, not 125 C*}}

cleanupTests
