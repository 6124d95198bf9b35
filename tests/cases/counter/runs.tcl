# ------------------------------------------------------------------
# runs.tcl   writes the counter test run folders
# ------------------------------------------------------------------

# The run folders are written into the test's scratch folder on every
# run and are never kept here, because the project ignores *.log files
# and command.log would be lost from a fresh clone.

namespace eval fixture {
    # Each case maps a corner to its samples in order, and each sample
    # to its ring A and ring B responses, challenge 0 first, with an
    # optional list of {ring challenge} pairs that did not settle and an
    # optional list whose monitor flag is the opposite of settled. Ring R
    # in the second list names a reference cycle.
    # reference cycles: response, settled and last edge in ps
    variable references {
        {1 1   1250}
        {0 0 998750}
        {1 0 999250}
    }

    variable cases {
        good {
            tt {
                {0110100110010110 0110111110010000}
                {1100101001110011 1100101001111011 {{B 5}}}
            }
            ss {
                {1010010111000011 1110000111001011}
                {0101101001111000 1010010110000111}
            }
        }
        disputed {
            tt {
                {0110100110010110 0110111110010000}
                {1100101001110011 1100101001111011 {{B 5}} {{A 4}}}
            }
            ss {
                {1010010111000011 1110000111001011}
                {0101101001111000 1010010110000111}
            }
        }
        reference_flag {
            tt {
                {0110100110010110 0110111110010000 {} {{R 1}}}
                {1100101001110011 1100101001111011 {{B 5}}}
            }
            ss {
                {1010010111000011 1110000111001011}
                {0101101001111000 1010010110000111}
            }
        }
        unsettled {
            tt {
                {0110100110010110 0110111110010000 {{A 1} {B 7}}}
                {1100101001110011 1100101001111011 {{B 5}}}
            }
            ss {
                {1010010111000011 1110000111001011}
                {0101101001111000 1010010110000111}
            }
        }
        pairs_over {
            tt {
                {1110001110001100 0101100101100000}
                {1001011001011010 0010110010110000}
            }
        }
        pairs_under_60 {
            tt {
                {1110001110001000 0101100101100010}
                {1001011001010100 0010110010110000}
            }
        }
        pairs_under {
            tt {
                {1110001110010101 0101100100010101}
                {1001011001010101 0010110000010101}
            }
        }
        pairs_over_40 {
            tt {
                {1110001111010101 0101100100010101}
                {1001011000010101 0010110010010101}
            }
        }
        pairs_40 {
            tt {
                {1000001000000100 1000001000100100}
                {1000100000100100 1010100000100000}
                {1010100000100010 0010100100100010}
                {0010100100010010 0110000100010010}
                {0110000100000010 0110000110000000}
                {0110000010001000 0110010010001000}
                {0010010010001001 0001010010001001}
                {0001010010001001 0001010001000001}
                {0001010001000001 0001011001000000}
                {0000011001000100 0000001001000100}
            }
        }
        pairs_39_97 {
            tt {
                {1000001000000100 1000001000100100}
                {1000100000100100 1010100000100000}
                {1010100000100010 0010100100100010}
                {0010100100010010 0110000100010010}
                {0110000100000010 0110000110000000}
                {0110000010001000 0110010010001000}
                {0000010010001001 0001010010001001}
                {0001010010001001 0001010001000001}
                {0001010001000001 0001011001000000}
                {0000011001000100 0000001001000100}
            }
        }
        pairs_60 {
            tt {
                {1000110100110010 1100010010110100}
                {1110001010010101 0111001011001101}
                {0011101101001011 0001110101101010}
            }
        }
        clustered {
            tt {
                {1111111100000000 0000000011111111}
                {1111111100000000 0000000011111111}
                {1111111100000000 0000000011111111}
                {1111111100000000 0000000011111111}
                {0000000011111111 0000000011111111}
                {0000000011111111 0000000011111111}
                {0000000011111111 0000000011111111}
                {0000000011111111 0000000011111111}
                {0000000011111111 0000000011111111}
                {0000000011111111 0000000011111111}
            }
        }
    }

    # Each noise case names the ring case written beside it and maps a
    # corner to its ring_noise samples in order. A sample gives the
    # nominal noise seed 1 responses of rings A and B, challenge 0 first,
    # and a dict of changes: flips lists {condition noise_seed ring
    # challenges} answered opposite to seed 1, unsettled lists the same
    # for settled 0, and times late gives both rings seed-1 settle times
    # of which none lies within 2 ns.
    variable noise_runs  {nominal 1 nominal 2 nominal 3 nominal 4 nominal 5 ripple 1 drop 1}
    variable latch_times {1500 1900 2000 2400 3100 5200 8800 10000 10400 14000 19500 25000 31000 47000 88000 240000}
    variable late_times  {2100 2300 2600 2900 3100 5200 8800 10000 10400 14000 19500 25000 31000 47000 88000 240000}

    variable noise_cases {
        noise_good {
            ring good
            tt {
                {0110100110010110 0110111110010000 {
                    flips {
                        {nominal 2 A {3}} {nominal 3 A {3 9}} {nominal 5 A {12}}
                        {nominal 2 B {0}} {nominal 4 B {0}}
                        {ripple 1 A {5}} {ripple 1 B {5 6}}
                        {drop 1 A {4}} {drop 1 B {1 8}}
                    }
                    unsettled {{drop 1 A {4}} {nominal 1 B {8}}}
                }}
                {1100101001110011 1100101001111011 {
                    flips {
                        {nominal 2 A {14}} {nominal 3 A {14}}
                        {nominal 3 B {2 10}} {nominal 4 B {2}} {nominal 5 B {10 11}}
                        {ripple 1 B {0}} {drop 1 A {7}}
                    }
                }}
            }
            ss {
                {1010010111000011 1110000111001011 {
                    flips {{nominal 2 A {0}}}
                    times late
                }}
                {0101101001111000 1010010110000111 {
                    unsettled {{ripple 1 A {3}} {nominal 3 B {4}}}
                    times late
                }}
            }
        }
    }
}

proc fixture::write_file {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc fixture::flag {settled ring challenge disputed} {
    return [expr {[list $ring $challenge] in $disputed ? 1 - $settled : $settled}]
}

proc fixture::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc fixture::flipped {bits challenges} {
    foreach challenge $challenges {
        set bits [string replace $bits $challenge $challenge [expr {1 - [string index $bits $challenge]}]]
    }
    return $bits
}

proc fixture::differ {first second} {
    set count 0
    foreach one [split $first ""] two [split $second ""] {
        incr count [expr {$one ne $two}]
    }
    return $count
}

# ---- run folders -------------------------------------------------

# write RUNDIR CASE -> RUNDIR, replacing whatever was there
proc fixture::write {rundir name} {
    variable cases
    variable noise_cases
    variable references
    file delete -force $rundir
    file mkdir [file join $rundir spec ring]
    set values {row,where,value,unit,netlist {stage_area,the bounding box of brstage,24.67255,um2,layout}}
    set instance 0
    set ring     $name
    set noise    {}
    if {[dict exists $noise_cases $name]} {
        set ring  [dict get $noise_cases $name ring]
        set noise [dict remove [dict get $noise_cases $name] ring]
    }

    dict for {corner samples} [dict get $cases $ring] {
        set inter_hd  {}
        set weight    {}
        set confirmed {}
        set agreeing  {}
        set sample    0
        foreach run $samples {
            incr sample
            lassign $run first second unsettled disputed
            set folder [file join $rundir spec ring ${corner}_sample_$sample]
            file mkdir $folder

            # responses
            set lines  {corner,sample,ring,challenge,noise_seed,condition,response,settled,settle_ps,monitor}
            set ones   0
            set held   0
            set both   0
            set differ 0

            # Every instance has its own settle times, as in a real run.
            foreach ring {A B} bits [list $first $second] {
                for {set challenge 0} {$challenge < 16} {incr challenge} {
                    set response  [string index $bits $challenge]
                    set settled   [expr {[list $ring $challenge] in $unsettled ? 0 : 1}]
                    set monitor   [flag $settled $ring $challenge $disputed]
                    set settle_ps [expr {2000 + 75 * $challenge + 5 * $instance}]
                    lappend lines "$corner,$sample,$ring,$challenge,1,nominal,$response,$settled,$settle_ps,$monitor"
                    incr ones $response
                    incr held $settled
                    incr both [expr {$settled && $monitor}]
                }
                incr instance
            }
            for {set challenge 0} {$challenge < 16} {incr challenge} {
                if {[string index $first $challenge] ne [string index $second $challenge]} {
                    incr differ
                }
            }

            # Ripple rows hold the opposite responses, so counting them would show.
            foreach ring {A B} bits [list $first $second] {
                for {set challenge 0} {$challenge < 16} {incr challenge} {
                    set response [expr {1 - [string index $bits $challenge]}]
                    lappend lines "$corner,$sample,$ring,$challenge,2,ripple,$response,1,2400,1"
                }
            }

            # reference cycles
            set cycle 0
            foreach reference $references {
                lassign $reference response settled settle_ps
                set monitor [flag $settled R $cycle $disputed]
                lappend lines "$corner,$sample,R,$cycle,1,reference,$response,$settled,$settle_ps,$monitor"
                incr cycle
            }
            write_file [file join $folder responses.csv] $lines

            # printed figures
            lappend inter_hd  [expr {100.0 * $differ / 16}]
            lappend weight    [expr {100.0 * $ones / 32}]
            lappend agreeing  [expr {[llength $disputed] ? 0 : 1}]
            lappend confirmed [expr {[lindex $agreeing end] ? 100.0 * $both / 32 : 0.0}]
            write_file [file join $folder command.log] [list \
                "ring bench at $corner, sample $sample" \
                "ngspice: 32 runs, 0 failed" \
                "settle_ps_max = 3125" \
                "inter_hd_pct = [format %.6g [lindex $inter_hd end]]" \
                "hw_pct = [format %.6g [lindex $weight end]]" \
                "waveform_settled_pct = [format %.6g [expr {100.0 * $held / 32}]]" \
                "monitor_agrees = [lindex $agreeing end]" \
                "settled_pct = [format %.6g [lindex $confirmed end]]"]
        }

        # means
        set count [llength $samples]
        lappend values "inter_hd,\"$corner, mean of $count samples\",[mean $inter_hd],%,layout"
        lappend values "hamming_weight,\"$corner, mean of $count samples\",[mean $weight],%,layout"
        lappend values "settled,\"$corner, mean of $count samples\",[mean $confirmed],%,layout"
        lappend values "monitor_agrees,\"$corner, least of $count samples\",[tcl::mathfunc::min {*}$agreeing],,layout"
    }
    set items {inter_hd hamming_weight settled monitor_agrees}
    if {[dict size $noise]} {
        lappend values {*}[write_noise $rundir $noise]
        lappend items intra_noise intra_ripple
    }
    write_file [file join $rundir spec values.csv] $values

    # report
    set lines {}
    foreach item $items {
        set bench [expr {[string match intra_* $item] ? "ring_noise" : "ring"}]
        lappend lines [format {        {"name": "%s", "status": "pass", "text": "from the %s bench"},} $item $bench]
    }
    write_file [file join $rundir report.json] [split [string map [list @items [join $lines \n]] [string trim {
{
  "name": "brpuf",
  "checks": {
    "spec": {
      "status": "pass",
      "items": [
@items
        {"name": "stage_area", "status": "pass", "text": "24.67255 um2"}
      ]
    }
  }
}
    }]] \n]
    return $rundir
}

# write_noise RUNDIR CORNERS -> values.csv rows of the ring_noise runs
proc fixture::write_noise {rundir corners} {
    variable noise_runs
    variable latch_times
    variable late_times
    set runs {}
    foreach {condition seed} $noise_runs {
        lappend runs [list $condition $seed]
    }
    set values {}

    dict for {corner samples} $corners {
        set figures [dict create]
        set sample  0
        foreach run $samples {
            incr sample
            lassign $run first second changes
            set folder [file join $rundir spec ring_noise ${corner}_sample_$sample]
            file mkdir $folder

            # responses, settled flags and seed-1 settle times
            set bits  [dict create]
            set flags [dict create]
            foreach {condition seed} $noise_runs {
                foreach ring {A B} base [list $first $second] {
                    dict set bits $condition $seed $ring $base
                    dict set flags $condition $seed $ring [string repeat 1 16]
                }
            }
            foreach {key table} {flips bits unsettled flags} {
                if {![dict exists $changes $key]} {
                    continue
                }
                foreach change [dict get $changes $key] {
                    lassign $change condition seed ring challenges
                    dict set $table $condition $seed $ring [flipped [dict get [set $table] $condition $seed $ring] $challenges]
                }
            }
            set times $latch_times
            if {[dict exists $changes times]} {
                set times $late_times
            }
            set settle [dict create A $times B $times]

            # The bench gives no row order, so the rows go out last run,
            # ring B and challenge 15 first.
            set lines {corner,sample,ring,challenge,noise_seed,condition,response,settled,settle_ps}
            set position [llength $runs]
            foreach pair [lreverse $runs] {
                lassign $pair condition seed
                incr position -1
                foreach ring {B A} {
                    for {set challenge 15} {$challenge >= 0} {incr challenge -1} {
                        set time [lindex [dict get $settle $ring] $challenge]
                        if {$position} {
                            set time [expr {$time + 50 * $position}]
                        }
                        set response [string index [dict get $bits $condition $seed $ring] $challenge]
                        set settled  [string index [dict get $flags $condition $seed $ring] $challenge]
                        lappend lines "$corner,$sample,$ring,$challenge,$seed,$condition,$response,$settled,$time"
                    }
                }
            }
            write_file [file join $folder responses.csv] $lines

            # five noise seeds
            set each {}
            foreach ring {A B} {
                set total 0
                foreach first_seed {1 2 3 4} {
                    for {set second_seed [expr {$first_seed + 1}]} {$second_seed <= 5} {incr second_seed} {
                        incr total [differ [dict get $bits nominal $first_seed $ring] [dict get $bits nominal $second_seed $ring]]
                    }
                }
                lappend each [expr {100.0 * $total / 160}]
            }
            set printed [dict create \
                intra_noise_pct     [expr {([lindex $each 0] + [lindex $each 1]) / 2}] \
                intra_noise_max_pct [tcl::mathfunc::max {*}$each]]

            # ripple and drop
            set ripple  0
            set settled 0
            set flips   0
            foreach ring {A B} {
                incr ripple [differ [dict get $bits nominal 1 $ring] [dict get $bits ripple 1 $ring]]
                for {set challenge 0} {$challenge < 16} {incr challenge} {
                    if {[string index [dict get $flags nominal 1 $ring] $challenge] && [string index [dict get $flags drop 1 $ring] $challenge]} {
                        incr settled
                        if {[string index [dict get $bits nominal 1 $ring] $challenge] ne [string index [dict get $bits drop 1 $ring] $challenge]} {
                            incr flips
                        }
                    }
                }
            }
            dict set printed intra_ripple_pct       [expr {100.0 * $ripple / 32}]
            dict set printed intra_drop_settled_pct [expr {100.0 * $flips / $settled}]
            dict set printed drop_settled_responses $settled

            # latch-time classes
            foreach {class test} {within_2ns {$time <= 2000} within_10ns {$time <= 10000} after_25ns {$time > 25000}} {
                set count 0
                set flips 0
                foreach ring {A B} {
                    for {set challenge 0} {$challenge < 16} {incr challenge} {
                        set time [lindex [dict get $settle $ring] $challenge]
                        if {![expr $test]} {
                            continue
                        }
                        incr count
                        foreach first_seed {1 2 3 4} {
                            for {set second_seed [expr {$first_seed + 1}]} {$second_seed <= 5} {incr second_seed} {
                                if {[string index [dict get $bits nominal $first_seed $ring] $challenge] ne [string index [dict get $bits nominal $second_seed $ring] $challenge]} {
                                    incr flips
                                }
                            }
                        }
                    }
                }
                dict set printed responses_$class  $count
                dict set printed pair_flips_$class $flips
            }

            # command.log with the bench's cost lines after the figures
            set log {}
            dict for {figure value} $printed {
                lappend log [format "%s = %.6g" $figure $value]
                dict lappend figures $figure $value
            }
            lappend log "core_seconds = 641.25" "sim_ns = 7532.5" "time_points = 1.20433e+06" \
                "full_length_runs = 3" "transients = 224"
            foreach pair $runs {
                lappend log "core_seconds_[join $pair _] = 91.6071"
            }
            write_file [file join $folder command.log] $log
        }

        # values.csv rows in the sign-off tool's order, with
        # intra_noise_max on one unquoted line for each sample
        set count [llength $samples]
        foreach {row figure} {intra_noise intra_noise_pct intra_ripple intra_ripple_pct} {
            lappend values "$row,\"$corner, mean of $count samples\",[mean [dict get $figures $figure]],%,layout"
        }
        set sample 0
        foreach value [dict get $figures intra_noise_max_pct] {
            incr sample
            lappend values "intra_noise_max,$corner sample $sample,$value,%,layout"
        }
        lappend values "intra_drop_settled,\"$corner, mean of $count samples\",[mean [dict get $figures intra_drop_settled_pct]],%,layout"
    }
    return $values
}
