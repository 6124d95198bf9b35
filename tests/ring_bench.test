# ------------------------------------------------------------------
# ring_bench.test   stop rule, outcomes and figures of the ring bench
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests ring_bench]
source [file join $root botari botari.tcl]

file delete -force $scratch
file mkdir $scratch

set vdd    1.8
set timing [botari::ring_bench::cycle]
set probes {}
foreach ring {a b} {
    foreach stage {0 1 2 3 4 5 6 7} {
        lappend probes v(x$ring.ring$stage)
    }
}
lappend probes v(respa) v(respb) v(hold)

# ---- synthetic waveforms -----------------------------------------

# A row from the ring0 levels of rings a and b; each ring alternates
# from its ring0. OVERRIDES is a list of column index and value.
proc row {time level_a level_b {overrides {}}} {
    global vdd
    set row [list $time]
    foreach level [list $level_a $level_b] {
        foreach stage {0 1 2 3 4 5 6 7} {
            lappend row [expr {(($level + $stage) % 2 == 1) ? $vdd : 0.0}]
        }
    }
    lappend row [expr {$level_a ? $vdd : 0.0}] [expr {$level_b ? $vdd : 0.0}] 0.0
    foreach {index value} $overrides {
        lset row $index $value
    }
    return $row
}

# all nodes low, as in reset
proc reset_row {time} {
    return [list $time {*}[lrepeat 16 0.0] 0.0 0.0 0.0]
}

proc waveform {rows} {
    global probes
    return [dict create names [list time {*}$probes] rows $rows]
}

# Rows every 0.5 ns from FROM to TO with both rings latched to LEVEL_A, LEVEL_B
proc latched {from to level_a level_b} {
    set rows {}
    for {set step [expr {round($from * 2e9)}]} {$step <= round($to * 2e9)} {incr step} {
        lappend rows [row [expr {$step * 0.5e-9}] $level_a $level_b]
    }
    return $rows
}

proc write_waveform {path rows} {
    global probes
    set lines [list [join [list time {*}$probes]]]
    foreach row $rows {
        lappend lines [join $row]
    }
    botari::ngspice::write_lines $path $lines
}

# ---- challenges --------------------------------------------------

test ring_bench-1.1 {sixteen distinct 8-bit challenges, the same on every call} -body {
    set first  [botari::ring_bench::challenges]
    set second [botari::ring_bench::challenges]
    set bits   [lsort -unique [concat {*}$first]]
    list [llength $first] [llength [lsort -unique $first]] [lsort -unique [lmap c $first {llength $c}]] $bits \
        [expr {$first eq $second}]
} -result {16 16 8 {0 1} 1}

test ring_bench-1.2 {another seed gives other challenges} -body {
    expr {[botari::ring_bench::challenges 7] ne [botari::ring_bench::challenges]}
} -result 1

# ---- valid state -------------------------------------------------

test ring_bench-2.1 {a node just inside 10 % of the rail is valid} -body {
    set columns [list {1 2 3 4 5 6 7 8}]
    botari::ring_bench::valid [row 0 1 1 {2 0.1799}] $columns $vdd
} -result 1

test ring_bench-2.2 {a node just past 10 % of the rail is not} -body {
    set columns [list {1 2 3 4 5 6 7 8}]
    list [botari::ring_bench::valid [row 0 1 1 {2 0.1801}] $columns $vdd] \
        [botari::ring_bench::valid [row 0 1 1 {1 1.6199}] $columns $vdd]
} -result {0 0}

test ring_bench-2.3 {two equal neighbours are not an alternating state} -body {
    set columns [list {1 2 3 4 5 6 7 8}]
    list [botari::ring_bench::valid [row 0 1 1 {8 1.8}] $columns $vdd] \
        [botari::ring_bench::valid [row 0 0 1 {1 1.8}] $columns $vdd]
} -result {0 0}

# ---- stop rule ---------------------------------------------------

test ring_bench-3.1 {a ring valid from 10 ns stops 1 ns later} -body {
    set rows [list [reset_row 0] [reset_row 9.5e-9] {*}[latched 10e-9 30e-9 1 0]]
    format %.3g [botari::ring_bench::stop_time [waveform $rows] {a b} $vdd [dict get $timing limit]]
} -result 1.1e-08

test ring_bench-3.2 {a glitch restarts the hold} -body {
    set rows [list [reset_row 0] {*}[latched 10e-9 10.5e-9 1 0] [row 10.75e-9 1 0 {3 0.9}] {*}[latched 11e-9 30e-9 1 0]]
    format %.3g [botari::ring_bench::stop_time [waveform $rows] {a b} $vdd [dict get $timing limit]]
} -result 1.2e-08

test ring_bench-3.3 {the later of two rings decides, in both orders} -body {
    set rows [list [reset_row 0] [row 10e-9 1 0 {9 0.9}] [row 14e-9 1 0 {9 0.9}] {*}[latched 14.5e-9 30e-9 1 0]]
    set late_b [botari::ring_bench::stop_time [waveform $rows] {a b} $vdd [dict get $timing limit]]
    set rows [list [reset_row 0] [row 10e-9 1 0 {1 0.9}] [row 14e-9 1 0 {1 0.9}] {*}[latched 14.5e-9 30e-9 1 0]]
    set late_a [botari::ring_bench::stop_time [waveform $rows] {a b} $vdd [dict get $timing limit]]
    list [format %.3g $late_b] [format %.3g $late_a]
} -result {1.55e-08 1.55e-08}

test ring_bench-3.4 {a held ring that is not active does not delay the stop} -body {
    set rows [list [reset_row 0] {*}[lmap r [latched 10e-9 30e-9 1 0] {lset r 9 0.9}]]
    format %.3g [botari::ring_bench::stop_time [waveform $rows] {a} $vdd [dict get $timing limit]]
} -result 1.1e-08

# Rows every 0.1 ns from BEGIN with both rings valid for LENGTH, then
# ring a broken, then valid again from 20 ns on
proc valid_for {begin length} {
    set rows [list [reset_row 0] [reset_row [expr {$begin - 0.1e-9}]]]
    for {set step 0} {$step * 0.1e-9 <= $length + 1e-15} {incr step} {
        lappend rows [row [expr {$begin + $step * 0.1e-9}] 1 0]
    }
    lappend rows [row [expr {$begin + $length + 0.1e-9}] 1 0 {3 0.9}] [row 19.9e-9 1 0 {3 0.9}] \
        {*}[latched 20e-9 25e-9 1 0]
    return $rows
}

test ring_bench-3.8 {a state valid for 0.9 ns that then breaks does not stop the run} -body {
    set waveform [waveform [valid_for 10e-9 0.9e-9]]
    format %.3g [botari::ring_bench::stop_time $waveform {a b} $vdd [dict get $timing limit]]
} -result 2.1e-08

test ring_bench-3.9 {a state valid for 1.1 ns stops the run after 1 ns} -body {
    set waveform [waveform [valid_for 10e-9 1.1e-9]]
    format %.3g [botari::ring_bench::stop_time $waveform {a b} $vdd [dict get $timing limit]]
} -result 1.1e-08

test ring_bench-3.5 {a valid state that begins just too late to hold before the limit gives no stop} -body {
    set limit [dict get $timing limit]
    set hold  $botari::ring_bench::hold
    set begin [expr {$limit - $hold + 0.1e-9}]
    set rows [list [reset_row 0] [reset_row [expr {$begin - 0.1e-9}]]]
    foreach offset {0 0.5 1 1.5 2 2.5 3} {
        lappend rows [row [expr {$begin + $offset * 1e-9}] 1 0]
    }
    botari::ring_bench::stop_time [waveform $rows] {a b} $vdd $limit
} -result {}

test ring_bench-3.6 {one that begins just early enough stops} -body {
    set limit [dict get $timing limit]
    set hold  $botari::ring_bench::hold
    set begin [expr {$limit - $hold - 0.1e-9}]
    set rows [list [reset_row 0] [reset_row [expr {$begin - 0.1e-9}]]]
    foreach offset {0 0.5 1 1.5 2 2.5 3} {
        lappend rows [row [expr {$begin + $offset * 1e-9}] 1 0]
    }
    expr {[botari::ring_bench::stop_time [waveform $rows] {a b} $vdd $limit] ne ""}
} -result 1

test ring_bench-3.7 {the cycle puts the limit 1 ns before the window and the window 900 ns after release} -body {
    lmap key {start release open limit close seen_close end} {format %.5g [expr {[dict get $timing $key] * 1e9}]}
} -result {0.5 4.5 904.5 903.5 1000.5 999.5 1001}

# ---- outcomes ----------------------------------------------------

test ring_bench-4.1 {settle time is the last crossing on any node, whichever node it is} -body {
    set release [dict get $timing release]
    set rows [list [row 0 0 0] [reset_row 1e-9]]
    lappend rows [row 6e-9 1 1 {1 0.0}] [row 7e-9 1 1] {*}[latched 8e-9 10e-9 1 1]
    set first [dict get [botari::ring_bench::outcome [waveform $rows] a $vdd $timing 1] settle_ps]
    set rows [list [row 0 0 0] [reset_row 1e-9]]
    lappend rows [row 6e-9 1 1 {8 1.8}] [row 7e-9 1 1] {*}[latched 8e-9 10e-9 1 1]
    set last [dict get [botari::ring_bench::outcome [waveform $rows] a $vdd $timing 1] settle_ps]
    list $first $last
} -result {2500 2500}

test ring_bench-4.2 {response from the buffered node, and the waveform's settled flag} -body {
    set open [dict get $timing open]
    set rows [list [reset_row 0] [row 5e-9 0 1] [row [expr {$open - 1e-9}] 0 1] [row [expr {$open + 1e-9}] 1 0] \
        [row [dict get $timing end] 1 0]]
    set a [botari::ring_bench::outcome [waveform $rows] a $vdd $timing 0]
    set rows [list [reset_row 0] [row 5e-9 0 1] [row [expr {$open - 1e-9}] 1 0] [row [dict get $timing end] 1 0]]
    set b [botari::ring_bench::outcome [waveform $rows] a $vdd $timing 0]
    list [dict get $a response] [dict get $a settled] [dict get $b response] [dict get $b settled]
} -result {1 0 1 1}

# A full-length run whose only response edge falls at AT ns
proc edge_flag {at} {
    global timing vdd
    set rows [list [reset_row 0] [row 5e-9 0 1] [row [expr {$at * 1e-9 - 0.01e-9}] 0 1] [row [expr {$at * 1e-9}] 1 0] \
        [row [dict get $timing end] 1 0]]
    dict get [botari::ring_bench::outcome [waveform $rows] a $vdd $timing 0] settled
}

test ring_bench-4.10 {the waveform flag watches the window as the monitor sees it through its 1 ns bridge} -body {
    lmap at {903.4 903.6 999.4 999.6} {edge_flag $at}
} -result {1 0 0 1}

test ring_bench-4.3 {HD, weight and settled share by hand} -body {
    set a {}
    set b {}
    foreach x {1 0 1 1} y {1 1 0 1} s {1 1 0 1} {
        lappend a [dict create response $x settled 1 settle_ps 0]
        lappend b [dict create response $y settled $s settle_ps 0]
    }
    botari::ring_bench::figures [dict create a $a b $b]
} -result {inter_hd_pct 50.0 hw_pct 75.0 waveform_settled_pct 87.5}

test ring_bench-4.4 {rings with unequal counts fail} -body {
    botari::ring_bench::figures [dict create a [list [dict create response 1 settled 1]] b {}]
} -returnCodes error -match glob -result {rings a and b have 1 and 0 responses}

test ring_bench-4.5 {responses.csv holds one row a ring and challenge} -body {
    set outcomes [dict create a [list [dict create response 1 settled 1 settle_ps 2500 monitor 1]] \
        b [list [dict create response 0 settled 0 settle_ps 930000 monitor 0]]]
    set references [list [dict create response 1 settled 1 settle_ps 900000 monitor 1]]
    set path [file join $::scratch responses.csv]
    botari::ring_bench::write_responses $path tt 3 $outcomes $references 1 nominal
    string trim [botari::ngspice::read_text $path]
} -result "corner,sample,ring,challenge,noise_seed,condition,response,settled,settle_ps,monitor\ntt,3,A,0,1,nominal,1,1,2500,1\ntt,3,B,0,1,nominal,0,0,930000,0\ntt,3,R,0,1,reference,1,1,900000,1"

test ring_bench-4.6 {settled share and agreement of the monitor by hand} -body {
    set a {}
    set b {}
    foreach x {1 1 0 1} y {1 0 0 1} {
        lappend a [dict create response 1 settled $x settle_ps 0 monitor $x]
        lappend b [dict create response 0 settled $y settle_ps 0 monitor $y]
    }
    set references [list [dict create settled 1 monitor 1] [dict create settled 0 monitor 0] [dict create settled 0 monitor 0]]
    set figures [botari::ring_bench::figures [dict create a $a b $b] $references]
    list [dict get $figures settled_pct] [dict get $figures monitor_agrees]
} -result {62.5 1}

test ring_bench-4.7 {one flag against its waveform zeroes the settled share, in a ring or a reference} -body {
    set a [list [dict create response 1 settled 1 settle_ps 0 monitor 1] [dict create response 1 settled 1 settle_ps 0 monitor 0]]
    set b [list [dict create response 0 settled 1 settle_ps 0 monitor 1] [dict create response 0 settled 1 settle_ps 0 monitor 1]]
    set good [list [dict create settled 1 monitor 1] [dict create settled 0 monitor 0] [dict create settled 0 monitor 0]]
    set ring [botari::ring_bench::figures [dict create a $a b $b] $good]
    lset a 1 [dict create response 1 settled 1 settle_ps 0 monitor 1]
    set wrong [list [dict create settled 1 monitor 1] [dict create settled 0 monitor 1] [dict create settled 0 monitor 0]]
    set reference [botari::ring_bench::figures [dict create a $a b $b] $wrong]
    list [dict get $ring settled_pct] [dict get $ring monitor_agrees] \
        [dict get $reference settled_pct] [dict get $reference monitor_agrees]
} -result {0.0 0 0.0 0}

test ring_bench-4.8 {the monitor's figures need all three references} -body {
    set a [list [dict create response 1 settled 1 settle_ps 0 monitor 1]]
    set b [list [dict create response 0 settled 1 settle_ps 0 monitor 1]]
    botari::ring_bench::figures [dict create a $a b $b] [list [dict create settled 1 monitor 1]]
} -returnCodes error -match glob -result {*need the three known-answer references, not 1}

test ring_bench-4.9 {brctl's port bits, most significant first} -body {
    botari::controller::bits {{clk 0 0} {first 3 0}}
} -result {d_clk d_first3 d_first2 d_first1 d_first0}

# ---- waveform files ----------------------------------------------

test ring_bench-5.1 {a missing waveform fails} -body {
    botari::ring_bench::read_waveform [file join $::scratch none.dat]
} -returnCodes error -match glob -result {waveform none.dat is missing}

test ring_bench-5.2 {a garbled value fails} -body {
    set path [file join $::scratch garbled.dat]
    botari::ngspice::write_lines $path [list "time v(x)" "0 1.0" "1e-9 nan?"]
    botari::ring_bench::read_waveform $path
} -returnCodes error -match glob -result {*line 3 holds 'nan?'}

test ring_bench-5.5 {a value that is not a finite number fails, nan and inf alike} -body {
    set path [file join $::scratch nan.dat]
    set result {}
    foreach value {nan inf -inf} {
        botari::ngspice::write_lines $path [list "time v(x)" "0 1.0" "1e-9 $value"]
        lappend result [catch {botari::ring_bench::read_waveform $path}]
    }
    set result
} -result {1 1 1}

test ring_bench-4.11 {the longest settle time is found in either ring and either order} -body {
    set short [list [dict create settle_ps 500] [dict create settle_ps 900]]
    set long  [list [dict create settle_ps 70000] [dict create settle_ps 30]]
    list [botari::ring_bench::longest_settle_ps [dict create a $short b $long]] \
        [botari::ring_bench::longest_settle_ps [dict create a $long b $short]] \
        [botari::ring_bench::longest_settle_ps [dict create a [lreverse $long] b $short]]
} -result {70000 70000 70000}

test ring_bench-5.3 {a short line fails} -body {
    set path [file join $::scratch short.dat]
    botari::ngspice::write_lines $path [list "time v(x)" "0 1.0" "1e-9"]
    botari::ring_bench::read_waveform $path
} -returnCodes error -match glob -result {*line 3 has 1 values, not 2}

test ring_bench-5.4 {a table without its header line fails} -body {
    set path [file join $::scratch bare.dat]
    botari::ngspice::write_lines $path [list "0 1.0" "1e-9 1.0"]
    botari::ring_bench::read_waveform $path
} -returnCodes error -match glob -result {*no header line*}

# ---- run checks --------------------------------------------------

# A finished job of one challenge whose waveform is ROWS, with the log
# that ngspice writes for it: the challenge's marker and, for a run
# that ends before the cycle, the stop condition. ENDING overrides
# what the log says.
proc finished {name rows {active {a b}} {ending {}}} {
    global scratch vdd timing
    set folder [file join $scratch $name]
    file mkdir $folder
    write_waveform [file join $folder challenge0.dat] $rows
    if {$ending eq ""} {
        set ending [expr {[lindex $rows end 0] < [dict get $timing end] - 1e-12 ? "stopped" : "full"}]
    }
    set log [list "Circuit: * botari" "botari: challenge 0" "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    if {$ending eq "stopped"} {
        lappend log "1 : condition met: stop  when v(hold) > 1" "tran simulation interrupted"
    }
    botari::ngspice::write_lines [file join $folder run.log] $log
    set job [dict create corner [dict create name tt vdd $vdd temp 27] timing $timing active $active stop 1 controller 0 \
        previous {a 0 b 0} challenges [list [list 0 {0 0 0 0 0 0 0 0}]]]
    return [list $job [dict create folder $folder core_seconds 1.0]]
}

test ring_bench-6.1 {a run that stopped where the rule holds gives its outcomes, its ending and its time points} -body {
    set rows [list [row 0 0 0] [reset_row 1e-9] {*}[latched 5e-9 6e-9 1 0]]
    lassign [finished stopped $rows] job result
    set counts [botari::ring_bench::outcomes $job $result]
    list [dict get $counts full_length_runs] [dict get $counts transients] [format %.3g [dict get $counts sim_ns]] \
        [dict get [lindex [dict get $counts outcomes a] 0] response] \
        [dict get [lindex [dict get $counts outcomes b] 0] response] [dict get $counts endings] \
        [dict get $counts time_points]
} -result {0 1 6 1 0 {{0 stopped 6.0000 5}} 5}

test ring_bench-6.2 {a run that stopped where the rule does not hold fails} -body {
    set rows [list [row 0 0 0] [reset_row 1e-9] {*}[latched 5e-9 5.5e-9 1 0]]
    lassign [finished early $rows] job result
    botari::ring_bench::outcomes $job $result
} -returnCodes error -match glob -result {*stopped at 5.5 ns, where the rings have not been valid for 1 ns before the limit}

test ring_bench-6.3 {a full-length run whose rule holds early fails} -body {
    set rows [list [row 0 0 0] [reset_row 1e-9] {*}[latched 5e-9 20e-9 1 0] [row [dict get $timing end] 1 0]]
    lassign [finished missed $rows] job result
    botari::ring_bench::outcomes $job $result
} -returnCodes error -match glob -result {*went on to 1001 ns although the stop rule holds at 6 ns}

test ring_bench-6.4 {a ring that does not start from its previous latched state fails} -body {
    set rows [list [row 0 1 0] [reset_row 1e-9] {*}[latched 5e-9 6e-9 1 0]]
    lassign [finished start $rows] job result
    botari::ring_bench::outcomes $job $result
} -returnCodes error -match glob -result {*ring a starts from response 1, not 0}

test ring_bench-6.5 {a ring not latched before reset fails} -body {
    set rows [list [row 0 0 0 {3 0.9}] [reset_row 1e-9] {*}[latched 5e-9 6e-9 1 0]]
    lassign [finished unlatched $rows] job result
    botari::ring_bench::outcomes $job $result
} -returnCodes error -match glob -result {*ring a is not in a latched state before reset}

test ring_bench-6.6 {a run that stops one step before the rule would is accepted} -body {
    set rows [list [row 0 0 0] [reset_row 1e-9] {*}[latched 5e-9 5.5e-9 1 0] [row 5.9e-9 1 0]]
    lassign [finished credited $rows] job result
    dict get [botari::ring_bench::outcomes $job $result] full_length_runs
} -result 0

test ring_bench-6.8 {a short waveform whose log shows no stop fails, as a transient cut off by an error} -body {
    set rows [list [row 0 0 0] [reset_row 1e-9] {*}[latched 5e-9 6e-9 1 0]]
    lassign [finished cut $rows {a b} full] job result
    botari::ring_bench::outcomes $job $result
} -returnCodes error -match glob -result {*ends at 6 ns, but the log says the transient ran full length}

test ring_bench-6.9 {a full-length waveform whose log shows a stop fails} -body {
    set rows [list [row 0 0 0] [reset_row 1e-9] [reset_row 900e-9] [row [dict get $timing end] 1 0]]
    lassign [finished told $rows {a b} stopped] job result
    botari::ring_bench::outcomes $job $result
} -returnCodes error -match glob -result {*ends at 1001 ns, but the log says the transient stopped}

# A log of three challenges with LINES after the marker of challenge 1
proc three_log {name lines} {
    set path [file join $::scratch $name.log]
    botari::ngspice::write_lines $path [list "botari: challenge 0" "1 : condition met: stop  when v(hold) > 1" \
        "botari: challenge 1" {*}$lines "botari: challenge 2"]
    return $path
}

set three [list {0 {}} {1 {}} {2 {}}]

test ring_bench-6.10 {endings of three transients from the log} -body {
    botari::ring_bench::endings [three_log plain {}] $three
} -result {0 stopped 1 full 2 full}

test ring_bench-6.11 {an error line in a middle transient fails and names it} -body {
    botari::ring_bench::endings [three_log failed {"doAnalyses: TRAN:  Timestep too small; time = 4.2e-07"}] $three
} -returnCodes error -match glob -result {challenge 1 failed: doAnalyses: TRAN:  Timestep too small*}

test ring_bench-6.12 {a transient missing from the log fails} -body {
    botari::ring_bench::endings [three_log plain {}] [list {0 {}} {1 {}} {2 {}} {3 {}}]
} -returnCodes error -match glob -result {challenge 3 never ran*}

test ring_bench-6.13 {a missing log fails} -body {
    botari::ring_bench::endings [file join $::scratch none.log] $three
} -returnCodes error -match glob -result {log none.log is missing}

test ring_bench-6.14 {a challenge named twice fails} -body {
    botari::ring_bench::endings [three_log twice {"botari: challenge 0"}] $three
} -returnCodes error -match glob -result {*names challenge 0 out of turn}

test ring_bench-6.7 {an unknown job option fails} -body {
    botari::ring_bench::job x [dict create name tt vdd 1.8 temp 27] [dict create lines {}] n.spice 3e-7 1e-10 {} -stopp 0
} -returnCodes error -match glob -result {unknown ring job option -stopp*}

# ---- simulated rings ---------------------------------------------

# One mismatch sample of the schematic ring at tt, run many ways at
# once: the first three challenges jointly and one ring at a time with
# voltage sources, and challenge 0 at full length with reset released
# at the usual time and 925 ns later, so that the rings latch inside
# the window. With brctl in the loop, challenges 0 to 3 run in one
# circuit, from the latched state of response 0 and of response 1, and
# again as one deck a challenge. A fifth circuit breaks the tran of its
# middle challenge.
set kit     [botari::project_kit]
set corner  [dict get [botari::corners::load $botari::limits] tt]
set netlist [file join $scratch brring8.spice]
botari::ngspice::write_lines $netlist [split [string cat \
    [botari::ngspice::read_text [file join $root cells brstage.spice]] \
    [botari::ngspice::read_text [file join $root cells brring8.spice]]] \n]
set header [dict create lines [botari::kit::header $kit $corner 21]]
lassign [botari::ring_bench::noise_of tt] sigma sample_time
set four {}
foreach bits [lrange [botari::ring_bench::challenges] 0 3] {
    lappend four [list [llength $four] $bits]
}
set items [lrange $four 0 2]
botari::noise::configure_files [file join $scratch noise]
foreach item $four {
    botari::noise::draw_file 1 [lindex $item 0] 16 $sample_time [dict get $timing end]
}

# the same circuit with TSTART past TSTOP in challenge 1's tran
set broken [botari::ring_bench::job broken $corner $header $netlist $sigma $sample_time $items -controller 1]
set control [dict get $broken control]
set marker [lsearch -exact $control "echo [botari::ring_bench::marker 1]"]
set tran [lsearch -start $marker -regexp $control {^tran }]
lset control $tran [lreplace [lindex $control $tran] 3 3 2e-6]
dict set broken control $control

botari::ngspice::configure -base [file join $scratch runs] -limit 4
set jobs [list \
    [botari::ring_bench::job full $corner $header $netlist $sigma $sample_time [lrange $items 0 0] -stop 0] \
    [botari::ring_bench::job late $corner $header $netlist $sigma $sample_time [lrange $items 0 0] -stop 0 \
        -reset 925e-9] \
    [botari::ring_bench::job joint $corner $header $netlist $sigma $sample_time $items] \
    [botari::ring_bench::job ring_a $corner $header $netlist $sigma $sample_time $items -active a] \
    [botari::ring_bench::job ring_b $corner $header $netlist $sigma $sample_time $items -active b] \
    [botari::ring_bench::reference_job reference $corner $header] \
    [botari::ring_bench::job circuit $corner $header $netlist $sigma $sample_time $four -controller 1] \
    [botari::ring_bench::job from_one $corner $header $netlist $sigma $sample_time $four -controller 1 \
        -previous {a 1 b 1}] \
    $broken]
foreach item $four {
    lappend jobs [botari::ring_bench::job deck[lindex $item 0] $corner $header $netlist $sigma $sample_time \
        [list $item] -controller 1]
}
set simulated [dict create]
foreach job $jobs outcome [botari::ngspice::outcomes $jobs] {
    dict set simulated [dict get $job tag] [list $job {*}$outcome]
}

# outcomes of a job that must have run
proc counts {tag} {
    lassign [dict get $::simulated $tag] job kind result
    if {$kind ne "ok"} {
        error $result
    }
    return [botari::ring_bench::outcomes $job $result]
}

proc responses {tag ring} {
    return [lmap outcome [dict get [counts $tag] outcomes $ring] {dict get $outcome response}]
}

proc waveform_of {tag index} {
    lassign [dict get $::simulated $tag] job kind result
    return [botari::ring_bench::read_waveform [file join [dict get $result folder] challenge$index.dat]]
}

proc full_waveform {tag} {
    return [waveform_of $tag 0]
}

# brctl's c bits in the waveform at TIME
proc bits_at {waveform time} {
    set row [botari::ring_bench::row_before $waveform $time]
    lmap stage {0 1 2 3 4 5 6 7} {
        expr {[lindex $row [botari::ring_bench::columns $waveform [list v(c$stage)]]] > $::vdd / 2.0}
    }
}

# c bits at 0.1 ns and at release, and the response, settle time,
# waveform flag and monitor flag of both rings, for the challenge at
# POSITION in the job TAG
proc signature {tag index position} {
    set waveform [waveform_of $tag $index]
    set result [list [bits_at $waveform 0.1e-9] [bits_at $waveform [dict get $::timing release]]]
    set outcomes [dict get [counts $tag] outcomes]
    foreach ring {a b} {
        set outcome [lindex [dict get $outcomes $ring] $position]
        lappend result [lmap key {response settle_ps settled monitor} {dict get $outcome $key}]
    }
    return $result
}

# The broken circuit's tran of challenge 1 starts past its end, so the
# circuit is left out.
test ring_bench-7.0 {every transient of every ring deck holds its time step to the noise sample time} -body {
    set found {}
    foreach job $jobs {
        if {[dict get $job tag] eq "broken" || ![llength [lsearch -all -glob [dict get $job circuit] anoise*]]} {
            continue
        }
        foreach line [lsearch -all -inline -regexp [dict get $job control] {^tran }] {
            lappend found [expr {[llength $line] == 5 && [lindex $line 4] <= $sample_time * (1 + 1e-9)}]
        }
    }
    list [llength $found] [lsort -unique $found]
} -result {23 1}

test ring_bench-7.1 {one ring at a time gives the responses of the joint run} -body {
    list [expr {[responses joint a] eq [responses ring_a a]}] [expr {[responses joint b] eq [responses ring_b b]}]
} -result {1 1}

test ring_bench-7.5 {brctl in the loop applies the same challenges and the rings give the same responses} -body {
    set brctl {}
    foreach ring {a b} {
        lappend brctl [expr {[responses joint $ring] eq [lrange [responses circuit $ring] 0 2]}]
    }
    set brctl
} -result {1 1}

test ring_bench-7.6 {the known-answer cycles, with brctl alone, flag the first reference settled and the other two not} -body {
    lassign [dict get $::simulated reference] job kind result
    lmap reference [botari::ring_bench::references $job $result] {
        list [dict get $reference settled] [dict get $reference monitor]
    }
} -result {{1 1} {0 0} {0 0}}

test ring_bench-7.7 {four challenges in one circuit equal four decks of one challenge} -body {
    lmap item $four {
        set index [lindex $item 0]
        expr {[signature circuit $index $index] eq [signature deck$index $index 0]}
    }
} -result {1 1 1 1}

test ring_bench-7.8 {each transient of the circuit sees its own challenge at 0.1 ns and at release} -body {
    set seen {}
    foreach item $four {
        set waveform [waveform_of circuit [lindex $item 0]]
        lappend seen [expr {[bits_at $waveform 0.1e-9] eq [lindex $item 1]}] \
            [expr {[bits_at $waveform [dict get $timing release]] eq [lindex $item 1]}]
    }
    set seen
} -result {1 1 1 1 1 1 1 1}

test ring_bench-7.9 {the responses do not depend on the latched state a challenge starts from} -body {
    list [expr {[responses circuit a] eq [responses from_one a]}] [expr {[responses circuit b] eq [responses from_one b]}]
} -result {1 1}

test ring_bench-7.10 {a failed tran in the middle of the circuit fails the run and names the challenge} -body {
    lassign [dict get $::simulated broken] job kind result
    list $kind [regexp {challenge 1: Error: TSTART is invalid} $result]
} -result {error 1}

test ring_bench-7.1 {one ring at a time gives the responses of the joint run} -body {
    list [expr {[responses joint a] eq [responses ring_a a]}] [expr {[responses joint b] eq [responses ring_b b]}]
} -result {1 1}

test ring_bench-7.2 {the stop rule applied to a full-length run gives its responses and settle times} -body {
    set waveform [full_waveform full]
    set stop [botari::ring_bench::stop_time $waveform {a b} $vdd [dict get $timing limit]]
    set kept [botari::ring_bench::truncated $waveform $stop]
    set same {}
    foreach ring {a b} {
        set whole [botari::ring_bench::outcome $waveform $ring $vdd $timing 0]
        set early [botari::ring_bench::outcome $kept $ring $vdd $timing 1]
        foreach key {response settled settle_ps} {
            lappend same [expr {[dict get $whole $key] == [dict get $early $key]}]
        }
    }
    list [expr {$stop ne ""}] $same
} -result {1 {1 1 1 1 1 1}}

test ring_bench-7.3 {the monitor stops the joint run where the rule stops the full-length run, with its outcomes} -body {
    set stopped [waveform_of joint 0]
    set waveform [full_waveform full]
    set stop [botari::ring_bench::stop_time $waveform {a b} $vdd [dict get $timing limit]]
    set last [lindex [dict get $stopped rows] end 0]
    set counts [counts joint]
    set same {}
    foreach ring {a b} {
        set whole [botari::ring_bench::outcome $waveform $ring $vdd $timing 0]
        set early [lindex [dict get $counts outcomes $ring] 0]
        lappend same [expr {[dict get $whole response] == [dict get $early response]}] \
            [expr {[dict get $whole settle_ps] == [dict get $early settle_ps]}]
    }
    list [expr {abs($last - $stop) <= $botari::ring_bench::agree}] $same
} -result {1 {1 1 1 1}}

test ring_bench-7.4 {rings released 925 ns late latch inside the window and are not stopped} -body {
    set late [botari::ring_bench::cycle 925e-9]
    set waveform [full_waveform late]
    set stop [botari::ring_bench::stop_time $waveform {a b} $vdd [dict get $late limit]]
    set inside {}
    foreach ring {a b} {
        set whole [botari::ring_bench::outcome $waveform $ring $vdd $late 0]
        lappend inside [expr {[dict get $late release] + [dict get $whole settle_ps] * 1e-12 > [dict get $late open]}]
    }
    list $stop $inside
} -result {{} {1 1}}

cleanupTests
