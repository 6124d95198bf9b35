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
set record [botari::sizing::column [botari::sizing::load [file join $root cells brstage.sizing] sky130] final]

# The delay point has twice-wide nfets in the NOR and minimum pfets, so the
# rise is about twice the fall and a swap of the two shows.
set skewed $record
foreach name {wp_in wp_rst} { dict set skewed $name 0.42 }
foreach name {wn_in wn_foot} { dict set skewed $name 1.0 }

set recorded [file join $scratch recorded.spice]
set lopsided [file join $scratch skewed.spice]
botari::netlist::write $recorded sky130 brstage $record test
botari::netlist::write $lopsided sky130 brstage $skewed test

# The cell brstage_wide has the recorded sizes but XMNA_IN four times as
# wide, so that only NOR A's pull-down changes.
set widened [file join $scratch widened.spice]
set wide_record [dict replace $record wn_in [expr {4.0 * [dict get $record wn_in]}]]
botari::ngspice::write_lines $widened [lmap plain [botari::netlist::lines sky130 brstage_wide $record test] \
    wide [botari::netlist::lines sky130 brstage_wide $wide_record test] {
        expr {[string match XMNA_IN* $plain] ? $wide : $plain}
    }]

# Two chains as in the delay bench, of brstage and of brstage_wide, side
# by side in one deck with NOR A or NOR B selected in every stage.
proc isolation_job {select} {
    global corner header recorded widened
    namespace upvar botari::bench edge edge start start width width stop stop tran_step tran_step
    set middle [expr {[dict get $corner vdd] / 2.0}]
    lassign [expr {$select eq "a" ? {{vdd} 0} : {0 {vdd}}}] c cb
    set circuit [list ".include \"$recorded\"" ".include \"$widened\"" "Vdd  vdd 0 {vdd}" "Vrst rst 0 0" \
        "Vc   c   0 $c" "Vcb  cb  0 $cb" "Vs   s   0 pulse(0 {vdd} $start $edge $edge $width [expr {2.0 * $width}])"]
    set control [list "tran $tran_step $stop"]
    foreach cell {brstage brstage_wide} name {plain wide} {
        set node s
        foreach stage {1 2 3 4} {
            lappend circuit "X$name$stage $node $name$stage rst c cb vdd 0 $cell"
            set node $name$stage
        }
        lappend control \
            "meas tran ${name}_in_rise  when v(${name}2)=$middle rise=1" \
            "meas tran ${name}_out_fall when v(${name}3)=$middle fall=1" \
            "meas tran ${name}_in_fall  when v(${name}2)=$middle fall=1" \
            "meas tran ${name}_out_rise when v(${name}3)=$middle rise=1" \
            "let ${name}_rise = (${name}_out_rise - ${name}_in_fall) * 1e12" \
            "let ${name}_fall = (${name}_out_fall - ${name}_in_rise) * 1e12"
    }
    return [dict create tag isolation-$select corner $corner header [dict get $header lines] \
        circuit $circuit control $control results {plain_rise plain_fall wide_rise wide_fall}]
}

# fit, trip, delay and isolation runs
set results [botari::ngspice::batch [list \
    [botari::fit::job sky130 $corner] \
    [botari::bench::trip_job $corner $header $recorded a] \
    [botari::bench::delay_job $corner $header $lopsided] \
    [botari::bench::delay_job $corner $header $recorded] \
    [isolation_job a] \
    [isolation_job b]]]
set tables [dict get [lindex $results 0] tables]
set fit [dict create]
foreach type {nfet pfet} prefix {n p} {
    dict set fit $type [botari::fit::device [dict get $tables ${prefix}_gate] \
        [dict get $tables ${prefix}_drain] [dict get $tables ${prefix}_body] [dict get $corner vdd]]
}
set simulated_trip  [dict get [lindex $results 1] values trip_v_a]
set simulated_delay [dict get [lindex $results 2] values]
set recorded_delay  [dict get [lindex $results 3] values]
set isolation       [dict create a [dict get [lindex $results 4] values] b [dict get [lindex $results 5] values]]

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

# The output stays below vdd less the body-biased threshold, where an on
# device at the output still conducts.
test equations-4.1 {a very wide on device carries the switching device's current in either order} -body {
    set nfet  [dict get $fit nfet]
    set alone [botari::fit::current $nfet 1.2 0.6 2.8]
    lmap order {{switching on} {on switching}} {
        within [expr {[botari::equations::stack $nfet $order 2.8 1e6 1.2 0.6] / $alone}] 1.0 0.001
    }
} -result {1 1}

test equations-4.2 {bisection without a sign change fails} -body {
    botari::equations::bisect {apply {x {expr {$x + 1.0}}}} 0.0 1.0
} -returnCodes error -match glob -result "no root of * between 0.0 and 1.0 *"

# With the on device at the output the switching device keeps its whole
# gate drive, and the on device takes the body effect instead.
test equations-4.3 {a switching device at the rail carries more than one at the output} -body {
    set nfet [dict get $fit nfet]
    expr {[botari::equations::stack $nfet {on switching} 2.8 2.8 0.9 0.9]
        > 1.05 * [botari::equations::stack $nfet {switching on} 2.8 2.8 0.9 0.9]}
} -result 1

test equations-4.4 {an unknown stack order fails} -body {
    botari::equations::stack [dict get $fit nfet] {on on} 2.8 2.8 0.9 0.9
} -returnCodes error -result "stack order 'on on' is neither {switching on} nor {on switching}"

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

# ---- isolation ---------------------------------------------------

# The off footer of the unselected NOR stands between out and its stack,
# so out sees only that footer's drain and the wide XMNA_IN must leave
# both delays within 3 %. With NOR A selected the same device switches
# and loads out through the on footer, so both delays move by more.
proc widening {select} {
    global isolation
    lmap edge {rise fall} {
        set plain [dict get $isolation $select plain_$edge]
        within [dict get $isolation $select wide_$edge] $plain [expr {0.03 * $plain}]
    }
}

test equations-6.1 {with NOR B selected a 4x XMNA_IN leaves rise and fall within 3 % at tt} -body {
    widening b
} -result {1 1}

test equations-6.2 {with NOR A selected a 4x XMNA_IN moves rise and fall by more than 3 % at tt} -body {
    widening a
} -result {0 0}

cleanupTests
