# ------------------------------------------------------------------
# noise_runs.test   repeatable noise runs and kept mismatch
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests noise_runs]
source [file join $root botari botari.tcl]

file delete -force $scratch
file mkdir $scratch
botari::ngspice::configure -base [file join $scratch runs] -limit 3

set kit    [botari::project_kit]
set corner [dict get [botari::corners::load $botari::limits] tt]
set vdd    [dict get $corner vdd]
set nodes  {x1.ring0 x1.ring1 x1.ring2 x1.ring3 x1.ring4 x1.ring5 x1.ring6 x1.ring7}
set probes {ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 resp}
set bits   [dict create 2 {0 1 1 0 1 0 0 1} 5 {1 0 1 1 0 0 1 0}]
set tran   "tran 10p 40n"

# ---- ring decks --------------------------------------------------

# Each run is {challenge noise_seed}, and lines matching a pattern in
# drop are left out of the control lines. The last run's waveforms are
# written as tables, with its challenge levels read at 2 ns.
proc ring_job {tag runs {drop {}}} {
    global root kit corner vdd nodes probes bits tran
    set sources [botari::noise::source_lines $nodes 240e-9 200e-12]
    set circuit [list \
        ".include \"[file join $root cells brstage.spice]\"" \
        ".include \"[file join $root cells brring8.spice]\"" \
        "Vdd vdd 0 {vdd}" \
        "Vrst rst 0 PULSE({vdd} 0 4n 20p 20p 1 2)"]
    foreach stage {0 1 2 3 4 5 6 7} {
        lappend circuit "Vc$stage c$stage 0 0" "Vcb$stage cb$stage 0 0"
    }
    lappend circuit "X1 rst c0 c1 c2 c3 c4 c5 c6 c7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 resp vdd 0 brring8" {*}$sources

    # runs
    set control {}
    foreach run $runs {
        lassign $run challenge noise_seed
        foreach line [botari::noise::challenge_lines $challenge [dict get $bits $challenge] $noise_seed $tran $vdd $sources] {
            set kept 1
            foreach pattern $drop {
                if {[string match $pattern $line]} {
                    set kept 0
                }
            }
            if {$kept} {
                lappend control $line
            }
        }
    }

    # waveforms and levels
    foreach probe $probes node [list {*}$nodes resp] {
        lappend control "wrdata $probe.dat v($node)"
    }
    set results {}
    foreach stage {0 1 2 3 4 5 6 7} {
        lappend control "meas tran level$stage find v(c$stage) at=2n"
        lappend results level$stage
    }
    return [dict create tag $tag corner $corner header [botari::kit::header $kit $corner] \
        circuit $circuit control $control results $results tables $probes]
}

# ---- chain decks -------------------------------------------------

# Four stages in a chain with mismatch on. The delay of the second
# stage is measured after a plain run, after setseed 7, and after the
# lines of a challenge run.
proc chain_job {tag mismatch_seed {again 1}} {
    global root kit corner vdd
    set half    [expr {$vdd / 2.0}]
    set circuit [list \
        ".include \"[file join $root cells brstage.spice]\"" \
        "Vdd vdd 0 {vdd}" \
        "Vrst rst 0 0" \
        "Vc0 c 0 {vdd}" \
        "Vcb0 cb 0 0" \
        "Vin in 0 PULSE(0 {vdd} 0.5n 20p 20p 2n 4n)" \
        "X1 in n1 rst c cb vdd 0 brstage" \
        "X2 n1 n2 rst c cb vdd 0 brstage" \
        "X3 n2 n3 rst c cb vdd 0 brstage" \
        "X4 n3 n4 rst c cb vdd 0 brstage"]
    set measure "trig v(n1) val=$half rise=1 targ v(n2) val=$half fall=1"
    set control [list "tran 1p 4n" "meas tran delay_first $measure"]
    set results delay_first
    if {$again} {
        lappend control "setseed 7" "tran 1p 4n" "meas tran delay_seeded $measure"
        lappend control {*}[botari::noise::challenge_lines 0 {1} 7 "tran 1p 4n" $vdd {}]
        lappend control "meas tran delay_challenge $measure"
        lappend control "let delay_first = tran1.delay_first" "let delay_seeded = tran2.delay_seeded"
        lappend results delay_seeded delay_challenge
    }
    return [dict create tag $tag corner $corner header [botari::kit::header $kit $corner $mismatch_seed] \
        circuit $circuit control $control results $results]
}

# ---- simulations -------------------------------------------------

# Every deck runs in one batch on first use, the two-run decks first,
# so that the three workers finish together.
proc simulated {name} {
    global simulations
    if {![info exists simulations]} {
        set jobs [list \
            [ring_job after {{2 1} {5 3}}] \
            [ring_job after_unseeded {{2 1} {5 3}} {{setseed *}}] \
            [ring_job alone {{5 3}}] \
            [ring_job alone_unseeded {{5 3}} {{setseed *}}] \
            [chain_job chain_11 11] \
            [chain_job chain_12 12 0]]
        if {[catch {botari::ngspice::batch $jobs} results]} {
            set simulations [list error $results]
        } else {
            set found [dict create]
            foreach job $jobs result $results {
                dict set found [dict get $job tag] $result
            }
            set simulations [list ok $found]
        }
    }
    lassign $simulations kind found
    if {$kind eq "error"} {
        error $found
    }
    return [dict get $found $name]
}

# values at every 10 ps from 0 to 40 ns, linear between time points
proc sampled {rows} {
    set values {}
    set index  0
    set last   [expr {[llength $rows] - 1}]
    for {set step 0} {$step <= 4000} {incr step} {
        set time [expr {$step * 1e-11}]
        while {$index < $last - 1 && [lindex $rows $index+1 0] <= $time} {
            incr index
        }
        lassign [lindex $rows $index] time_0 value_0
        lassign [lindex $rows $index+1] time_1 value_1
        if {$time_1 == $time_0} {
            lappend values $value_1
        } else {
            lappend values [expr {$value_0 + ($value_1 - $value_0) * ($time - $time_0) / ($time_1 - $time_0)}]
        }
    }
    return $values
}

# largest difference between two runs' waveforms of one probe
proc worst {first second probe} {
    set worst 0.0
    foreach one [sampled [dict get [simulated $first] tables $probe]] \
            two [sampled [dict get [simulated $second] tables $probe]] {
        set worst [expr {max($worst, abs($one - $two))}]
    }
    return $worst
}

# probes whose waveforms differ by more than 1 uV anywhere
proc differing {first second} {
    global probes
    lmap probe $probes {
        if {[worst $first $second $probe] <= 1e-6} continue
        set probe
    }
}

proc differ {first second} {
    global probes
    foreach probe $probes {
        if {[worst $first $second $probe] > 1e-6} {
            return 1
        }
    }
    return 0
}

proc levels {name} {
    global vdd
    lmap stage {0 1 2 3 4 5 6 7} {
        expr {round([dict get [simulated $name] values level$stage] / $vdd)}
    }
}

proc delay {name which} {
    return [dict get [simulated $name] values delay_$which]
}

# ---- repeatability -----------------------------------------------

test noise_runs-1.1 {challenge 5 at noise seed 3 gives the same waveforms alone and after challenge 2} -body {
    list [levels alone] [levels after] [differing alone after]
} -result {{1 0 1 1 0 0 1 0} {1 0 1 1 0 0 1 0} {}}

test noise_runs-1.2 {without setseed the same two runs differ} -body {
    differ alone_unseeded after_unseeded
} -result 1

# ---- mismatch ----------------------------------------------------

test noise_runs-2.1 {the mismatch sample keeps its stage delay across setseed and a challenge run} -body {
    set deck  [botari::ngspice::read_text [file join [dict get [simulated chain_11] folder] deck.sp]]
    set first [delay chain_11 first]
    list [regexp -line {^\.option seed=11$} $deck] [regexp -line {^\.param MC_MM_SWITCH=1$} $deck] \
        [expr {abs([delay chain_11 seeded] - $first) < 0.01e-12}] \
        [expr {abs([delay chain_11 challenge] - $first) < 0.01e-12}]
} -result {1 1 1 1}

test noise_runs-2.2 {two mismatch seeds give different stage delays} -body {
    expr {abs([delay chain_11 first] - [delay chain_12 first]) > 0.1e-12}
} -result 1

# ---- seeds -------------------------------------------------------

test noise_runs-3.1 {seeds are distinct over every noise seed and challenge index} -body {
    set seen [dict create]
    for {set noise_seed 1} {$noise_seed <= 99} {incr noise_seed} {
        for {set challenge 0} {$challenge <= 999} {incr challenge} {
            dict set seen [botari::noise::seed $noise_seed $challenge] 1
        }
    }
    set numbers [lsort -integer [dict keys $seen]]
    list [dict size $seen] [lindex $numbers 0] [lindex $numbers end]
} -result {99000 1000 99999}

test noise_runs-3.2 {a value just past each limit fails} -body {
    lmap pair {{0 0} {100 999} {1 -1} {99 1000}} {
        catch {botari::noise::seed {*}$pair} message
        set message
    }
} -result {{noise seed 0 lies outside 1 to 99} {noise seed 100 lies outside 1 to 99} {challenge index -1 lies outside 0 to 999} {challenge index 1000 lies outside 0 to 999}}

test noise_runs-3.3 {garbled seeds and challenge indices fail} -body {
    lmap pair {{3.0 5} {x 5} {{} 5} {010 5} {3 5.5} {3 0x5} {3 { 5}}} {
        catch {botari::noise::seed {*}$pair}
    }
} -result {1 1 1 1 1 1 1}

test noise_runs-3.4 {a non-positive or garbled sigma or sample time fails} -body {
    lmap pair {{0 200e-12} {-240e-9 200e-12} {240e-9 0} {240e-9 -1e-12} {240n 200e-12} {NaN 200e-12}} {
        catch {botari::noise::source_lines {x1.ring0} {*}$pair} message
        set message
    }
} -result {{noise current sigma '0' is not a positive number} {noise current sigma '-240e-9' is not a positive number} {noise sample time '0' is not a positive number} {noise sample time '-1e-12' is not a positive number} {noise current sigma '240n' is not a positive number} {noise current sigma 'NaN' is not a positive number}}

# ---- run lines ---------------------------------------------------

test noise_runs-4.1 {one Gaussian trrandom source a node, and a node given twice fails} -body {
    list [botari::noise::source_lines {x1.ring0 x2.ring0} 240e-9 200e-12] \
        [catch {botari::noise::source_lines {x1.ring0 x1.ring0} 240e-9 200e-12}]
} -result {{{inoise_x1_ring0 x1.ring0 0 trrandom(2 2e-10 0 2.4e-07 0)} {inoise_x2_ring0 x2.ring0 0 trrandom(2 2e-10 0 2.4e-07 0)}} 1}

test noise_runs-4.2 {a run alters the challenge, restarts every source, sets its seed and runs} -body {
    set sources [botari::noise::source_lines {x1.ring0} 240e-9 200e-12]
    botari::noise::challenge_lines 7 {1 0} 3 "tran 10p 40n" 1.80 $sources
} -result {{alter vc0 dc = 1.8} {alter vcb0 dc = 0} {alter vc1 dc = 0} {alter vcb1 dc = 1.8} {alter @inoise_x1_ring0[trrandom] = [ 2 2e-10 0 2.4e-07 0 ]} {setseed 3007} {tran 10p 40n}}

test noise_runs-4.3 {a bad bit, tran line, supply or source line fails} -body {
    set sources [botari::noise::source_lines {x1.ring0} 240e-9 200e-12]
    list [catch {botari::noise::challenge_lines 7 {1 2} 3 "tran 10p 40n" 1.80 $sources}] \
        [catch {botari::noise::challenge_lines 7 {} 3 "tran 10p 40n" 1.80 $sources}] \
        [catch {botari::noise::challenge_lines 7 {1 0} 3 "op" 1.80 $sources}] \
        [catch {botari::noise::challenge_lines 7 {1 0} 3 "tran 10p 40n" 0 $sources}] \
        [catch {botari::noise::challenge_lines 7 {1 0} 3 "tran 10p 40n" 1.80 {{R1 a 0 1k}}}] \
        [catch {botari::noise::challenge_lines 1000 {1 0} 3 "tran 10p 40n" 1.80 $sources}]
} -result {1 1 1 1 1 1}

cleanupTests
