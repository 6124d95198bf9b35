# ------------------------------------------------------------------
# counter.test   independent recount of ring bench run folders
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests counter]
set counter [file join $root botari counter.tcl]
source $counter
source [file join $root tests cases counter runs.tcl]

file delete -force $scratch
file mkdir $scratch

# ---- helpers -----------------------------------------------------

# a fresh copy of one fixture case under its own tag
proc rundir {tag {name good}} {
    global scratch
    return [fixture::write [file join $scratch $tag] $name]
}

proc run_file {rundir corner sample name} {
    return [file join $rundir spec ring ${corner}_sample_$sample $name]
}

proc lines_of {path} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# line NUMBER (from 1) set to TEXT, or dropped when TEXT is not given
proc change_line {path number args} {
    set lines [lines_of $path]
    set index [expr {$number - 1}]
    if {[llength $args]} {
        lset lines $index [lindex $args 0]
    } else {
        set lines [lreplace $lines $index $index]
    }
    write_lines $path $lines
}

proc add_line {path text} {
    write_lines $path [list {*}[lines_of $path] $text]
}

proc problems {rundir} {
    return [dict get [counter::count $rundir] problems]
}

proc summary {rundir corner} {
    set entry [dict get [counter::count $rundir] corners $corner]
    return [list [counter::shown [dict get $entry pairs]] \
        [lmap value [dict get $entry inter_hd_pct] {counter::shown $value}] \
        [lmap value [dict get $entry hw_pct] {counter::shown $value}]]
}

proc bits {text} {
    return [split $text ""]
}

# ---- hamming distance --------------------------------------------

# 0110 1001 1001 0110 against 0110 1111 1001 0000 differs in two bits
# of the second nibble and two of the fourth.
test counter-1.1 {hand-counted HD of two 16-bit responses, and Eq. 1 over the pair} -body {
    set first  [bits 0110100110010110]
    set second [bits 0110111110010000]
    list [counter::hamming $first $second] [counter::hamming $second $first] \
        [counter::all_pairs [list $first $second]]
} -result {4 4 25.0}

# HD 16, 8 and 8 over three pairs: 2 / (3 x 2) x 32 / 16 x 100.
test counter-1.2 {Eq. 1 over three instances, counted by hand} -body {
    counter::shown [counter::all_pairs [list [bits 0000000000000000] [bits 1111111111111111] [bits 0000000011111111]]]
} -result 66.6667

test counter-1.3 {responses of unequal length and a single instance fail} -body {
    list [catch {counter::hamming [bits 0110] [bits 01101]} message] $message \
        [catch {counter::all_pairs [list [bits 0110]]} message] $message
} -result {1 {responses of 4 and 5 bits cannot be compared} 1 {all-pairs HD needs two instances or more, not 1}}

# At tt 43 of the 96 bit pairs differ, at ss 51.
test counter-1.4 {per-run figures of a good folder, with ripple rows left out} -body {
    list [summary [rundir figures] tt] [summary [rundir figures] ss]
} -result {{44.7917 {15.625 6.25 25} {54.6875 50 59.375}} {53.125 {59.375 18.75 100} {51.5625 50 53.125}}}

# ---- least and greatest ------------------------------------------

test counter-2.1 {a range is the same with the larger value first or second} -body {
    list [counter::range {25.0 6.25}] [counter::range {6.25 25.0}] \
        [counter::range {50.0 59.375 40.625}] [counter::range {40.625 59.375 50.0}]
} -result {{6.25 25.0} {6.25 25.0} {40.625 59.375} {40.625 59.375}}

test counter-2.2 {agreement does not depend on which figure comes first} -body {
    list [counter::agrees 43.75 43.7504 1e-5] [counter::agrees 43.7504 43.75 1e-5] \
        [counter::agrees 43.75 43.76 1e-5] [counter::agrees 43.76 43.75 1e-5] \
        [counter::agrees 15.625 15.6255 1e-6 5e-4] [counter::agrees 15.6255 15.625 1e-6 5e-4] \
        [counter::agrees 15.625 15.6262 1e-6 5e-4] [counter::agrees 15.6262 15.625 1e-6 5e-4]
} -result {1 1 0 0 1 1 0 0}

# 100.001 - 100.0 lies within 1e-5 of the larger magnitude (0.00100001)
# but not of the smaller (0.001), and 100.0011 lies outside both.
test counter-2.4 {the relative limit is taken from the larger magnitude, in either order} -body {
    list [counter::agrees 100.0 100.001 1e-5] [counter::agrees 100.001 100.0 1e-5] \
        [counter::agrees 100.0 100.0011 1e-5] [counter::agrees 100.0011 100.0 1e-5] \
        [counter::agrees -100.0 -100.001 1e-5] [counter::agrees -100.001 -100.0 1e-5]
} -result {1 1 0 0 1 1}

# At tt sample 1 has the larger inter_hd and the smaller hw, at ss the reverse.
test counter-2.3 {per-sample ranges with the larger value in either sample} -body {
    set folder [rundir ranges]
    list [lrange [summary $folder tt] 1 end] [lrange [summary $folder ss] 1 end]
} -result {{{15.625 6.25 25} {54.6875 50 59.375}} {{59.375 18.75 100} {51.5625 50 53.125}}}

# ---- all-pairs limit ---------------------------------------------

# Four instances give 96 bit pairs, so the steps are 1.0417 % apart.
test counter-3.1 {all-pairs HD of 60.42 % (58 of 96) fails} -body {
    problems [rundir pairs_over pairs_over]
} -result {{tt: all-pairs HD of the 4 instances is 60.4167 %, outside 40 to 60 %}}

test counter-3.2 {all-pairs HD of 59.38 % (57 of 96) passes} -body {
    list [problems [rundir pairs_under_60 pairs_under_60]] [lindex [summary [rundir pairs_under_60 pairs_under_60] tt] 0]
} -result {{} 59.375}

test counter-3.3 {all-pairs HD of 39.58 % (38 of 96) fails} -body {
    problems [rundir pairs_under pairs_under]
} -result {{tt: all-pairs HD of the 4 instances is 39.5833 %, outside 40 to 60 %}}

test counter-3.4 {all-pairs HD of 40.63 % (39 of 96) passes} -body {
    list [problems [rundir pairs_over_40 pairs_over_40]] [lindex [summary [rundir pairs_over_40 pairs_over_40] tt] 0]
} -result {{} 40.625}

# Four of the 20 instances answer against the rest at every challenge,
# one in each of four samples: inter_hd reads 40 % and hw 50 %, but
# the all-pairs mean is 4 x 16 / 190 = 33.68 %.
test counter-3.5 {clustered instances pass inter_hd and hw but fail the all-pairs HD} -body {
    set folder [rundir clustered clustered]
    list [summary $folder tt] [problems $folder]
} -result {{33.6842 {40 0 100} {50 50 50}} {{tt: all-pairs HD of the 20 instances is 33.6842 %, outside 40 to 60 %}}}

# Twenty instances give 3040 bit pairs, so 1216 is exactly 40 %. The
# second case sets challenge 2 of ring A, sample 7 to 0, which takes
# one differing pair away.
test counter-3.6 {all-pairs HD of exactly 40 % (1216 of 3040) passes, and 39.97 % (1215) fails} -body {
    list [problems [rundir pairs_40 pairs_40]] [lindex [summary [rundir pairs_40 pairs_40] tt] 0] \
        [problems [rundir pairs_39_97 pairs_39_97]]
} -result {{} 40 {{tt: all-pairs HD of the 20 instances is 39.9671 %, outside 40 to 60 %}}}

# Every challenge splits the six instances 3 to 3, which is the largest
# HD that six can give. Eight or more give at most 57.1 %, so the
# nearest value past 60 % is 60.42 % at four instances (3.1).
test counter-3.7 {all-pairs HD of exactly 60 % (144 of 240) passes} -body {
    list [problems [rundir pairs_60 pairs_60]] [lindex [summary [rundir pairs_60 pairs_60] tt] 0]
} -result {{} 60}

# ---- run folders -------------------------------------------------

test counter-4.1 {a good folder passes} -body {
    set result [counter::count [rundir good]]
    list [dict get $result runs] [dict get $result problems] [dict keys [dict get $result corners]]
} -result {4 {} {tt ss}}

# The corner's mean and all-pairs HD cannot be checked and fail too.
test counter-4.2 {a run without responses.csv fails} -body {
    set folder [rundir no_responses]
    file delete [run_file $folder tt 2 responses.csv]
    problems $folder
} -result {{spec/ring/tt_sample_2: responses.csv is missing} {tt: inter_hd in values.csv was not checked, because 1 of 2 runs could not be read} {tt: hamming_weight in values.csv was not checked, because 1 of 2 runs could not be read} {tt: settled in values.csv was not checked, because 1 of 2 runs could not be read} {tt: all-pairs HD was not checked, because 1 of 2 runs could not be read}}

test counter-4.3 {a run without command.log fails} -body {
    set folder [rundir no_log]
    file delete [run_file $folder ss 1 command.log]
    problems $folder
} -match glob -result {{spec/ring/ss_sample_1: command.log is missing} *}

test counter-4.4 {a command.log without hw_pct, or with a value that does not parse, fails} -body {
    set folder [rundir log_lines]
    change_line [run_file $folder tt 1 command.log] 5
    change_line [run_file $folder ss 1 command.log] 6 "waveform_settled_pct = nan"
    lsort [problems $folder]
} -match glob -result {{spec/ring/ss_sample_1: command.log line 6: waveform_settled_pct 'nan' is not a number} {spec/ring/tt_sample_1: command.log does not print hw_pct} *}

# Line 5 is ring A, challenge 3 of tt sample 1.
test counter-4.5 {garbled lines fail} -body {
    set path [run_file [rundir garbled] tt 1 responses.csv]
    set saved [lines_of $path]
    lmap text {
        tt,1,A,3,1,nominal,0,1,2225
        tt,1,A,3,1,nominal,2,1,2225,1
        tt,1,A,3,1,nominal,0,x,2225,1
        tt,1,C,3,1,nominal,0,1,2225,1
        tt,1,A,16,1,nominal,0,1,2225,1
        tt,1,A,3.0,1,nominal,0,1,2225,1
        tt,1,A,03,1,nominal,0,1,2225,1
        ss,1,A,3,1,nominal,0,1,2225,1
        tt,2,A,3,1,nominal,0,1,2225,1
        tt,1,A,3,x,nominal,0,1,2225,1
        tt,1,A,3,1,,0,1,2225,1
        tt,1,A,3,1,nominal,0,1,-5,1
        tt,1,A,3,1,nominal,0,1,2225,2
        tt,1,A,3,1,reference,0,1,2225,1
        tt,1,R,1,1,nominal,0,0,998750,0
        tt,1,R,3,1,reference,0,0,998750,0
        tt,1,R,1,2,reference,0,0,998750,0
        tt,1,R,2,1,reference,1,1,999250,1
        {}
    } {
        write_lines $path $saved
        change_line $path 5 $text
        string map [list "spec/ring/tt_sample_1: responses.csv line 5 is garbled: " {}] \
            [lindex [problems [file dirname [file dirname [file dirname [file dirname $path]]]]] 0]
    }
} -result {{9 fields, not 10} {response '2' is not 0 or 1} {settled 'x' is not 0 or 1} {ring 'C' is not one of A, B, R} {challenge 16 lies outside 0 to 15} {challenge '3.0' is not a whole number} {challenge '03' is not a whole number} {corner 'ss' is not the folder's corner tt} {sample 2 is not the folder's sample 1} {noise seed 'x' is not a whole number} {condition '' is not a word} {settle_ps '-5' is not a whole number} {monitor '2' is not 0 or 1} {ring A has condition reference, which only ring R may have} {ring R has condition 'nominal', not reference} {reference cycle 3 lies outside 0 to 2} {ring R has noise seed 2, not the run's 1} {reference cycle 2 has settled 1, but the bench builds it as 0} {the line is blank}}

test counter-4.6 {a duplicated row fails} -body {
    set folder [rundir duplicated]
    set path   [run_file $folder tt 1 responses.csv]
    add_line $path [lindex [lines_of $path] 4]
    problems $folder
} -match glob -result {{spec/ring/tt_sample_1: responses.csv line 69 duplicates line 5 (ring A, challenge 3, noise seed 1, nominal)} *}

# A ripple row for the same challenge is still there and must not stand in.
test counter-4.7 {a missing row fails} -body {
    set folder [rundir missing_row]
    change_line [run_file $folder ss 2 responses.csv] 20
    problems $folder
} -match glob -result {{spec/ring/ss_sample_2: responses.csv is missing ring B rows (nominal, noise seed 1) for challenge 2} *}

test counter-4.8 {a header that differs fails} -body {
    set folder [rundir header]
    change_line [run_file $folder tt 2 responses.csv] 1 corner,sample,ring,challenge,seed,condition,response,settled,settle_ps,monitor
    problems $folder
} -match glob -result {{spec/ring/tt_sample_2: responses.csv has the header 'corner,sample,ring,challenge,seed,condition,*', not 'corner,sample,ring,challenge,noise_seed,condition,*'} *}

test counter-4.9 {a printed figure one challenge (6.25 %) high or low fails} -body {
    lmap printed {31.25 18.75} {
        set folder [rundir printed_$printed]
        change_line [run_file $folder tt 1 command.log] 4 "inter_hd_pct = $printed"
        problems $folder
    }
} -match glob -result {{{spec/ring/tt_sample_1: inter_hd_pct is 25 from responses.csv, but command.log prints 31.25} *} {{spec/ring/tt_sample_1: inter_hd_pct is 25 from responses.csv, but command.log prints 18.75} *}}

test counter-4.10 {a values.csv mean off by one challenge fails, and one off by its rounding passes} -body {
    set folder [rundir values]
    set path   [file join $folder spec values.csv]
    change_line $path 3 {inter_hd,"tt, mean of 2 samples",15.6254,%,layout}
    set rounded [problems $folder]
    change_line $path 3 {inter_hd,"tt, mean of 2 samples",18.75,%,layout}
    list $rounded [problems $folder]
} -result {{} {{tt: values.csv gives inter_hd as 18.75 %, but the 2 runs give a mean inter_hd_pct of 15.625 %}}}

test counter-4.11 {a corner without a hamming_weight row fails} -body {
    set folder [rundir no_row]
    change_line [file join $folder spec values.csv] 8
    problems $folder
} -result {{values.csv has no hamming_weight row at ss}}

test counter-4.12 {a run count other than the one values.csv states fails} -body {
    set folder [rundir run_count]
    file delete -force [file dirname [run_file $folder tt 2 responses.csv]]
    problems $folder
} -match glob -result {{tt: values.csv gives inter_hd as a mean of 2 samples, but spec/ring holds 1 run folder} *}

test counter-4.13 {a corner listed in values.csv without run folders fails} -body {
    set folder [rundir no_corner]
    foreach sample {1 2} {
        file delete -force [file dirname [run_file $folder ss $sample responses.csv]]
    }
    problems $folder
} -result {{ss is listed in values.csv but has no run folders}}

test counter-4.14 {samples numbered other than 1 to N fail} -body {
    set folder [rundir numbering]
    file rename [file dirname [run_file $folder tt 2 responses.csv]] [file dirname [run_file $folder tt 3 responses.csv]]
    problems $folder
} -match glob -result {{tt: run folders are samples 1, 3, not 1 to 2} *}

test counter-4.15 {no run folders, or a stray entry, fail} -body {
    set folder [rundir empty]
    file delete -force [file join $folder spec ring]
    file mkdir [file join $folder spec ring]
    set empty [problems $folder]
    write_lines [file join $folder spec ring notes.txt] {}
    list $empty [problems $folder]
} -match glob -result {{{spec/ring holds no run folders} *} {{spec/ring/notes.txt is not a CORNER_sample_N run folder} {spec/ring holds no run folders} *}}

test counter-4.16 {a missing or unreadable values.csv fails} -body {
    set folder [rundir no_values]
    set path   [file join $folder spec values.csv]
    file delete $path
    set missing [problems $folder]
    write_lines $path {row,where,value {inter_hd,"tt, mean of 2 samples",15.625}}
    list $missing [problems $folder]
} -match glob -result {{{spec/values.csv is missing}} {{spec/values.csv has the header 'row,where,value', not 'row,where,value,unit,netlist'}}}

test counter-4.17 {a missing, unreadable or incomplete report.json fails} -body {
    set folder [rundir report]
    set path   [file join $folder report.json]
    set saved  [lines_of $path]
    file delete $path
    set missing [problems $folder]
    write_lines $path [list {{"checks": {"spec": [1, }}}]
    set garbled [problems $folder]
    write_lines $path [lsearch -all -inline -not $saved *hamming_weight*]
    list $missing $garbled [problems $folder]
} -result {{{report.json is missing}} {{report.json is not readable JSON}} {{report.json has no spec item hamming_weight}}}

# The copy is placed ahead of stage_area, so the first row after the
# header is read as well.
test counter-4.18 {a values.csv row listed twice fails} -body {
    set folder [rundir values_twice]
    set path   [file join $folder spec values.csv]
    set lines  [lines_of $path]
    write_lines $path [linsert $lines 1 [lindex $lines 2]]
    problems $folder
} -result {{spec/values.csv line 4: inter_hd at tt is listed twice}}

test counter-4.19 {a values.csv mean in a unit other than % fails} -body {
    set folder [rundir values_unit]
    set path   [file join $folder spec values.csv]
    set line   [lindex [lines_of $path] 7]
    lmap unit {pct {}} {
        change_line $path 8 [string map [list ,%, ,$unit,] $line]
        problems $folder
    }
} -result {{{spec/values.csv line 8: hamming_weight is in 'pct', not %}} {{spec/values.csv line 8: hamming_weight is in '', not %}}}

# Every added row has response 1, settled 0 and monitor 0 and follows
# the counted rows, so a counted one would replace a response and its
# flags, and the run's figures would no longer match command.log.
test counter-4.20 {ripple rows at noise seed 1 and nominal rows at noise seed 2 are left out} -body {
    set folder [rundir other_rows]
    set path   [run_file $folder tt 1 responses.csv]
    foreach {seed condition} {1 ripple 2 nominal} {
        foreach ring {A B} {
            for {set challenge 0} {$challenge < 16} {incr challenge} {
                add_line $path "tt,1,$ring,$challenge,$seed,$condition,1,0,2400,0"
            }
        }
    }
    set counted [list [problems $folder] [summary $folder tt]]
    change_line $path 5
    list $counted [lindex [problems $folder] 0]
} -result {{{} {44.7917 {15.625 6.25 25} {54.6875 50 59.375}}} {spec/ring/tt_sample_1: responses.csv is missing ring A rows (nominal, noise seed 1) for challenge 3}}

# ss sample 2 is copied as sample 3 with its rows renumbered, and
# values.csv gives the means of the three runs, so only the settle times
# show the copy. One settle time 1 ps longer in each ring of the copy
# makes the instances distinct again.
test counter-4.21 {a run folder copied under another sample number fails} -body {
    set folder [rundir copied]
    set target [file dirname [run_file $folder ss 3 responses.csv]]
    file copy [file dirname [run_file $folder ss 2 responses.csv]] $target
    set path [file join $target responses.csv]
    write_lines $path [lmap line [lines_of $path] {regsub {^ss,2,} $line ss,3,}]
    set values [file join $folder spec values.csv]
    change_line $values 7 {inter_hd,"ss, mean of 3 samples",72.9167,%,layout}
    change_line $values 8 {hamming_weight,"ss, mean of 3 samples",51.0417,%,layout}
    change_line $values 9 {settled,"ss, mean of 3 samples",100,%,layout}
    change_line $values 10 {monitor_agrees,"ss, least of 3 samples",1,,layout}
    set copied [problems $folder]
    change_line $path 2 ss,3,A,0,1,nominal,0,1,2031,1
    change_line $path 18 ss,3,B,0,1,nominal,1,1,2036,1
    list $copied [problems $folder]
} -result {{{spec/ring/ss_sample_3: ring A has the same 16 settle times as ss sample 2 ring A} {spec/ring/ss_sample_3: ring B has the same 16 settle times as ss sample 2 ring B}} {}}

# values.csv states three tt samples where spec/ring holds two.
test counter-4.22 {a run folder that does not exist, or a sample that values.csv names without its folder, fails} -body {
    set result [counter::count [file join $scratch absent]]
    set folder [rundir named_sample]
    set path   [file join $folder spec values.csv]
    write_lines $path [lmap line [lines_of $path] {string map {{tt, mean of 2} {tt, mean of 3}} $line}]
    list [dict get $result runs] [dict get $result problems] [problems $folder]
} -result [list 0 [list "run folder [file join $scratch absent] does not exist"] \
    {{tt: values.csv gives inter_hd as a mean of 3 samples, but spec/ring holds 2 run folders} {tt: values.csv gives hamming_weight as a mean of 3 samples, but spec/ring holds 2 run folders} {tt: values.csv gives settled as a mean of 3 samples, but spec/ring holds 2 run folders}}]

test counter-4.23 {a corner with run folders but no values.csv rows fails} -body {
    set folder [rundir unlisted_corner]
    set path   [file join $folder spec values.csv]
    write_lines $path [lrange [lines_of $path] 0 end-4]
    problems $folder
} -result {{values.csv has no inter_hd row at ss} {values.csv has no hamming_weight row at ss} {values.csv has no settled row at ss}}

# Line 5 of tt sample 1 prints hw_pct = 50.
test counter-4.24 {a figure printed again with the same value passes, and with another value fails} -body {
    set folder [rundir printed_twice]
    set path   [run_file $folder tt 1 command.log]
    add_line $path [lindex [lines_of $path] 4]
    set same [problems $folder]
    change_line $path 9 "hw_pct = 56.25"
    list $same [lindex [problems $folder] 0]
} -result {{} {spec/ring/tt_sample_1: command.log line 9 prints hw_pct again as 56.25, after 50.0}}

# Line 3 is the inter_hd row at tt.
test counter-4.25 {a values.csv line with a wrong field count, a garbled where or a value that is not a number fails} -body {
    set folder [rundir values_garbled]
    set path   [file join $folder spec values.csv]
    set saved  [lines_of $path]
    lmap text {
        {inter_hd,"tt, mean of 2 samples",15.625,%}
        {inter_hd,"tt, mean of 2 samples",15.625,%,layout,layout}
        {inter_hd,"tt mean of 2 samples",15.625,%,layout}
        {inter_hd,"tt, mean of two samples",15.625,%,layout}
        {inter_hd,"tt, mean of 2 samples",x,%,layout}
        {inter_hd,"tt, mean of 2 samples",,%,layout}
    } {
        write_lines $path $saved
        change_line $path 3 $text
        problems $folder
    }
} -result {{{spec/values.csv line 3 is garbled}} {{spec/values.csv line 3 is garbled}} {{spec/values.csv line 3: inter_hd at 'tt mean of 2 samples' is not 'CORNER, mean of N samples'}} {{spec/values.csv line 3: inter_hd at 'tt, mean of two samples' is not 'CORNER, mean of N samples'}} {{spec/values.csv line 3: inter_hd value 'x' is not a number}} {{spec/values.csv line 3: inter_hd value '' is not a number}}}

test counter-4.26 {a report.json without spec items, with an item lacking its name or status, or with an item listed twice fails} -body {
    set folder [rundir report_structure]
    set path   [file join $folder report.json]
    set saved  [lines_of $path]
    lmap change {
        {{"items": [} {"rows": [}}
        {{"name": "settled", } {}}
        {{"name": "stage_area", "status": "pass", } {"name": "stage_area", }}
        {{"name": "stage_area"} {"name": "inter_hd"}}
    } {
        write_lines $path [lmap line $saved {string map $change $line}]
        problems $folder
    }
} -result {{{report.json has no checks.spec.items}} {{report.json has a spec item without a name or status}} {{report.json has a spec item without a name or status}} {{report.json lists spec item inter_hd twice}}}

# A stray file sorts ahead of the run folders, so a scan that stopped
# at it would find no run folders at all.
test counter-4.27 {a stray file beside the run folders is the one problem} -body {
    set folder [rundir stray]
    write_lines [file join $folder spec ring notes.txt] {}
    problems $folder
} -result {{spec/ring/notes.txt is not a CORNER_sample_N run folder}}

test counter-4.28 {two unreadable runs of one corner are both named} -body {
    set folder [rundir two_unread]
    foreach sample {1 2} {
        file delete [run_file $folder tt $sample responses.csv]
    }
    problems $folder
} -result {{spec/ring/tt_sample_1: responses.csv is missing} {spec/ring/tt_sample_2: responses.csv is missing} {tt: inter_hd in values.csv was not checked, because 2 of 2 runs could not be read} {tt: hamming_weight in values.csv was not checked, because 2 of 2 runs could not be read} {tt: settled in values.csv was not checked, because 2 of 2 runs could not be read} {tt: all-pairs HD was not checked, because 2 of 2 runs could not be read}}

# ---- command line ------------------------------------------------

# run_counter ARGS -> {exit_code stdout stderr}
#
# Tcl adds its own line to the output of a child that exits non-zero,
# so that line is taken off.
proc run_counter {args} {
    global counter scratch
    set errors [file join $scratch stderr.txt]
    set code   0
    if {[catch {exec [info nameofexecutable] $counter {*}$args 2> $errors} output options]} {
        set code   [lindex [dict get $options -errorcode] end]
        set output [string trimright [string range $output 0 end-[string length "child process exited abnormally"]] \n]
    }
    return [list $code $output [string trimright [join [lines_of $errors] \n]]]
}

test counter-5.1 {a good folder prints its table and exits 0} -body {
    run_counter [rundir command_line]
} -result {0 {corner   instances  inter_hd % (min..max)    hw % (min..max)          waveform %  settled %   monitor agrees  all-pairs HD %
tt       4          15.625 (6.25..25)        54.6875 (50..59.375)     98.4375     98.4375     2/2             44.7917
ss       4          59.375 (18.75..100)      51.5625 (50..53.125)     100         100         2/2             53.125
counter: 4 runs agree} {}}

test counter-5.2 {a failing folder exits 1 with its problems on stderr} -body {
    set folder [rundir command_line_failing]
    file delete [file join $folder report.json]
    lassign [run_counter $folder] code output errors
    list $code [lindex [split $output \n] end] $errors
} -result [list 1 "ss       4          59.375 (18.75..100)      51.5625 (50..53.125)     100         100         2/2             53.125" \
    "counter: report.json is missing\ncounter: 1 problem in [file join $scratch command_line_failing]"]

test counter-5.3 {no run folder prints the usage and exits 2} -body {
    run_counter
} -result {2 {} {usage: tclsh botari/counter.tcl RUNDIR}}

# ---- settling monitor --------------------------------------------

# ring_flags SETTLED MONITOR -> one ring of read_responses
proc ring_flags {settled monitor} {
    return [dict create responses [bits 0110100110010110] settled [bits $settled] monitor [bits $monitor]]
}

proc monitor_summary {rundir corner} {
    set entry [dict get [counter::count $rundir] corners $corner]
    return [list [lmap value [dict get $entry settled_pct] {counter::shown $value}] \
        [dict get $entry agreeing]/[dict get $entry runs]]
}

# Challenge 1 of ring A and 7 of ring B have both flags at 0, so 30 of
# the 32 responses count.
test counter-6.1 {settled_pct of 30 confirmed responses in 32 is 93.75 %} -body {
    set rings [dict create \
        A [ring_flags 1011111111111111 1011111111111111] \
        B [ring_flags 1111111011111111 1111111011111111] \
        R [dict create responses {1 0 1} settled {1 0 0} monitor {1 0 0}]]
    set figures [counter::figures $rings]
    list [dict get $figures settled_pct] [dict get $figures monitor_agrees] \
        [dict get $figures waveform_settled_pct] [problems [rundir unsettled unsettled]] \
        [monitor_summary [rundir unsettled unsettled] tt]
} -result {93.75 1 93.75 {} {{95.3125 93.75 96.875} 2/2}}

test counter-6.2 {one response whose monitor flag differs from settled zeroes settled_pct} -body {
    set rings [dict create \
        A [ring_flags 1111111111111111 1111011111111111] \
        B [ring_flags 1111111111111111 1111111111111111] \
        R [dict create responses {1 0 1} settled {1 0 0} monitor {1 0 0}]]
    set figures [counter::figures $rings]
    list [dict get $figures settled_pct] [dict get $figures monitor_agrees] [dict get $figures waveform_settled_pct]
} -result {0.0 0 100.0}

# tt sample 2 has ring A, challenge 4 flagged unsettled by the monitor
# alone, and its command.log prints monitor_agrees 0 and settled_pct 0.
test counter-6.3 {a run whose command.log prints the disagreement passes} -body {
    set folder [rundir disputed disputed]
    list [problems $folder] [monitor_summary $folder tt] [monitor_summary $folder ss]
} -result {{} {{50 0 100} 1/2} {{100 100 100} 2/2}}

# 93.75 % is the confirmed count with the mismatch ignored.
test counter-6.4 {a disagreeing run that prints settled_pct or monitor_agrees as if all agreed fails} -body {
    set folder [rundir disputed_printed disputed]
    set path   [run_file $folder tt 2 command.log]
    change_line $path 8 "settled_pct = 93.75"
    set settled [lindex [problems $folder] 0]
    change_line $path 8 "settled_pct = 0"
    change_line $path 7 "monitor_agrees = 1"
    list $settled [lindex [problems $folder] 0]
} -result {{spec/ring/tt_sample_2: settled_pct is 0 from responses.csv, but command.log prints 93.75} {spec/ring/tt_sample_2: monitor_agrees is 0 from responses.csv, but command.log prints 1}}

# Line 67 is reference cycle 1 of tt sample 1, which never settles.
test counter-6.5 {a monitor flag of 1 on reference cycle 1 gives monitor_agrees 0} -body {
    set rings [dict create \
        A [ring_flags 1111111111111111 1111111111111111] \
        B [ring_flags 1111111111111111 1111111111111111] \
        R [dict create responses {1 0 1} settled {1 0 0} monitor {1 1 0}]]
    set figures [counter::figures $rings]
    set folder [rundir reference_monitor]
    change_line [run_file $folder tt 1 responses.csv] 67 tt,1,R,1,1,reference,0,0,998750,1
    list [dict get $figures monitor_agrees] [dict get $figures settled_pct] [lindex [problems $folder] 0] \
        [problems [rundir reference_flag reference_flag]] [monitor_summary [rundir reference_flag reference_flag] tt]
} -result {0 0.0 {spec/ring/tt_sample_1: settled_pct is 0 from responses.csv, but command.log prints 100; monitor_agrees is 0 from responses.csv, but command.log prints 1} {} {{48.4375 0 96.875} 1/2}}

test counter-6.6 {a missing, duplicated or extra reference row fails} -body {
    set folder [rundir references]
    set path   [run_file $folder tt 1 responses.csv]
    set saved  [lines_of $path]
    change_line $path 67
    set missing [lindex [problems $folder] 0]
    write_lines $path $saved
    add_line $path [lindex $saved 67]
    set duplicated [lindex [problems $folder] 0]
    write_lines $path $saved
    add_line $path tt,1,R,3,1,reference,0,0,999000,0
    list $missing $duplicated [lindex [problems $folder] 0]
} -result {{spec/ring/tt_sample_1: responses.csv is missing ring R rows (reference, noise seed 1) for cycle 1} {spec/ring/tt_sample_1: responses.csv line 69 duplicates line 68 (ring R, challenge 2, noise seed 1, reference)} {spec/ring/tt_sample_1: responses.csv line 69 is garbled: reference cycle 3 lies outside 0 to 2}}

test counter-6.7 {a reference row with settled 1 on cycle 2 is garbled} -body {
    set folder [rundir reference_settled]
    change_line [run_file $folder tt 1 responses.csv] 68 tt,1,R,2,1,reference,1,1,999250,1
    problems $folder
} -match glob -result {{spec/ring/tt_sample_1: responses.csv line 68 is garbled: reference cycle 2 has settled 1, but the bench builds it as 0} *}

test counter-6.8 {a ring A row with condition reference is garbled} -body {
    set folder [rundir reference_ring]
    change_line [run_file $folder tt 1 responses.csv] 5 tt,1,A,3,1,reference,0,1,2225,1
    problems $folder
} -match glob -result {{spec/ring/tt_sample_1: responses.csv line 5 is garbled: ring A has condition reference, which only ring R may have} *}

test counter-6.9 {a command.log without monitor_agrees or settled_pct fails} -body {
    set folder [rundir monitor_log]
    change_line [run_file $folder tt 1 command.log] 7
    change_line [run_file $folder ss 2 command.log] 8
    lsort [problems $folder]
} -match glob -result {{spec/ring/ss_sample_2: command.log does not print settled_pct} {spec/ring/tt_sample_1: command.log does not print monitor_agrees} *}

# The monitor_agrees row is not a mean, so a where of another form passes.
test counter-6.10 {a corner without a settled row fails, and the monitor_agrees row is not read} -body {
    set folder [rundir settled_row]
    set path   [file join $folder spec values.csv]
    change_line $path 6 {monitor_agrees,"tt, worst of 2 samples",0,,layout}
    set other [problems $folder]
    change_line $path 5
    list $other [problems $folder]
} -result {{} {{values.csv has no settled row at tt}}}

test counter-6.11 {a report.json without the settled or monitor_agrees item fails} -body {
    set folder [rundir report_items]
    set path   [file join $folder report.json]
    set saved  [lines_of $path]
    write_lines $path [lsearch -all -inline -not $saved {*"settled"*}]
    set settled [problems $folder]
    write_lines $path [lsearch -all -inline -not $saved {*"monitor_agrees"*}]
    list $settled [problems $folder]
} -result {{{report.json has no spec item settled}} {{report.json has no spec item monitor_agrees}}}

test counter-6.12 {the table gives the settled mean and the agreeing runs of each corner} -body {
    lrange [counter::table [dict get [counter::count [rundir disputed_table disputed]] corners]] 1 end
} -result {{tt       4          15.625 (6.25..25)        54.6875 (50..59.375)     98.4375     50          1/2             44.7917} {ss       4          59.375 (18.75..100)      51.5625 (50..53.125)     100         100         2/2             53.125}}

cleanupTests
