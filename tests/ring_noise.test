# ------------------------------------------------------------------
# ring_noise.test   supply conditions and figures of the noise bench
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests ring_noise]
source [file join $root botari botari.tcl]

file delete -force $scratch
file mkdir $scratch
botari::ngspice::configure -base [file join $scratch runs] -limit 4
botari::noise::configure_files [file join $scratch noise]

set corner      [dict create name tt vdd 1.8 temp 27]
set timing      [botari::ring_bench::cycle]
set release     [dict get $timing release]
set sample_time 50e-12
set challenges  [botari::ring_bench::challenges]
foreach index {0 1} {
    botari::noise::draw_file 1 $index 16 $sample_time [dict get $timing end]
}

# a ring job of challenges 0 and 1 with OPTIONS
proc ring_job {tag args} {
    global corner sample_time challenges
    set items [list [list 0 [lindex $challenges 0]] [list 1 [lindex $challenges 1]]]
    return [botari::ring_bench::job $tag $corner [dict create lines {}] ring.spice 300e-9 $sample_time $items {*}$args]
}

# ---- ripple ------------------------------------------------------

# The bench's supply line and its alter lines of challenges 0 and 1,
# into a resistor. Hand values: 1.8 V high and 1.75 V low, a falling
# edge that starts at release for challenge 0 and crosses 1.775 V 0.5 ns
# later, the next one 100 ns on, a rising edge half a period after the
# fall, and for challenge 1 a wave 1/16 of its period further on, so its
# next fall comes 6.25 ns sooner than challenge 0's second one.
set rippled [ring_job rippled -ripple $botari::noise_bench::ripple]
set alters  [lsearch -all -inline -glob [dict get $rippled control] {alter @vdd*}]
set after   [format %.6g [expr {$release + 1e-12}]]
set jobs {}
foreach index {0 1} {
    set control {}
    foreach alter [lrange $alters 0 $index] {
        lappend control $alter "tran 0.1n 250n 0 0.1n"
    }
    lappend control \
        "meas tran high find v(vdd) at=[format %.6g [expr {$release - 1e-9}]]" \
        "meas tran low find v(vdd) at=[format %.6g [expr {$release + 25e-9}]]" \
        "meas tran fall when v(vdd)=1.775 fall=1 td=$after" \
        "meas tran second when v(vdd)=1.775 fall=2 td=$after" \
        "meas tran rise when v(vdd)=1.775 rise=1 td=$after"
    lappend jobs [dict create tag ripple$index corner $corner header {} results {high low fall second rise} \
        circuit [list [lsearch -inline -glob [dict get $rippled circuit] {Vdd vdd 0 *}] "Rload vdd 0 1k"] \
        control $control]
}
set ripple_runs [botari::ngspice::batch $jobs]

proc ripple_value {name} {
    regexp {^(\D+)(\d)$} $name -> measure index
    dict get [lindex $::ripple_runs $index] values $measure
}

test ring_noise-1.1 {the ripple's levels, period and half period against hand values} -body {
    list [format %.4f [ripple_value high0]] [format %.4f [ripple_value low0]] \
        [format %.3f [expr {([ripple_value fall0] - $release) * 1e9}]] \
        [format %.3f [expr {([ripple_value second0] - [ripple_value fall0]) * 1e9}]] \
        [format %.3f [expr {([ripple_value rise0] - [ripple_value fall0]) * 1e9}]]
} -result {1.8000 1.7500 0.500 100.000 50.000}

test ring_noise-1.2 {the next challenge meets the wave 1/16 of a period further on at release} -body {
    list [format %.4f [ripple_value high1]] [format %.4f [ripple_value low1]] \
        [format %.3f [expr {([ripple_value second0] - [ripple_value fall1]) * 1e9}]]
} -result {1.7500 1.7500 6.250}

# ---- figures -----------------------------------------------------

# outcomes of one ring from a 16-character bit string, with the
# challenges in UNSETTLED left unsettled and settle times from TIMES,
# a list of challenge and time in ps (500 ps for the rest)
proc ring_outcomes {bits {unsettled {}} {times {}}} {
    set outcomes {}
    set challenge 0
    foreach bit [split $bits ""] {
        set settle 500
        if {[dict exists $times $challenge]} {
            set settle [dict get $times $challenge]
        }
        lappend outcomes [dict create response $bit settled [expr {$challenge ni $unsettled}] settle_ps $settle]
        incr challenge
    }
    return $outcomes
}

# Ring a flips challenge 0 under seeds 2 and 5 and challenge 1 under
# seed 5. Over the 10 seed pairs its HD is 1 0 0 2 1 1 1 0 2 2, 10 bits
# of 160, so 6.25 %, and ring b, the same under every seed, gives 0 %.
# Challenge 0 has 3 x 2 = 6 differing pairs and challenge 1 has 4.
proc hand_results {first second} {
    set one {0000000000000000 1000000000000000 0000000000000000 0000000000000000 1100000000000000}
    set results [dict create]
    foreach seed {1 2 3 4 5} bits $one {
        dict set results nominal $seed $first [ring_outcomes $bits {} \
            [expr {$seed == 1 ? {0 30000 1 1500} : {}}]]
        dict set results nominal $seed $second [ring_outcomes 1010101010101010 [expr {$seed == 1 ? 7 : {}}] \
            [expr {$seed == 1 ? {0 2000 2 2001 3 25000 4 25001} : {}}]]
    }

    # ripple: three flips on the first ring, one on the second
    dict set results ripple 1 $first [ring_outcomes 0001110000000000]
    dict set results ripple 1 $second [ring_outcomes 1010101010101011]

    # drop: the first ring flips challenges 5 and 6, 6 unsettled at the
    # drop; the second flips challenge 7, unsettled at noise seed 1
    dict set results drop 1 $first [ring_outcomes 0000011000000000 6]
    dict set results drop 1 $second [ring_outcomes 1010101110101010]
    set seed_one [dict get $results nominal 1 $first]
    lset seed_one 8 [dict replace [lindex $seed_one 8] settled 0]
    dict set results nominal 1 $first $seed_one
    return $results
}

proc shown {figures names} {
    lmap name $names {format %.6g [dict get $figures $name]}
}

test ring_noise-2.1 {the four figures of a hand-counted sample} -body {
    shown [botari::noise_bench::figures [hand_results a b] {a b}] \
        {intra_noise_pct intra_noise_max_pct intra_ripple_pct intra_drop_settled_pct drop_settled_responses}
} -result {3.125 6.25 12.5 3.44828 29}

test ring_noise-2.2 {the worse ring is taken whichever ring it is} -body {
    list [shown [botari::noise_bench::figures [hand_results a b] {a b}] {intra_noise_max_pct}] \
        [shown [botari::noise_bench::figures [hand_results b a] {a b}] {intra_noise_max_pct}]
} -result {6.25 6.25}

# Ring b's seed-1 settle times sit at 2000, 2001, 25000 and 25001 ps
test ring_noise-2.3 {noise flips by seed-1 latch time, with the class limits just inside and just past} -body {
    shown [botari::noise_bench::figures [hand_results a b] {a b}] \
        {responses_within_2ns pair_flips_within_2ns responses_within_10ns pair_flips_within_10ns \
        responses_after_25ns pair_flips_after_25ns}
} -result {28 4 29 4 2 6}

test ring_noise-2.4 {a drop run with no response settled in both fails} -body {
    set results [hand_results a b]
    foreach ring {a b} {
        dict set results drop 1 $ring [ring_outcomes 0000000000000000 {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}]
    }
    botari::noise_bench::figures $results {a b}
} -returnCodes error -result {no response settled both at the corner's supply and at the drop, so intra_drop_settled_pct has no value}

test ring_noise-2.5 {a missing noise seed or condition fails} -body {
    set results [hand_results a b]
    dict unset results nominal 4
    set missing_seed [catch {botari::noise_bench::figures $results {a b}} message]
    set results [hand_results a b]
    dict unset results ripple
    list $missing_seed $message [catch {botari::noise_bench::figures $results {a b}} message] $message
} -result {1 {no responses of ring a at nominal, noise seed 4} 1 {no responses of ring a at ripple, noise seed 1}}

test ring_noise-2.6 {responses of unequal length fail} -body {
    botari::noise_bench::distance {0 1 1} {0 1}
} -returnCodes error -result {responses of 3 and 2 bits cannot be compared}

# ---- runs and decks ----------------------------------------------

test ring_noise-3.1 {five noise seeds at the corner's supply, then ripple and a drop to 0.9 x VDD at seed 1} -body {
    lmap run [botari::noise_bench::runs 1.8] {
        lassign $run condition seed options
        list $condition $seed [lindex $options 0] [expr {[lindex $options 0] eq "-supply" ? [lindex $options 1] : ""}]
    }
} -result {{nominal 1 {} {}} {nominal 2 {} {}} {nominal 3 {} {}} {nominal 4 {} {}} {nominal 5 {} {}} {ripple 1 -ripple {}} {drop 1 -supply 1.62}}

# Every level of the drop circuit comes from 1.62 V: the supply, the
# reset and select sources, the start levels and the stop rule's rails
# at 10 % and 90 % of it (eight of each a ring and state). None is left
# at the corner's 1.8 V or its 0.18 V rail.
test ring_noise-3.2 {the drop circuit and its control take every level from 0.9 x VDD} -body {
    set job [ring_job drop -supply 1.62]
    set text [join [concat [dict get $job circuit] [dict get $job control]] \n]
    list [regexp -all {\{vdd\}} $text] [regexp -all {[^0-9.]1\.8[^0-9]} $text] [regexp -all {0\.18[^0-9]} $text] \
        [regexp -all {1\.458} $text] [regexp -all {0\.162[^0-9]} $text] \
        [lsearch -inline -glob [dict get $job circuit] {Vdd *}] [dict get $job corner vdd]
} -result {0 0 0 16 16 {Vdd vdd 0 1.62} 1.62}

test ring_noise-3.3 {a drop with brctl, a ripple on an altered supply, or a bad supply fails} -body {
    lmap options {{-supply 1.62 -controller 1} {-supply 1.62 -ripple {depth 0.05 period 100e-9 edge 1e-9 steps 16}}
            {-supply -1} {-supply x}} {
        catch {ring_job bad {*}$options} message
        set message
    }
} -result {{brctl's bridges take the corner's supply, so a ring job with brctl keeps it} {a ripple rides on the corner's own supply source} {ring supply '-1' is not a positive number} {ring supply 'x' is not a positive number}}

test ring_noise-3.4 {a ripple too fast for its edges or of no depth fails} -body {
    lmap ripple {{depth 0.05 period 4e-9 edge 1e-9 steps 16} {depth 0 period 100e-9 edge 1e-9 steps 16}} {
        catch {ring_job bad -ripple $ripple} message
        set message
    }
} -result {{ripple of depth 0.05 V, period 4e-9 s and edge 1e-9 s cannot be drawn} {ripple of depth 0 V, period 100e-9 s and edge 1e-9 s cannot be drawn}}

# ---- one condition after another -------------------------------

# Design review 5.4: challenge 0's bits as transient 1, at 0.9 x VDD in
# a fresh circuit as the bench runs it, and again in the corner's
# circuit after a transient at VDD, with the supply altered and the
# control lines of the drop. The levels expanded from VDD stay, so the
# stop rule's high rail sits at the altered supply and the shared run
# never stops, where the fresh one stops once the ring latches.
set kit     [botari::project_kit]
set netlist [file join $scratch brring8.spice]
botari::ngspice::write_lines $netlist [split [string cat \
    [botari::ngspice::read_text [file join $root cells brstage.spice]] \
    [botari::ngspice::read_text [file join $root cells brring8.spice]]] \n]
set corner  [dict get [botari::corners::load $botari::limits] tt]
set header  [dict create lines [botari::kit::header $kit $corner 21]]
lassign [botari::ring_bench::noise_of tt] sigma
set bits    [lindex $challenges 0]
set fresh   [botari::ring_bench::job fresh $corner $header $netlist $sigma $sample_time [list [list 1 $bits]] \
    -supply 1.62]
set shared  [botari::ring_bench::job shared $corner $header $netlist $sigma $sample_time [list [list 0 $bits]]]
set first   [lsearch -glob [dict get $fresh control] {let previous_*}]
dict set shared control [list {*}[dict get $shared control] "alter vdd dc = 1.62" \
    {*}[lrange [dict get $fresh control] $first end]]
set condition_runs [botari::ngspice::batch [list $fresh $shared]]

test ring_noise-4.1 {a drop run after a run at VDD in one circuit differs from the drop in a fresh circuit} -body {
    lassign $condition_runs fresh_run shared_run
    set fresh_endings [botari::ring_bench::endings [file join [dict get $fresh_run folder] run.log] {{1}}]
    set shared_endings [botari::ring_bench::endings [file join [dict get $shared_run folder] run.log] {{0} {1}}]
    list [dict get $fresh_endings 1] [dict get $shared_endings 0] [dict get $shared_endings 1]
} -result {stopped stopped full}

# ---- sign-off settings ---------------------------------------------

proc with_settings {seed script} {
    global env scratch netlist
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_HEADER [file join $scratch header.spice] SIGNOFF_NETLIST $netlist \
        SIGNOFF_DIR $scratch SIGNOFF_CORNER tt SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27 SIGNOFF_SEED $seed]
    if {$seed eq ""} {
        unset env(SIGNOFF_SEED)
    }
    set code [catch {uplevel 1 $script} result]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $saved
    botari::ngspice::configure -base [file join $scratch runs] -limit 4
    return [list $code $result]
}

test ring_noise-5.1 {both ring benches take the corner, files, noise and 16 challenges from the sign-off settings} -body {
    lassign [with_settings 3 {botari::ring_bench::signoff_setup ring_noise}] code setup
    list $code [dict get $setup corner] [file tail [dict get $setup header file]] [file tail [dict get $setup netlist]] \
        [expr {[list [dict get $setup sigma] [dict get $setup sample_time]] eq [botari::ring_bench::noise_of tt]}] \
        [llength [dict get $setup items]] [lindex [dict get $setup items] 15 0] \
        [expr {[lindex [dict get $setup items] 15 1] eq [lindex $challenges 15]}]
} -result {0 {name tt vdd 1.8 temp 27} header.spice brring8.spice 1 16 15 1}

test ring_noise-5.2 {a garbled or missing sample seed fails} -body {
    list [with_settings 3.5 {botari::ring_bench::signoff_setup ring_noise}] \
        [with_settings {} {botari::ring_bench::signoff_setup ring_noise}]
} -result {{1 {SIGNOFF_SEED is '3.5', not a whole number}} {1 {SIGNOFF_SEED is not set: bench ring_noise runs under the sign-off tool's command bench}}}

cleanupTests
