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

# ---- run folders -------------------------------------------------

# write RUNDIR CASE -> RUNDIR, replacing whatever was there
proc fixture::write {rundir name} {
    variable cases
    variable references
    file delete -force $rundir
    file mkdir [file join $rundir spec ring]
    set values {row,where,value,unit,netlist {stage_area,the bounding box of brstage,24.67255,um2,layout}}
    set instance 0

    dict for {corner samples} [dict get $cases $name] {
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
    write_file [file join $rundir spec values.csv] $values

    # report
    write_file [file join $rundir report.json] [split [string trim {
{
  "name": "brpuf",
  "checks": {
    "spec": {
      "status": "pass",
      "items": [
        {"name": "inter_hd", "status": "pass", "text": "from the ring bench"},
        {"name": "hamming_weight", "status": "pass", "text": "from the ring bench"},
        {"name": "settled", "status": "pass", "text": "from the ring bench"},
        {"name": "monitor_agrees", "status": "pass", "text": "from the ring bench"},
        {"name": "stage_area", "status": "pass", "text": "24.67255 um2"}
      ]
    }
  }
}
    }] \n]
    return $rundir
}
