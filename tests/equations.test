# ------------------------------------------------------------------
# equations.test   equations against ngspice at one point each
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set limits  [file join $root signoff brpuf.limits.toml]
set scratch [file join $root build tests equations]
source [file join $root botari botari.tcl]

file delete -force $scratch
file mkdir $scratch
botari::ngspice::configure -base [file join $scratch runs] -limit 3
set corner [dict get [botari::corners::load $limits] tt]
set header [dict create lines [botari::kit::header sky130 $corner]]
set table  [dict get [botari::capacitance::load [file join $root botari capacitance.table]] tt]
set record [botari::sizing::column [botari::sizing::load [file join $root cells brstage.sizing]] final]

# The delay point has twice-wide nfets in the NOR and minimum pfets, so the
# rise is about twice the fall and a swap of the two shows.
set skewed $record
foreach name {wp_in wp_rst} { dict set skewed $name 0.42 }
foreach name {wn_in wn_foot} { dict set skewed $name 1.0 }

set recorded [file join $scratch recorded.spice]
set lopsided [file join $scratch skewed.spice]
botari::netlist::write $recorded sky130 brstage $record test
botari::netlist::write $lopsided sky130 brstage $skewed test

# fit, trip and delay runs
set results [botari::ngspice::batch [list \
    [botari::fit::job sky130 $corner] \
    [botari::bench::trip_job $corner $header $recorded a] \
    [botari::bench::delay_job $corner $header $lopsided] \
    [botari::bench::delay_job $corner $header $recorded]]]
set tables [dict get [lindex $results 0] tables]
set fit [dict create]
foreach type {nfet pfet} prefix {n p} {
    dict set fit $type [botari::fit::device [dict get $tables ${prefix}_gate] \
        [dict get $tables ${prefix}_drain] [dict get $tables ${prefix}_body] [dict get $corner vdd]]
}
set simulated_trip  [dict get [lindex $results 1] values trip_v_a]
set simulated_delay [dict get [lindex $results 2] values]
set recorded_delay  [dict get [lindex $results 3] values]

proc within {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance}
}

# ---- trip point --------------------------------------------------

# 30 mV holds the equation to the DC sweep. A pull-up twice as strong or
# half as strong moves the trip point by more than 60 mV, so an error of
# a factor of 2 in either network fails.
test equations-1.1 {the trip point of the recorded sizes matches the DC sweep at tt within 30 mV} -body {
    set trip [botari::equations::trip $fit $record]
    list [within $trip $simulated_trip 0.030] [format %.3f $trip] [format %.3f $simulated_trip]
} -match glob -result {1 0.9* 0.9*}

test equations-1.2 {a factor of 2 in the pull-up is outside the trip tolerance} -body {
    set outside {}
    foreach factor {0.5 2.0} {
        set sizes $record
        foreach name {wp_in wp_rst} { dict set sizes $name [expr {[dict get $record $name] * $factor}] }
        lappend outside [expr {![within [botari::equations::trip $fit $sizes] $simulated_trip 0.030]}]
    }
    set outside
} -result {1 1}

# ---- sizing ------------------------------------------------------

test equations-2.1 {the recorded pull-up puts the trip point at vdd/2 at tt} -body {
    set goal [expr {[dict get $corner vdd] / 2.0}]
    list [within [botari::equations::trip $fit $record] $goal 0.005] [within $simulated_trip $goal 0.030]
} -result {1 1}

# ---- delay -------------------------------------------------------

# 25 % holds the equations to the transient of a chain. At this point the
# rise is over twice the fall, so a swapped pair lands far outside, and so
# does a delay off by a factor of 2.
test equations-3.1 {rise and fall of the skewed point match the transient at tt within 25 %} -body {
    set model [botari::equations::delays $fit $table $skewed]
    set rise  [expr {[dict get $model rise] * 1e12}]
    set fall  [expr {[dict get $model fall] * 1e12}]
    set simulated_rise [dict get $simulated_delay t_rise_ps]
    set simulated_fall [dict get $simulated_delay t_fall_ps]
    list [within $rise $simulated_rise [expr {0.25 * $simulated_rise}]] \
        [within $fall $simulated_fall [expr {0.25 * $simulated_fall}]] \
        [within $fall $simulated_rise [expr {0.25 * $simulated_rise}]] \
        [within $rise $simulated_fall [expr {0.25 * $simulated_fall}]] \
        [within [expr {2.0 * $rise}] $simulated_rise [expr {0.25 * $simulated_rise}]] \
        [within [expr {0.5 * $fall}] $simulated_fall [expr {0.25 * $simulated_fall}]]
} -result {1 1 0 0 0 0}

# The recorded sizes carry the diffusion geometry of the layout, so this
# holds the table's diffusion columns and the node sums to the same 25 %.
# Rise and fall are close here, and the skewed point above catches a swap.
test equations-3.2 {rise and fall of the recorded sizes match the transient at tt within 25 %} -body {
    set model [botari::equations::delays $fit $table $record]
    set outcome {}
    foreach edge {rise fall} {
        set delay     [expr {[dict get $model $edge] * 1e12}]
        set simulated [dict get $recorded_delay t_${edge}_ps]
        set margin    [expr {0.25 * $simulated}]
        lappend outcome [within $delay $simulated $margin] [within [expr {2.0 * $delay}] $simulated $margin] \
            [within [expr {0.5 * $delay}] $simulated $margin]
    }
    set outcome
} -result {1 0 0 1 0 0}

# ---- parts -------------------------------------------------------

test equations-4.1 {a stack with a very wide rail device carries the switching device's current} -body {
    set nfet  [dict get $fit nfet]
    set alone [botari::fit::current $nfet 1.2 1.0 2.8]
    set stack [botari::equations::stack $nfet 2.8 1e6 1.2 1.0]
    within [expr {$stack / $alone}] 1.0 0.001
} -result 1

test equations-4.2 {bisection without a sign change fails} -body {
    botari::equations::bisect {apply {x {expr {$x + 1.0}}}} 0.0 1.0
} -returnCodes error -match glob -result "no root of * between 0.0 and 1.0 *"

# ---- capacitance -------------------------------------------------

test equations-5.1 {the capacitance table still matches a fresh measurement at tt} -body {
    set measured [dict get [botari::capacitance::measure sky130 [list $corner]] tt]
    set differ {}
    dict for {name value} $measured {
        if {[format %.4f $value] ne [dict get $table $name]} {
            lappend differ "$name [format %.4f $value] against [dict get $table $name]"
        }
    }
    set differ
} -result {}

cleanupTests
