# ------------------------------------------------------------------
# study.test   corner-crossing rule and the balance study
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set botari [file join $root botari botari.tcl]
source $botari

# figures at 1.80 V
proc figures {args} {
    return [dict merge [dict create trip_v_a 0.90 trip_v_b 0.90 t_rise_ps 200.0 t_fall_ps 200.0] $args]
}

proc verdict {figures} {
    set verdict [botari::study::judge $figures 1.80]
    return [list [dict get $verdict works] [llength [dict get $verdict reasons]]]
}

proc study {args} {
    set code [catch {exec [info nameofexecutable] $::botari study {*}$args 2>@1} output]
    return [list $code [string map {"\nchild process exited abnormally" ""} $output]]
}

# ---- bounds ------------------------------------------------------

test study-1.1 {the delay bound is 25 ns over eight stages and five laps} -body {
    botari::study::delay_bound_ps
} -result 625.0

test study-1.2 {a centred stage works} -body {
    verdict [figures]
} -result {1 0}

test study-1.3 {trip points just inside both bounds work} -body {
    verdict [figures trip_v_a 0.541 trip_v_b 1.259]
} -result {1 0}

test study-1.4 {a trip point just under 30 % of vdd fails} -body {
    set verdict [botari::study::judge [figures trip_v_b 0.539] 1.80]
    list [dict get $verdict works] [dict get $verdict reasons]
} -result {0 {{trip_v_b is 0.299 of vdd, outside 0.30 to 0.70}}}

test study-1.5 {a trip point just over 70 % of vdd fails} -body {
    dict get [botari::study::judge [figures trip_v_a 1.261] 1.80] reasons
} -result {{trip_v_a is 0.701 of vdd, outside 0.30 to 0.70}}

test study-1.6 {delays at the bound work} -body {
    verdict [figures t_rise_ps 625.0 t_fall_ps 625.0]
} -result {1 0}

test study-1.7 {a rise just past the bound fails} -body {
    dict get [botari::study::judge [figures t_rise_ps 625.1] 1.80] reasons
} -result {{t_rise_ps is 625.1, above the 625.0 ps bound}}

test study-1.8 {a fall just past the bound fails} -body {
    dict get [botari::study::judge [figures t_fall_ps 625.1] 1.80] reasons
} -result {{t_fall_ps is 625.1, above the 625.0 ps bound}}

test study-1.9 {a delay of zero fails} -body {
    dict get [botari::study::judge [figures t_fall_ps 0.0] 1.80] reasons
} -result {{t_fall_ps is 0.0, not positive}}

test study-1.10 {every broken bound is listed} -body {
    verdict [figures trip_v_a 0.2 trip_v_b 1.6 t_rise_ps 900 t_fall_ps 900]
} -result {0 4}

# ---- worst of two ------------------------------------------------

test study-2.1 {the trip fraction farther from one half is kept, path a low} -body {
    dict get [botari::study::judge [figures trip_v_a 0.7 trip_v_b 1.2] 2.0] trip_fraction
} -result 0.35

test study-2.2 {the trip fraction farther from one half is kept, path b low} -body {
    dict get [botari::study::judge [figures trip_v_a 1.2 trip_v_b 0.7] 2.0] trip_fraction
} -result 0.35

test study-2.3 {the trip fraction farther from one half is kept above one half} -body {
    list [dict get [botari::study::judge [figures trip_v_a 0.9 trip_v_b 1.3] 2.0] trip_fraction] \
        [dict get [botari::study::judge [figures trip_v_a 1.3 trip_v_b 0.9] 2.0] trip_fraction]
} -result {0.65 0.65}

test study-2.4 {the slower edge is kept, rise slower} -body {
    dict get [botari::study::judge [figures t_rise_ps 340.0 t_fall_ps 300.0] 1.80] slower_ps
} -result 340.0

test study-2.5 {the slower edge is kept, fall slower} -body {
    dict get [botari::study::judge [figures t_rise_ps 300.0 t_fall_ps 340.0] 1.80] slower_ps
} -result 340.0

# ---- broken input ------------------------------------------------

test study-3.1 {a missing figure fails} -body {
    botari::study::judge [dict remove [figures] t_fall_ps] 1.80
} -returnCodes error -result {figure t_fall_ps is missing}

test study-3.2 {a garbled figure fails} -body {
    botari::study::judge [figures trip_v_b 0.9x] 1.80
} -returnCodes error -result {figure trip_v_b is '0.9x', not a finite number}

test study-3.3 {an infinite delay fails} -body {
    botari::study::judge [figures t_rise_ps Inf] 1.80
} -returnCodes error -result {figure t_rise_ps is 'Inf', not a finite number}

test study-3.4 {a trip point of NaN fails} -body {
    botari::study::judge [figures trip_v_a NaN] 1.80
} -returnCodes error -result {figure trip_v_a is 'NaN', not a finite number}

test study-3.5 {a supply of zero fails} -body {
    botari::study::judge [figures] 0
} -returnCodes error -result {vdd is '0', not a positive number}

test study-3.6 {a case with a failed run shows its first error} -body {
    botari::study::outcome {{ok {}} {error {no convergence}} {error {timestep too small}}}
} -result {error {no convergence}}

test study-3.7 {a case whose delay crossed before its input fails} -body {
    set values [dict create t_rise_ps -5.0 t_fall_ps 120.0]
    lassign [botari::study::outcome [list [list ok [dict create values $values core_seconds 1.0]]]] kind message
    list $kind $message
} -result {error {t_rise_ps is -5.0: the output crossed before its input}}

test study-3.9 {a case of three good runs gives its figures} -body {
    set runs [list \
        [list ok [dict create values {trip_v_a 0.9} core_seconds 1.0]] \
        [list ok [dict create values {trip_v_b 0.9} core_seconds 1.0]] \
        [list ok [dict create values {t_rise_ps 180.0 t_fall_ps 190.0} core_seconds 2.0]]]
    lassign [botari::study::outcome $runs] kind figures
    list $kind [dict get $figures trip_v_b] [dict get $figures core_seconds] [dict get $figures full_length_runs]
} -result {figures 0.9 4.0 0}

test study-3.8 {a failed bench shows as a row that does not work} -body {
    set corner [dict create name ss_cold process ss vdd 1.62 temp -40]
    lassign [botari::study::rows [list $corner] [list {error {no convergence}}]] rows notes
    list [lindex [lindex $rows 1] end] $notes
} -result {no {{ss_cold: the bench failed: no convergence}}}

# ---- command line ------------------------------------------------

test study-4.1 {a missing extracted netlist fails before any run} -body {
    study crossings -netlist [file join $cases absent.spice]
} -match glob -result {1 {botari: extracted netlist *absent.spice is missing: run make layout and signoff extract signoff/brpuf.toml brstage first}}

test study-4.2 {a netlist that never closes the cell fails before any run} -body {
    study crossings -netlist [file join $cases netlists unclosed.spice]
} -match glob -result {1 {botari: netlist *unclosed.spice does not close .subckt brstage with .ends}}

test study-4.3 {an unknown study fails} -body {
    study corners
} -result {1 {botari: unknown study 'corners': the studies are crossings and balance}}

# ---- balance study -----------------------------------------------

set ring [file join $root cells brring8.spice]

test study-5.1 {the balance study without its extracted netlist fails before any run} -body {
    study balance -netlist [file join $cases absent.spice]
} -match glob -result {1 {botari: extracted netlist *absent.spice is missing: run make layout and signoff extract signoff/brpuf.toml brring8 first}}

test study-5.2 {an added capacitance that is no number fails} -body {
    study balance -netlist $ring -added 0.1f
} -result {1 {botari: -added is '0.1f', not a capacitance in fF}}

test study-5.3 {no noise seed fails} -body {
    study balance -netlist $ring -seeds 0
} -result {1 {botari: -seeds is '0', not a count of noise seeds}}

test study-5.7 {six noise seeds fail, since only seeds 1 to 5 are searched for shared stretches} -body {
    study balance -netlist $ring -seeds 6
} -match glob -result {1 {botari: -seeds 6 lies past noise seed 5, the last whose files are searched*}}

test study-5.4 {an unknown corner fails} -body {
    study balance -netlist $ring -corner nokit
} -match glob -result {1 {botari: corner 'nokit' is not in the limits file*}}

set corner [dict create name tt vdd 1.8 temp 27]
set header [dict create lines {}]
botari::noise::configure_files [file join $root build tests study noise]

proc added {value} {
    set jobs [botari::study::balance_jobs $::corner $::header ring.spice $value 2]
    set loads {}
    foreach line [dict get [lindex $jobs 1] circuit] {
        if {[regexp {^Cadd_(\S+) (\S+) 0 (\S+)$} $line -> name node farads]} {
            lappend loads $node $farads
        }
    }
    list [llength $jobs] [dict get [lindex $jobs 1] tag] $loads
}

test study-5.5 {a positive value loads the even nets of both rings} -body {
    added 0.1e-15
} -result {2 balance2 {xa.ring0 1e-16 xa.ring1 0 xa.ring2 1e-16 xa.ring3 0 xa.ring4 1e-16 xa.ring5 0 xa.ring6 1e-16 xa.ring7 0 xb.ring0 1e-16 xb.ring1 0 xb.ring2 1e-16 xb.ring3 0 xb.ring4 1e-16 xb.ring5 0 xb.ring6 1e-16 xb.ring7 0}}

test study-5.6 {a negative value loads the odd nets} -body {
    lindex [added -0.1e-15] 2
} -result {xa.ring0 0 xa.ring1 1e-16 xa.ring2 0 xa.ring3 1e-16 xa.ring4 0 xa.ring5 1e-16 xa.ring6 0 xa.ring7 1e-16 xb.ring0 0 xb.ring1 1e-16 xb.ring2 0 xb.ring3 1e-16 xb.ring4 0 xb.ring5 1e-16 xb.ring6 0 xb.ring7 1e-16}

cleanupTests
