# ------------------------------------------------------------------
# fit.test   alpha-power fit and its input order
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set limits  [file join $root signoff brpuf.limits.toml]
set scratch [file join $root build tests fit]
source [file join $root botari botari.tcl]

file delete -force $scratch
botari::ngspice::configure -base [file join $scratch runs]
set corner [dict get [botari::corners::load $limits] tt]
set tables [dict get [botari::ngspice::run [botari::fit::job sky130 $corner]] tables]

proc shuffled {points seed} {
    expr {srand($seed)}
    set keyed [lmap point $points {list [expr {rand()}] $point}]
    return [lmap pair [lsort -real -index 0 $keyed] {lindex $pair 1}]
}

proc fitted {prefix order} {
    global tables
    set sweeps {}
    foreach sweep {gate drain body} {
        set points [dict get $tables ${prefix}_$sweep]
        switch -- $order {
            ascending  { set points [lsort -real -index 0 $points] }
            descending { set points [lsort -real -decreasing -index 0 $points] }
            shuffled   { set points [shuffled $points 7] }
        }
        lappend sweeps $points
    }
    return [botari::fit::device {*}$sweeps 1.80]
}

# ---- order -------------------------------------------------------

foreach type {nfet pfet} prefix {n p} {
    test fit-1.$prefix "the $type fit is the same for ascending, descending and shuffled sweeps" -body {
        set ascending [fitted $prefix ascending]
        list [expr {[fitted $prefix descending] eq $ascending}] [expr {[fitted $prefix shuffled] eq $ascending}] \
            [lsort [dict keys $ascending]]
    } -result {1 1 {alpha eta k lambda vdd vdsat vt}}
}

# ---- values ------------------------------------------------------

test fit-2.1 {the fitted law gives the simulated current of both devices at four points within 5 %} -body {
    set errors {}
    foreach type {nfet pfet} prefix {n p} {
        set device [fitted $prefix ascending]
        set gate   [dict get $tables ${prefix}_gate]
        set drain  [dict get $tables ${prefix}_drain]
        foreach {table index vgs vds} [list $gate 90 0.9 1.8 $gate 180 1.8 1.8 $drain 20 1.8 0.2 $drain 60 1.8 0.6] {
            lassign [lindex $table $index] voltage simulated
            set model [botari::fit::current $device $vgs $vds [expr {1.0 / 0.15}]]
            if {abs($model / $simulated - 1.0) > 0.05} {
                lappend errors "$type at vgs=$vgs vds=$vds: $model against $simulated"
            }
        }
    }
    set errors
} -result {}

test fit-2.2 {a sweep made from known parameters gives them back} -body {
    set sweep {}
    for {set step 0} {$step <= 180} {incr step} {
        set voltage [expr {$step * 0.01}]
        set current [expr {$voltage > 0.55 ? 2e-5 * 6.0 * pow($voltage - 0.55, 1.4) : 1e-12}]
        lappend sweep [list $voltage $current]
    }
    set device [botari::fit::alpha_power [shuffled $sweep 3] 6.0]
    lmap key {vt alpha k} {format %.4g [dict get $device $key]}
} -result {0.55 1.4 2e-05}

# ---- picks -------------------------------------------------------

test fit-3.1 {the peak current is found in either order} -body {
    set points {{0.0 1e-9} {0.5 3e-5} {1.0 2e-5}}
    list [botari::fit::peak $points] [botari::fit::peak [lreverse $points]]
} -result {3e-5 3e-5}

test fit-3.2 {the golden-section search finds the least value from either side} -body {
    list [format %.4f [botari::fit::golden {apply {x {expr {($x - 0.3) ** 2}}}} 0.0 1.0 1e-6]] \
        [format %.4f [botari::fit::golden {apply {x {expr {($x - 0.7) ** 2}}}} 0.0 1.0 1e-6]]
} -result {0.3000 0.7000}

# ---- rejected sweeps ---------------------------------------------

test fit-4.1 {a sweep holding one voltage twice is rejected} -body {
    botari::fit::alpha_power {{0.5 1e-6} {0.5 2e-6} {1.0 1e-5}}
} -returnCodes error -result "sweep holds voltage 0.5 twice"

test fit-4.2 {a sweep without current is rejected} -body {
    botari::fit::alpha_power {{0.0 0.0} {0.5 0.0} {1.0 0.0}}
} -returnCodes error -result "sweep carries no current"

test fit-4.3 {a sweep point that is not two numbers is rejected} -body {
    botari::fit::alpha_power {{0.0 0.0} {0.5 nan} {1.0 1e-5}}
} -returnCodes error -result "sweep point '0.5 nan' is not a voltage and a current"

cleanupTests
