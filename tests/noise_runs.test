# ------------------------------------------------------------------
# noise_runs.test   repeatable noise files, runs and kept mismatch
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests noise_runs]
source [file join $root botari botari.tcl]

file delete -force $scratch
file mkdir $scratch
botari::ngspice::configure -base [file join $scratch runs] -limit 3
botari::noise::configure_files [file join $scratch noise]

set kit    [botari::project_kit]
set corner [dict get [botari::corners::load $botari::limits] tt]
set vdd    [dict get $corner vdd]
set nodes  {x1.ring0 x1.ring1 x1.ring2 x1.ring3 x1.ring4 x1.ring5 x1.ring6 x1.ring7}
set probes {ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 resp}
set bits   [dict create 2 {0 1 1 0 1 0 0 1} 5 {1 0 1 1 0 0 1 0}]
set sample 200e-12
set length 40e-9
set tran   [botari::noise::tran_line 10e-12 $length $sample]

# ---- ring decks --------------------------------------------------

# Each run is {challenge noise_seed}. The last run's waveforms are
# written as tables, with its challenge levels read at 2 ns.
proc ring_job {tag runs} {
    global root kit corner vdd nodes probes bits tran sample length
    set circuit [list \
        ".include \"[file join $root cells brstage.spice]\"" \
        ".include \"[file join $root cells brring8.spice]\"" \
        "Vdd vdd 0 {vdd}" \
        "Vrst rst 0 PULSE({vdd} 0 4n 20p 20p 1 2)"]
    foreach stage {0 1 2 3 4 5 6 7} {
        lappend circuit "Vc$stage c$stage 0 0" "Vcb$stage cb$stage 0 0"
    }
    lappend circuit "X1 rst c0 c1 c2 c3 c4 c5 c6 c7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 resp vdd 0 brring8" \
        {*}[botari::noise::source_lines $nodes [lrepeat 8 240e-9]]

    # runs
    set control {}
    foreach run $runs {
        lassign $run challenge noise_seed
        set path [botari::noise::draw_file $noise_seed $challenge 8 $sample $length]
        lappend control {*}[botari::noise::challenge_lines $challenge [dict get $bits $challenge] $vdd $path $tran $sample]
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
# stage is measured after a plain run and after the lines of a
# challenge run, which point the noise link at a file and run again.
proc chain_job {tag mismatch_seed {again 1}} {
    global root kit corner vdd tran sample length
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
        lappend circuit {*}[botari::noise::source_lines {n4} {0}]
        set path [botari::noise::draw_file 7 0 1 $sample $length]
        set control [list [botari::noise::link_line $path] {*}$control]
        lappend control {*}[botari::noise::challenge_lines 0 {1} $vdd $path "tran 1p 4n 0 1e-12" $sample 1]
        lappend control "meas tran delay_challenge $measure" "let delay_first = tran1.delay_first"
        lappend results delay_challenge
    }
    return [dict create tag $tag corner $corner header [botari::kit::header $kit $corner $mismatch_seed] \
        circuit $circuit control $control results $results]
}

# A deck whose link points at a file that is not there
proc missing_job {} {
    global root kit corner vdd nodes bits tran scratch
    set job [ring_job missing {{5 3}}]
    set control [lmap line [dict get $job control] {
        if {[string match "shell ln *" $line]} {
            botari::noise::link_line [file join $scratch noise absent.txt]
        } else {
            set line
        }
    }]
    dict set job control $control
    return $job
}

# ---- simulations -------------------------------------------------

# Every deck runs in one batch on first use, the two-run deck first,
# so that the three workers finish together.
proc simulated {name} {
    global simulations
    if {![info exists simulations]} {
        set jobs [list \
            [ring_job after {{2 1} {5 3}}] \
            [ring_job alone {{5 3}}] \
            [ring_job other_seed {{5 4}}] \
            [chain_job chain_11 11] \
            [chain_job chain_12 12 0] \
            [missing_job]]
        set found [dict create]
        foreach job $jobs outcome [botari::ngspice::outcomes $jobs] {
            dict set found [dict get $job tag] $outcome
        }
        set simulations $found
    }
    lassign [dict get $simulations $name] kind result
    if {$kind ne "ok"} {
        error $result
    }
    return $result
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

test noise_runs-1.1 {challenge 5 at noise seed 3 gives the same waveforms alone and after a full run of challenge 2} -body {
    list [levels alone] [levels after] [differing alone after]
} -result {{1 0 1 1 0 0 1 0} {1 0 1 1 0 0 1 0} {}}

test noise_runs-1.2 {two noise seeds give different waveforms} -body {
    expr {[llength [differing alone other_seed]] > 0}
} -result 1

test noise_runs-1.3 {a seed's sequence is the same in another process} -body {
    set here [botari::noise::sequence_lines 3 5 8 $sample 2e-9]
    set script [file join $scratch sequence.tcl]
    botari::ngspice::write_lines $script [list \
        "source [list [file join $root botari botari.tcl]]" \
        "puts -nonewline \[join \[botari::noise::sequence_lines 3 5 8 $sample 2e-9\] \\n\]"]
    set there [split [exec [info nameofexecutable] $script] \n]
    list [expr {$here eq $there}] [llength $here] [llength [lindex $here 1]]
} -result {1 12 9}

test noise_runs-1.4 {drawing another seed in between leaves a seed's sequence as it was} -body {
    set first [botari::noise::sequence_lines 3 5 8 $sample 2e-9]
    botari::noise::sequence_lines 4 5 8 $sample 2e-9
    expr {[botari::noise::sequence_lines 3 5 8 $sample 2e-9] eq $first}
} -result 1

test noise_runs-1.5 {the samples are unit Gaussians} -body {
    set values {}
    foreach line [lrange [botari::noise::sequence_lines 1 0 16 100e-12 100e-9] 1 end] {
        lappend values {*}[lrange $line 1 end]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    set deviation [expr {sqrt($square / ([llength $values] - 1))}]
    list [llength $values] [expr {abs($mean) < 0.05}] [expr {abs($deviation - 1.0) < 0.03}]
} -result {16016 1 1}

test noise_runs-1.6 {a link to a missing file stops ngspice and fails the run} -body {
    simulated missing
} -returnCodes error -match glob -result {*cannot open file noise.txt*}

# ---- mismatch ----------------------------------------------------

test noise_runs-2.1 {the mismatch sample keeps its stage delay across a challenge run} -body {
    set deck  [botari::ngspice::read_text [file join [dict get [simulated chain_11] folder] deck.sp]]
    list [regexp -line {^\.option seed=11$} $deck] [regexp -line {^\.param MC_MM_SWITCH=1$} $deck] \
        [expr {abs([delay chain_11 challenge] - [delay chain_11 first]) < 0.01e-12}]
} -result {1 1 1}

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

test noise_runs-3.4 {a negative or garbled sigma, or a sample time off whole picoseconds, fails} -body {
    set results [lmap scale {-240e-9 240n NaN Inf {}} {
        catch {botari::noise::source_lines {x1.ring0} [list $scale]} message
        set message
    }]
    foreach time {0 -1e-12 100.5e-12 x} {
        catch {botari::noise::file_path 1 0 16 $time 1e-9} message
        lappend results $message
    }
    set results
} -result {{noise current sigma '-240e-9' is not a current of zero or more} {noise current sigma '240n' is not a current of zero or more} {noise current sigma 'NaN' is not a current of zero or more} {noise current sigma 'Inf' is not a current of zero or more} {noise current sigma '' is not a current of zero or more} {noise sample time '0' is not a positive number} {noise sample time '-1e-12' is not a positive number} {noise sample time 1.005e-10 s is not a whole number of picoseconds} {noise sample time 'x' is not a positive number}}

# Tcl's generator is the multiplicative one of Park and Miller, so
# every seed's sequence is a stretch of one cycle of 2^31 - 2 states,
# and two files overlap when one starts inside the other's stretch.
# For each pair, baby steps of 16807^j and giant steps of 16807^-4096
# find a lag below the file's draws if there is one.
proc overlaps {noise_seeds draws} {
    set modulus 2147483647
    set base    16807
    set stride  4096
    set table [dict create]
    set power 1
    for {set step 0} {$step < $stride} {incr step} {
        if {![dict exists $table $power]} {
            dict set table $power $step
        }
        set power [expr {$power * $base % $modulus}]
    }
    set giant [modular_power [modular_power $base $stride $modulus] [expr {$modulus - 2}] $modulus]
    set starts {}
    foreach noise_seed $noise_seeds {
        for {set challenge 0} {$challenge < 16} {incr challenge} {
            expr {srand([botari::noise::seed $noise_seed $challenge])}
            lappend starts [list $noise_seed $challenge [expr {round(rand() * $modulus)}]]
        }
    }
    set found {}
    foreach first $starts {
        set inverse [modular_power [lindex $first 2] [expr {$modulus - 2}] $modulus]
        foreach second $starts {
            if {$first eq $second} continue
            set value [expr {[lindex $second 2] * $inverse % $modulus}]
            for {set giant_step 0} {$giant_step * $stride < $draws} {incr giant_step} {
                if {[dict exists $table $value] && $giant_step * $stride + [dict get $table $value] < $draws} {
                    lappend found [list [lrange $second 0 1] [lrange $first 0 1]]
                    break
                }
                set value [expr {$value * $giant % $modulus}]
            }
        }
    }
    return $found
}

proc modular_power {base exponent modulus} {
    set result 1
    while {$exponent > 0} {
        if {$exponent & 1} {
            set result [expr {$result * $base % $modulus}]
        }
        set base [expr {$base * $base % $modulus}]
        set exponent [expr {$exponent >> 1}]
    }
    return $result
}

test noise_runs-3.5 {the generator steps as Park and Miller's, and the files of noise seeds 1 to 5 share no stretch} -body {
    expr {srand(1000)}
    set first [expr {round(rand() * 2147483647)}]
    set second [expr {round(rand() * 2147483647)}]
    set draws [expr {[botari::noise::row_count 50e-12 [dict get [botari::ring_bench::cycle] end]] * 16}]
    set seeds {}
    for {set seed 1} {$seed <= $botari::noise::searched_seeds} {incr seed} {
        lappend seeds $seed
    }
    list [expr {$second == $first * 16807 % 2147483647}] $draws $seeds [overlaps $seeds $draws]
} -result {1 320336 {1 2 3 4 5} {}}

test noise_runs-3.6 {the overlap search finds a pair of seeds 1 to 10 that share a stretch} -body {
    llength [overlaps {5 8} 320336]
} -result 1

# ---- files -------------------------------------------------------

# A copy of a good 2 ns file of 4 columns at 200 ps with LINES changed
proc broken {name change} {
    global scratch sample
    set lines [botari::noise::sequence_lines 2 1 4 $sample 2e-9]
    set lines [apply [list lines $change] $lines]
    set path [file join $scratch files $name.txt]
    file mkdir [file dirname $path]
    botari::ngspice::write_lines $path $lines
    return $path
}

proc checked {path {length 2e-9}} {
    global sample
    catch {botari::noise::check_file $path 2 1 4 $sample $length} message
    return $message
}

test noise_runs-4.1 {a whole file passes, and one just short of the transient's end fails} -body {
    set path [broken whole {set lines}]
    list [expr {[checked $path] eq $path}] [checked $path 2.001e-9]
} -match glob -result {1 {noise file */whole.txt has 11 rows, not 12}}

test noise_runs-4.2 {a truncated, missing or garbled file fails} -body {
    list [checked [broken truncated {lrange $lines 0 end-1}]] \
         [checked [file join $scratch files absent.txt]] \
         [checked [broken letter {lreplace $lines 4 4 [string map {. x} [lindex $lines 4]]}]] \
         [checked [broken short_line {lreplace $lines 4 4 [lrange [lindex $lines 4] 0 end-1]}]] \
         [checked [broken headless {lrange $lines 1 end}]] \
         [checked [broken slow {lmap line $lines {regsub {^(\d+)0 } $line {\1 }}}]]
} -match glob -result {{noise file */truncated.txt has 10 rows, not 11} {noise file */absent.txt is missing: run 'tclsh botari/botari.tcl noise-files'} {noise file */letter.txt holds the character 'x'} {noise file */short_line.txt line 5 has 4 values, not 5} {noise file */headless.txt has no header line of noise seed 2, challenge 1 and 4 columns} {noise file */slow.txt line 3 is at 20 ps, not 200 ps}}

# Each of these reads as a number in part, or as another time, in ngspice
test noise_runs-4.5 {a value ngspice would read in part, a moved time or another seed's file fails} -body {
    proc value {lines text} {
        lreplace $lines 3 3 [join [lreplace [lindex $lines 3] 1 1 $text]]
    }
    list [checked [broken dash {value $lines 1-8358}]] \
         [checked [broken two_points {value $lines 1.83.58}]] \
         [checked [broken five_places {value $lines 1.83580}]] \
         [checked [broken double_blank {lreplace $lines 3 3 [string map {" " "  "} [lindex $lines 3]]}]] \
         [checked [broken moved_time {lreplace $lines 5 5 [join [lreplace [lindex $lines 5] 0 0 1200]]}]] \
         [checked [broken other_seed {botari::noise::sequence_lines 3 1 4 200e-12 2e-9}]]
} -match glob -result {{noise file */dash.txt holds the value '1-8358'} {noise file */two_points.txt holds the value '1.83.58'} {noise file */five_places.txt holds the value '1.83580'} {noise file */double_blank.txt holds the value '*'} {noise file */moved_time.txt line 6 is at 1200 ps, not 800 ps} {noise file */other_seed.txt has no header line of noise seed 2, challenge 1 and 4 columns}}

test noise_runs-4.3 {a file that fails its check is drawn again, and no partial file is left} -body {
    set path [botari::noise::file_path 2 1 4 $sample 2e-9]
    file mkdir [file dirname $path]
    botari::ngspice::write_lines $path [lrange [botari::noise::sequence_lines 2 1 4 $sample 2e-9] 0 end-1]
    botari::noise::draw_file 2 1 4 $sample 2e-9
    list [expr {[split [string trimright [botari::ngspice::read_text $path] \n] \n] eq \
        [botari::noise::sequence_lines 2 1 4 $sample 2e-9]}] [glob -nocomplain -directory [file dirname $path] *.part]
} -result {1 {}}

test noise_runs-4.6 {a file of 64 columns is drawn and checked whole, and 65 or 0 columns fail} -body {
    set path [botari::noise::draw_file 2 1 64 $sample 2e-9]
    set lines [split [string trimright [botari::ngspice::read_text $path] \n] \n]
    set results [list [expr {[botari::noise::check_file $path 2 1 64 $sample 2e-9] eq $path}] \
        [llength [lindex $lines 1]]]
    foreach columns {65 0} {
        catch {botari::noise::file_path 2 1 $columns $sample 2e-9} message
        lappend results $message
    }
    set results
} -result {1 65 {column count 65 lies outside 1 to 64} {column count 0 lies outside 1 to 64}}

# The ring bench refuses a deck whose file is short, missing or garbled
proc bench_with {name change} {
    global scratch corner
    set folder [file join $scratch bench $name]
    botari::noise::configure_files $folder
    set end [dict get [botari::ring_bench::cycle] end]
    set path [botari::noise::draw_file 1 0 16 100e-12 $end]
    set lines [split [string trimright [botari::ngspice::read_text $path] \n] \n]
    set lines [apply [list lines $change] $lines]
    if {[llength $lines]} {
        botari::ngspice::write_lines $path $lines
    } else {
        file delete $path
    }
    set code [catch {botari::ring_bench::job bench $corner [dict create lines {}] ring.spice 200e-9 100e-12 \
        [list [list 0 [lindex [botari::ring_bench::challenges] 0]]]} message]
    botari::noise::configure_files [file join $scratch noise]
    return [list $code $message]
}

test noise_runs-4.4 {the ring bench fails on a truncated, missing or garbled file, and runs on a whole one} -body {
    list [lindex [bench_with whole {set lines}] 0] \
         [bench_with truncated {lrange $lines 0 end-1}] \
         [bench_with missing {list}] \
         [bench_with garbled {lreplace $lines 100 100 [string map {. ,} [lindex $lines 100]]}]
} -match glob -result {0 {1 {noise file */noise1_challenge0_16x100ps_1001000ps.txt has 10010 rows, not 10011}} {1 {noise file */noise1_challenge0_16x100ps_1001000ps.txt is missing*}} {1 {noise file */noise1_challenge0_16x100ps_1001000ps.txt holds the character ','}}}

# ---- run lines ---------------------------------------------------

test noise_runs-5.1 {one filesource with an output a node and its own sigma, and a node given twice fails} -body {
    list [botari::noise::source_lines {x1.ring0 x2.ring0} {240e-9 0}] \
        [catch {botari::noise::source_lines {x1.ring0 X1.ring0} {240e-9 240e-9}}] \
        [catch {botari::noise::source_lines {x1.ring0 x2.ring0} {240e-9}}] \
        [catch {botari::noise::source_lines {} {}}]
} -result {{{anoise %i([x1.ring0 x2.ring0]) noise_file} {.model noise_file filesource (file="noise.txt" amploffset=[0 0] amplscale=[2.4e-07 0] timeoffset=0 timescale=1e-12 timerelative=false amplstep=false)}} 1 1 1}

test noise_runs-5.2 {a run alters the challenge, points the link at its file and runs} -body {
    botari::noise::challenge_lines 7 {1 0} 1.80 /data/noise7.txt "tran 10p 40n 0 2e-10" 200e-12 2
} -result {{alter vc0 dc = 1.8} {alter vcb0 dc = 0} {alter vc1 dc = 0} {alter vcb1 dc = 1.8} {shell ln -sfn /data/noise7.txt noise.txt} {tran 10p 40n 0 2e-10}}

test noise_runs-5.3 {a bad bit or bit count, tran line, step, supply or file path fails} -body {
    set tran "tran 10p 40n 0 2e-10"
    list [catch {botari::noise::challenge_lines 7 {1 2} 1.80 /data/n.txt $tran 200e-12 2}] \
        [catch {botari::noise::challenge_lines 7 {} 1.80 /data/n.txt $tran 200e-12 0}] \
        [catch {botari::noise::challenge_lines 7 {1 0 1} 1.80 /data/n.txt $tran 200e-12} three] $three \
        [catch {botari::noise::challenge_lines 7 {1 0} 1.80 /data/n.txt "op" 200e-12 2}] \
        [catch {botari::noise::challenge_lines 7 {1 0} 1.80 /data/n.txt "tran 10p 40n" 200e-12 2} unbounded] $unbounded \
        [catch {botari::noise::challenge_lines 7 {1 0} 1.80 /data/n.txt "tran 10p 40n 0 2.01e-10" 200e-12 2} long] $long \
        [catch {botari::noise::challenge_lines 7 {1 0} 1.80 /data/n.txt $tran 200e-12 2}] \
        [catch {botari::noise::challenge_lines 7 {1 0} 0 /data/n.txt $tran 200e-12 2}] \
        [catch {botari::noise::challenge_lines 7 {1 0} 1.80 data/n.txt $tran 200e-12 2}] \
        [catch {botari::noise::challenge_lines 7 {1 0} 1.80 {/data/a b.txt} $tran 200e-12 2}] \
        [catch {botari::noise::challenge_lines 7 {1 0} 1.80 {/data/a'b.txt} $tran 200e-12 2}]
} -result {1 1 1 {challenge 7 has 3 bits, not 8} 1 1 {'tran 10p 40n' is not a tran line with a maximum step} 1 {'tran 10p 40n 0 2.01e-10' lets the time step grow past the noise sample time 200e-12 s} 0 1 1 1 1}

test noise_runs-5.4 {a tran line holds the time step to the sample time, and an end before the step fails} -body {
    list [botari::noise::tran_line 50e-12 1.001e-6 200e-12] [catch {botari::noise::tran_line 50e-12 50e-12 50e-12}] \
        [catch {botari::noise::tran_line 50e-12 1e-12 50e-12}]
} -result {{tran 5e-11 1.001e-06 0 2e-10} 1 1}

cleanupTests
