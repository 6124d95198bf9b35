# ------------------------------------------------------------------
# bench_noise.tcl   intra-instance HD under noise, ripple and drop
# ------------------------------------------------------------------

namespace eval botari::noise_bench {
    variable noise_seeds {1 2 3 4 5}
    variable ripple      {depth 0.05 period 100e-9 edge 1e-9 steps 16}
    variable drop        0.9
    variable header      {corner sample ring challenge noise_seed condition response settled settle_ps}

    # latch-time classes of the seed-1 responses: name, greatest
    # settle time in ps (or least, for the last) and sense
    variable classes {
        within_2ns  2000  below
        within_10ns 10000 below
        after_25ns  25000 above
    }
}

# ---- runs --------------------------------------------------------

# Condition, noise seed and ring job options of each run of a sample.
# Every run is a circuit of its own, so no level expanded from one
# supply is left in the circuit of another.
proc botari::noise_bench::runs {vdd} {
    variable noise_seeds
    variable ripple
    variable drop
    set runs {}
    foreach noise_seed $noise_seeds {
        lappend runs [list nominal $noise_seed {}]
    }
    lappend runs [list ripple 1 [list -ripple $ripple]]
    lappend runs [list drop 1 [list -supply [format %.6g [expr {$drop * $vdd}]]]]
    return $runs
}

proc botari::noise_bench::job {corner header netlist sigma sample_time items condition noise_seed options} {
    return [botari::ring_bench::job ring_noise-$condition-$noise_seed $corner $header $netlist $sigma $sample_time \
        $items -noise_seed $noise_seed {*}$options]
}

# ---- figures -----------------------------------------------------

proc botari::noise_bench::distance {first second} {
    if {[llength $first] != [llength $second] || ![llength $first]} {
        error "responses of [llength $first] and [llength $second] bits cannot be compared"
    }
    set count 0
    foreach one $first two $second {
        incr count [expr {$one != $two}]
    }
    return $count
}

# RESULTS maps condition and noise seed to a dict of ring -> list of
# outcomes in challenge order.
proc botari::noise_bench::responses {results condition noise_seed ring} {
    if {![dict exists $results $condition $noise_seed $ring]} {
        error "no responses of ring $ring at $condition, noise seed $noise_seed"
    }
    return [lmap outcome [dict get $results $condition $noise_seed $ring] {dict get $outcome response}]
}

# Mean HD in percent over every pair of the noise seeds, one ring
proc botari::noise_bench::intra {results ring} {
    variable noise_seeds
    set total 0
    set pairs 0
    set bits  0
    foreach first [lrange $noise_seeds 0 end-1] {
        foreach second [lrange $noise_seeds [expr {[lsearch -exact $noise_seeds $first] + 1}] end] {
            set one [responses $results nominal $first $ring]
            incr total [distance $one [responses $results nominal $second $ring]]
            incr pairs
            set bits [llength $one]
        }
    }
    if {!$pairs} {
        error "intra-instance HD needs two noise seeds or more"
    }
    return [expr {100.0 * $total / ($pairs * $bits)}]
}

# 1 when a seed-1 settle time of SETTLE_PS ps falls in the class
proc botari::noise_bench::in_class {settle_ps limit sense} {
    if {$sense eq "below"} {
        return [expr {$settle_ps <= $limit}]
    }
    return [expr {$settle_ps > $limit}]
}

proc botari::noise_bench::figures {results rings} {
    variable noise_seeds
    variable classes

    # five noise seeds
    set each {}
    foreach ring $rings {
        lappend each [intra $results $ring]
    }
    set figures [dict create intra_noise_pct [expr {[tcl::mathop::+ {*}$each] / double([llength $each])}] \
        intra_noise_max_pct [tcl::mathfunc::max {*}$each]]

    # ripple and drop against noise seed 1
    set ripple  0
    set bits    0
    set flips   0
    set settled 0
    foreach ring $rings {
        set nominal [responses $results nominal 1 $ring]
        incr ripple [distance $nominal [responses $results ripple 1 $ring]]
        incr bits [llength $nominal]
        foreach one [dict get $results nominal 1 $ring] two [dict get $results drop 1 $ring] {
            if {[dict get $one settled] && [dict get $two settled]} {
                incr settled
                incr flips [expr {[dict get $one response] != [dict get $two response]}]
            }
        }
    }
    if {!$settled} {
        error "no response settled both at the corner's supply and at the drop, so intra_drop_settled_pct has no value"
    }
    dict set figures intra_ripple_pct [expr {100.0 * $ripple / $bits}]
    dict set figures intra_drop_settled_pct [expr {100.0 * $flips / $settled}]
    dict set figures drop_settled_responses $settled

    # noise flips by the seed-1 latch time
    foreach {name limit sense} $classes {
        set count 0
        set flips 0
        foreach ring $rings {
            set outcomes [dict get $results nominal 1 $ring]
            for {set challenge 0} {$challenge < [llength $outcomes]} {incr challenge} {
                if {![in_class [dict get [lindex $outcomes $challenge] settle_ps] $limit $sense]} {
                    continue
                }
                incr count
                set bits [lmap seed $noise_seeds {lindex [responses $results nominal $seed $ring] $challenge}]
                for {set first 0} {$first < [llength $bits] - 1} {incr first} {
                    for {set second [expr {$first + 1}]} {$second < [llength $bits]} {incr second} {
                        incr flips [expr {[lindex $bits $first] != [lindex $bits $second]}]
                    }
                }
            }
        }
        dict set figures responses_$name $count
        dict set figures pair_flips_$name $flips
    }
    return $figures
}

# ---- files -------------------------------------------------------

proc botari::noise_bench::write_responses {path corner sample results rings} {
    variable header
    set lines [list [join $header ,]]
    dict for {condition seeds} $results {
        dict for {noise_seed outcomes} $seeds {
            foreach ring $rings {
                set challenge 0
                foreach outcome [dict get $outcomes $ring] {
                    lappend lines [join [list $corner $sample [string toupper $ring] $challenge $noise_seed \
                        $condition [dict get $outcome response] [dict get $outcome settled] \
                        [dict get $outcome settle_ps]] ,]
                    incr challenge
                }
            }
        }
    }
    botari::ngspice::write_lines $path $lines
}

# ---- sign-off command bench --------------------------------------

proc botari::noise_bench::command {} {
    global env
    set setup       [botari::ring_bench::signoff_setup ring_noise]
    set corner      [dict get $setup corner]
    set header      [dict get $setup header]
    set netlist     [dict get $setup netlist]
    set sigma       [dict get $setup sigma]
    set sample_time [dict get $setup sample_time]
    set items       [dict get $setup items]
    set rings       $botari::ring_bench::rings

    # one circuit a condition and noise seed
    set results [dict create]
    set costs   [dict create core_seconds 0.0 sim_ns 0.0 time_points 0 full_length_runs 0 transients 0]
    set endings {}
    foreach run [runs $env(SIGNOFF_VDD)] {
        lassign $run condition noise_seed options
        set job    [job $corner $header $netlist $sigma $sample_time $items $condition $noise_seed $options]
        set counts [botari::ring_bench::outcomes $job [botari::ngspice::run $job]]
        dict set results $condition $noise_seed [dict get $counts outcomes]
        foreach name {core_seconds sim_ns time_points full_length_runs transients} {
            dict set costs $name [expr {[dict get $costs $name] + [dict get $counts $name]}]
        }
        dict set costs core_seconds_${condition}_$noise_seed [dict get $counts core_seconds]
        foreach ending [dict get $counts endings] {
            lappend endings [list $condition $noise_seed {*}$ending]
        }
    }

    write_responses [file join $env(SIGNOFF_DIR) responses.csv] $env(SIGNOFF_CORNER) $env(SIGNOFF_SEED) \
        $results $rings
    set lines [list condition,noise_seed,challenge,ending,end_ns,time_points]
    foreach ending $endings {
        lappend lines [join $ending ,]
    }
    botari::ngspice::write_lines [file join $env(SIGNOFF_DIR) transients.csv] $lines

    set figures [dict merge [figures $results $rings] $costs]
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
