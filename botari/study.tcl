# ------------------------------------------------------------------
# study.tcl   stage bench at the corner crossings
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

proc botari::study::command {words} {
    set words [lassign $words study]
    switch -- $study {
        crossings { crossings $words }
        ""        { error "study needs a name: the only study is crossings" }
        default   { error "unknown study '$study': the only study is crossings" }
    }
}
