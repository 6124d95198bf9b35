# ------------------------------------------------------------------
# study.tcl   corner crossings and the nominal ring's balance
# ------------------------------------------------------------------

namespace eval botari::study {
    variable parallel 3
    variable netlist  build/extracted/brstage.spice
    variable table    build/botari/crossings.table

    # name      process  vdd   temp  res   cap
    variable crossings {
        ss_cold     ss   1.62   -40  high  high
        ff_hot      ff   1.62   125  low   low
        sf_low      sf   1.62    27  typ   typ
        sf_high     sf   1.98    27  typ   typ
        fs_low      fs   1.62    27  typ   typ
        fs_high     fs   1.98    27  typ   typ
    }

    # working rule
    variable trip_low    0.30
    variable trip_high   0.70
    variable settling_ps 25000.0
    variable stages      8
    variable laps        5
}

# ---- working rule ------------------------------------------------

# An edge must be able to travel the eight-stage ring five times within
# the 25 ns settling budget, which bounds the slower edge at 625 ps.
proc botari::study::delay_bound_ps {} {
    variable settling_ps
    variable stages
    variable laps
    return [expr {$settling_ps / ($stages * $laps)}]
}

proc botari::study::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {$value == $value && abs($value) < Inf}]
}

# figures of one case against the rule
proc botari::study::judge {figures vdd} {
    variable trip_low
    variable trip_high
    if {![finite $vdd] || $vdd <= 0} {
        error "vdd is '$vdd', not a positive number"
    }
    foreach name {trip_v_a trip_v_b t_rise_ps t_fall_ps} {
        if {![dict exists $figures $name]} {
            error "figure $name is missing"
        }
        if {![finite [dict get $figures $name]]} {
            error "figure $name is '[dict get $figures $name]', not a finite number"
        }
    }

    # trip points
    set reasons {}
    set worst   {}
    foreach path {a b} {
        set fraction [expr {[dict get $figures trip_v_$path] / double($vdd)}]
        if {$fraction < $trip_low || $fraction > $trip_high} {
            lappend reasons [format "trip_v_%s is %.3f of vdd, outside %.2f to %.2f" \
                $path $fraction $trip_low $trip_high]
        }
        if {$worst eq "" || abs($fraction - 0.5) > abs($worst - 0.5)} {
            set worst $fraction
        }
    }

    # delays
    set bound  [delay_bound_ps]
    set slower {}
    foreach name {t_rise_ps t_fall_ps} {
        set delay [dict get $figures $name]
        if {$delay <= 0} {
            lappend reasons [format "%s is %.1f, not positive" $name $delay]
        } elseif {$delay > $bound} {
            lappend reasons [format "%s is %.1f, above the %.1f ps bound" $name $delay $bound]
        }
        if {$slower eq "" || $delay > $slower} {
            set slower $delay
        }
    }
    return [dict create works [expr {![llength $reasons]}] trip_fraction $worst \
        slower_ps $slower reasons $reasons]
}

# ---- cases -------------------------------------------------------

# crossings, then the locked corners
proc botari::study::cases {corners} {
    variable crossings
    set cases {}
    foreach name {tt ss ff} {
        lappend cases [dict get $corners $name]
    }
    foreach {name process vdd temp res cap} $crossings {
        lappend cases [dict create name $name process $process vdd $vdd temp $temp \
            res $res cap $cap params {}]
    }
    return $cases
}

# A case's outcome from its three runs: figures, or the first error.
proc botari::study::outcome {runs} {
    set results {}
    foreach run $runs {
        lassign $run kind result
        if {$kind eq "error"} {
            return [list error $result]
        }
        lappend results $result
    }
    if {[catch {botari::bench::figures $results} figures]} {
        return [list error $figures]
    }
    return [list figures $figures]
}

# Every case's decks go into one pool of three ngspice runs, and a case
# that fails shows as a row that does not work.
proc botari::study::run {kit cases netlist base} {
    variable parallel
    set jobs   {}
    set counts {}
    foreach corner $cases {
        set header [dict create lines [botari::kit::header $kit $corner]]
        set decks  [botari::bench::jobs $corner $header $netlist]
        lappend jobs {*}$decks
        lappend counts [llength $decks]
    }
    botari::ngspice::configure -base $base -limit $parallel
    set runs [botari::ngspice::outcomes $jobs]

    set outcomes {}
    set first    0
    foreach count $counts {
        lappend outcomes [outcome [lrange $runs $first [expr {$first + $count - 1}]]]
        incr first $count
    }
    return $outcomes
}

# ---- table -------------------------------------------------------

proc botari::study::rows {cases outcomes} {
    set rows [list [format "%-8s %-7s %-5s %-6s %-8s %-8s %-9s %-9s %-9s %-12s %s" \
        case process vdd_v temp_c trip_v_a trip_v_b trip_frac t_rise_ps t_fall_ps core_seconds works]]
    set notes {}
    foreach corner $cases outcome $outcomes {
        lassign $outcome kind result
        set name  [dict get $corner name]
        set first [format "%-8s %-7s %-5.2f %-6s" $name [dict get $corner process] \
            [dict get $corner vdd] [dict get $corner temp]]
        if {$kind eq "error"} {
            lappend rows [format "%s %-8s %-8s %-9s %-9s %-9s %-12s %s" $first - - - - - - no]
            lappend notes "$name: the bench failed: $result"
            continue
        }
        set verdict [judge $result [dict get $corner vdd]]
        lappend rows [format "%s %-8.4f %-8.4f %-9.3f %-9.1f %-9.1f %-12.2f %s" $first \
            [dict get $result trip_v_a] [dict get $result trip_v_b] [dict get $verdict trip_fraction] \
            [dict get $result t_rise_ps] [dict get $result t_fall_ps] [dict get $result core_seconds] \
            [expr {[dict get $verdict works] ? "yes" : "no"}]]
        foreach reason [dict get $verdict reasons] {
            lappend notes "$name: $reason"
        }
    }
    return [list $rows $notes]
}

proc botari::study::rule {} {
    variable trip_low
    variable trip_high
    return [format "works: both trip points within %.2f to %.2f of vdd, both delays positive and at most %.1f ps" \
        $trip_low $trip_high [delay_bound_ps]]
}

# ---- command -----------------------------------------------------

proc botari::study::crossings {words} {
    variable netlist
    variable table
    lassign [botari::options $words {-netlist -o}] options rest
    if {[llength $rest]} {
        error "study crossings takes no arguments"
    }
    set path [botari::option $options -netlist [botari::default_path $netlist]]
    if {![file isfile $path]} {
        error "extracted netlist $path is missing: run make layout and signoff extract signoff/brpuf.toml brstage first"
    }
    set path [file normalize $path]
    botari::netlist::check $path brstage

    lassign [botari::setup] kit corners
    set cases [cases $corners]
    set base  [botari::default_path build/botari/crossings]
    file delete -force $base
    file mkdir $base
    set outcomes [run $kit $cases $path $base]

    # table and file
    lassign [rows $cases $outcomes] rows notes
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    foreach row $rows {
        botari::row $row
    }
    foreach note $notes {
        puts $note
    }
    puts "trip_frac is the trip point farther from vdd/2, as a fraction of vdd"
    puts [rule]

    set output [botari::option $options -o [botari::default_path $table]]
    file mkdir [file dirname $output]
    set lines [list "# Generated by [botari::command_line {study crossings}] on $date" \
        "# netlist [file tail $path], [rule]"]
    foreach row $rows {
        lappend lines [string trimright $row]
    }
    foreach note $notes {
        lappend lines "# $note"
    }
    botari::ngspice::write_lines $output $lines
    puts "wrote $output"

    set failed {}
    foreach corner $cases outcome $outcomes {
        if {[lindex $outcome 0] eq "error" || ![dict get [judge [lindex $outcome 1] [dict get $corner vdd]] works]} {
            lappend failed [dict get $corner name]
        }
    }
    if {[llength $failed]} {
        error "the stage fails at [join $failed {, }]"
    }
}

# ---- nominal ring under noise ------------------------------------

# The extracted ring with mismatch off and ADDED farads on every even
# ring net of both rings (on the odd nets when negative), through the
# ring bench's challenges at noise seeds 1 to SEEDS.
proc botari::study::balance_jobs {corner header netlist added seeds} {
    lassign [botari::ring_bench::noise_of [dict get $corner name]] sigma sample_time
    set noise_seeds {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        lappend noise_seeds $seed
    }
    botari::ring_bench::draw_files $noise_seeds $sample_time
    set items {}
    foreach bits [botari::ring_bench::challenges] {
        lappend items [list [llength $items] $bits]
    }
    set jobs {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        set job [botari::ring_bench::job balance$seed $corner $header $netlist $sigma $sample_time $items \
            -noise_seed $seed]
        foreach ring $botari::ring_bench::rings {
            foreach node [botari::ring_bench::nodes $ring] stage $botari::ring_bench::stages {
                set value [expr {[botari::balance_bench::side $stage] eq "odd" ? max(-$added, 0.0) : max($added, 0.0)}]
                dict lappend job circuit [format "Cadd_%s %s 0 %.6g" [string map {. _} $node] $node $value]
            }
        }
        lappend jobs $job
    }
    return $jobs
}

proc botari::study::balance {words} {
    lassign [botari::options $words {-netlist -corner -added -seeds}] options rest
    if {[llength $rest]} {
        error "study balance takes no arguments"
    }
    set path [botari::option $options -netlist [botari::default_path build/extracted/brring8.spice]]
    if {![file isfile $path]} {
        error "extracted netlist $path is missing: run make layout and signoff extract signoff/brpuf.toml brring8 first"
    }
    set path [file normalize $path]
    botari::netlist::check $path brring8 $botari::ring::ports
    set added [botari::option $options -added 0]
    set seeds [botari::option $options -seeds 3]
    if {![string is double -strict $added]} {
        error "-added is '$added', not a capacitance in fF"
    }
    if {![string is integer -strict $seeds] || $seeds < 1} {
        error "-seeds is '$seeds', not a count of noise seeds"
    }
    if {$seeds > $botari::noise::searched_seeds} {
        error "-seeds $seeds lies past noise seed $botari::noise::searched_seeds, the last whose files are searched\
            for a stretch shared with another (tests/noise_runs.test 3.5)"
    }

    lassign [botari::setup] kit corners
    set corner [lindex [botari::corners::pick $corners [list [botari::option $options -corner tt]]] 0]
    set header [dict create lines [botari::kit::header $kit $corner]]
    botari::ngspice::configure -base [botari::default_path build/botari/balance]
    file delete -force [botari::default_path build/botari/balance]
    set jobs [balance_jobs $corner $header $path [expr {$added * 1e-15}] $seeds]

    set ones  0
    set count 0
    set seed  0
    set seconds 0.0
    foreach job $jobs outcome [botari::ngspice::outcomes $jobs] {
        incr seed
        lassign $outcome kind result
        if {$kind ne "ok"} {
            error $result
        }
        set counts [botari::ring_bench::outcomes $job $result]
        set seed_ones 0
        set seed_count 0
        dict for {ring list} [dict get $counts outcomes] {
            foreach found $list {
                incr seed_ones [dict get $found response]
                incr seed_count
            }
        }
        puts [format "seed %d: %d of %d responses are 1, %.2f core-seconds" $seed \
            $seed_ones $seed_count [dict get $counts core_seconds]]
        incr ones $seed_ones
        incr count $seed_count
        set seconds [expr {$seconds + [dict get $counts core_seconds]}]
    }
    puts [format "corner %s, %.4g fF on the even nets: hw_pct = %.2f (%d of %d), core_seconds = %.2f" \
        [dict get $corner name] $added [expr {100.0 * $ones / $count}] $ones $count $seconds]
}

proc botari::study::command {words} {
    set words [lassign $words study]
    switch -- $study {
        crossings { crossings $words }
        balance   { balance $words }
        ""        { error "study needs a name: the studies are crossings and balance" }
        default   { error "unknown study '$study': the studies are crossings and balance" }
    }
}
