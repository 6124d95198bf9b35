# ------------------------------------------------------------------
# bench_balance.tcl   balance of the extracted ring by bisection
# ------------------------------------------------------------------

namespace eval botari::balance_bench {
    variable span       1e-15
    variable steps      8
    variable challenges {{0 0 0 0 0 0 0 0} {1 1 1 1 1 1 1 1}}
}

# ---- deck --------------------------------------------------------

# One ring of the extracted netlist, its reset and challenge sources,
# the ring bench's starting state and stop monitor, and a capacitor on
# every ring net: added to the even nets for a positive value and to
# the odd ones for a negative value.
proc botari::balance_bench::circuit {netlist vdd timing} {
    set start [dict get $timing start]
    set width [expr {[dict get $timing release] - $start - 20e-12}]
    set circuit [list ".include \"$netlist\"" "Vdd vdd 0 {vdd}" \
        [format "Vrsta rsta 0 PULSE(0 {vdd} %.6g 20p 20p %.6g 2u)" $start $width]]
    set selects {}
    foreach stage $botari::ring_bench::stages {
        lappend circuit "Vc$stage c$stage 0 0" "Vcb$stage cb$stage 0 {vdd}"
        lappend selects c$stage
    }
    foreach stage $botari::ring_bench::stages {
        lappend selects cb$stage
    }
    lappend circuit "Xa rsta [join $selects] respa vdd 0 brring8"
    foreach node [botari::ring_bench::nodes a] stage $botari::ring_bench::stages {
        lappend circuit "C[side $stage]$stage $node 0 0"
    }
    lappend circuit {*}[botari::ring_bench::start_lines a]
    lappend circuit {*}[botari::ring_bench::monitor_lines a a $vdd $timing]
    return $circuit
}

proc botari::balance_bench::side {stage} {
    return [expr {$stage % 2 ? "odd" : "even"}]
}

# The steps of one challenge: both ends of the span, then the
# bisection, which keeps the end whose response differs from the
# midpoint's.
proc botari::balance_bench::step_names {} {
    variable steps
    set names {low high}
    for {set step 1} {$step <= $steps} {incr step} {
        lappend names $step
    }
    return $names
}

proc botari::balance_bench::marker {index step} {
    return "botari: balance $index step $step"
}

proc botari::balance_bench::control {challenges vdd timing} {
    variable span
    set probes [list {*}[botari::ring_bench::vectors a] v(respa) v(hold)]
    set tran   [format "tran %.6g %.6g" $botari::ring_bench::step [dict get $timing end]]
    set lines  [list "option klu" "set wr_singlescale" "set wr_vecnames" "save [join $probes]" \
        [format "stop when v(hold) > %.6g" [expr {$botari::ring_bench::hold / 1e-9}]] \
        [format "let span = %.6g" $span] [format "let half = %.6g" [expr {$vdd / 2.0}]]]

    # Vectors made before the first tran live in the constant plot, which
    # every later plot sees. One made after a tran would belong to that
    # tran's plot alone.
    foreach name {low high added even odd last level level_low} {
        lappend lines "let $name = 0"
    }

    foreach item $challenges {
        lassign $item index bits
        foreach bit $bits stage $botari::ring_bench::stages {
            lappend lines "alter vc$stage dc = [expr {$bit ? [format %.6g $vdd] : 0}]" \
                "alter vcb$stage dc = [expr {$bit ? 0 : [format %.6g $vdd]}]"
        }
        lappend lines "let low = -span" "let high = span"
        foreach step [step_names] {
            switch -- $step {
                low     { lappend lines "let added = low" }
                high    { lappend lines "let added = high" }
                default { lappend lines "let added = (low + high) / 2" }
            }
            lappend lines "let even = (abs(added) + added) / 2" "let odd = (abs(added) - added) / 2"
            foreach stage $botari::ring_bench::stages {
                set side [side $stage]
                lappend lines "alter c$side$stage = \$&$side"
            }

            # A tran that fails leaves the previous plot current, so each
            # starts from an empty plot and a failed one leaves nothing to
            # write. In a control line > redirects output, so the
            # comparison is gt.
            lappend lines "echo [marker $index $step] added \$&added" "setplot new" $tran \
                "wrdata balance${index}_$step.dat [join $probes]" \
                "let last = length(v(xa.ring0)) - 1" \
                "let level = v(xa.ring0)\[last\] gt half"
            switch -- $step {
                low     { lappend lines "let level_low = level" }
                high    {}
                default { lappend lines "if level = level_low" "let low = added" "else" "let high = added" "end" }
            }
        }
    }
    return $lines
}

proc botari::balance_bench::job {tag corner header netlist challenges} {
    set timing [botari::ring_bench::cycle]
    set job [dict create tag $tag corner $corner timing $timing challenges $challenges results {} \
        circuit [circuit $netlist [dict get $corner vdd] $timing] control [control $challenges [dict get $corner vdd] $timing]]
    return [botari::bench::source_of $job $header]
}

# ---- results -----------------------------------------------------

# The added capacitance that each step's marker names in the log. A
# marker of a challenge outside INDICES, the job's challenges, fails.
proc botari::balance_bench::logged {log indices} {
    if {![file isfile $log]} {
        error "log [file tail $log] is missing"
    }
    set added [dict create]
    foreach line [split [botari::ngspice::read_text $log] \n] {
        set line [string trim $line]
        if {![string match "botari: balance *" $line]} {
            continue
        }
        if {![regexp {^botari: balance (\d+) step (\S+) added (\S+)$} $line -> index step value]
                || ![string is double -strict $value]} {
            error "log [file tail $log]: cannot read '$line'"
        }
        if {$index ni $indices} {
            error "log [file tail $log]: challenge $index is logged, but the job holds only\
                [join $indices {, }]"
        }
        if {[dict exists $added $index $step]} {
            error "log [file tail $log]: challenge $index step $step is logged twice"
        }
        dict set added $index $step $value
    }
    return $added
}

# Response of one step's waveform. The run must have stopped with the
# ring valid for the hold time: a run that reaches the end undecided
# fails the bench.
proc botari::balance_bench::response {waveform vdd timing where} {
    set agree $botari::ring_bench::agree
    set hold  $botari::ring_bench::hold
    set last  [lindex [dict get $waveform rows] end 0]
    if {$last >= [dict get $timing end] - 1e-12} {
        error "$where: the ring did not latch by [format %.4g [expr {$last * 1e9}]] ns"
    }
    set since [botari::ring_bench::valid_since $waveform a $vdd]
    if {$since eq "" || $last - $since < $hold - $agree} {
        error "$where: the run stopped at [format %.4g [expr {$last * 1e9}]] ns, where the ring has not been valid\
            for [format %.3g [expr {$hold * 1e9}]] ns"
    }
    botari::ring_bench::check_start $waveform a $vdd $timing 0 $where
    set ring0 [lindex [botari::ring_bench::columns $waveform {v(xa.ring0)}] 0]
    return [expr {[lindex [dict get $waveform rows] end $ring0] > $vdd / 2.0}]
}

# The bisection replayed from the responses, each step's capacitance
# checked against the log, and the balance as the middle of the last
# bracket. A span whose ends give one response holds no balance.
proc botari::balance_bench::balance {index responses added} {
    variable span
    set low  [expr {-$span}]
    set high $span
    foreach step [step_names] {
        if {![dict exists $responses $step] || ![dict exists $added $step]} {
            error "challenge $index has no step $step"
        }
        set expected [switch -- $step {
            low     { set low }
            high    { set high }
            default { expr {($low + $high) / 2.0} }
        }]
        if {abs([dict get $added $step] - $expected) > 1e-6 * $span} {
            error "challenge $index step $step added [dict get $added $step] F, where the bisection gives $expected F"
        }
        set response [dict get $responses $step]
        switch -- $step {
            low  { set at_low $response }
            high {
                if {$response == $at_low} {
                    error "challenge $index gives response $response at both ends of\
                        +-[format %.3g [expr {$span * 1e15}]] fF, so its balance lies outside the span"
                }
            }
            default {
                if {$response == $at_low} {
                    set low $expected
                } else {
                    set high $expected
                }
            }
        }
    }
    return [dict create balance [expr {($low + $high) / 2.0}] at_low $at_low at_zero [dict get $responses 1]]
}

proc botari::balance_bench::results {job result} {
    set vdd     [dict get $job corner vdd]
    set timing  [dict get $job timing]
    set folder  [dict get $result folder]
    set added   [logged [file join $folder run.log] [lmap item [dict get $job challenges] {lindex $item 0}]]
    set figures [dict create]
    set simulated 0.0
    foreach item [dict get $job challenges] {
        lassign $item index
        set responses [dict create]
        foreach step [step_names] {
            set where "challenge $index step $step in $folder"
            set waveform [botari::ring_bench::read_waveform [file join $folder balance${index}_$step.dat]]
            dict set responses $step [response $waveform $vdd $timing $where]
            set simulated [expr {$simulated + [lindex [dict get $waveform rows] end 0]}]
        }
        if {![dict exists $added $index]} {
            error "the log of $folder names no step of challenge $index"
        }
        dict set figures $index [balance $index $responses [dict get $added $index]]
    }
    return [dict create figures $figures sim_ns [expr {$simulated * 1e9}] core_seconds [dict get $result core_seconds]]
}

# the balance of largest size, the first of equal ones
proc botari::balance_bench::worst {balances} {
    set worst {}
    foreach value $balances {
        if {$worst eq "" || abs($value) > abs($worst)} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "no balance to judge"
    }
    return $worst
}

# challenge bits, stage 0 first, as one number
proc botari::balance_bench::value {bits} {
    set value 0
    set stage 0
    foreach bit $bits {
        incr value [expr {$bit << $stage}]
        incr stage
    }
    return $value
}

# ---- sign-off command bench --------------------------------------

proc botari::balance_bench::command {} {
    global env
    variable challenges
    variable span
    variable steps
    botari::bench::settings balance
    botari::netlist::check $env(SIGNOFF_NETLIST) brring8 $botari::ring::ports

    botari::ngspice::configure -base [file join $env(SIGNOFF_DIR) botari] -limit 1
    set corner [dict create name $env(SIGNOFF_CORNER) vdd $env(SIGNOFF_VDD) temp $env(SIGNOFF_TEMP)]
    set items {}
    foreach bits $challenges {
        lappend items [list [value $bits] $bits]
    }
    set job [job balance $corner [dict create file [file normalize $env(SIGNOFF_HEADER)]] \
        [file normalize $env(SIGNOFF_NETLIST)] $items]
    set counts [results $job [botari::ngspice::run $job]]

    set balances {}
    dict for {index found} [dict get $counts figures] {
        puts [format "balance_%d_ff = %.6g" $index [expr {[dict get $found balance] * 1e15}]]
        puts [format "# challenge %d: response %d with the span's least load on the even nets, %d with none added" \
            $index [dict get $found at_low] [dict get $found at_zero]]
        lappend balances [dict get $found balance]
    }
    puts [format "balance_ff = %.6g" [expr {[worst $balances] * 1e15}]]
    puts [format "balance_step_ff = %.6g" [expr {2 * $span / (1 << $steps) * 1e15}]]
    puts [format "core_seconds = %.6g" [dict get $counts core_seconds]]
    puts [format "sim_ns = %.6g" [dict get $counts sim_ns]]
    puts "full_length_runs = 0"
}
