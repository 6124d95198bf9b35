# ------------------------------------------------------------------
# balance.test   bisection, responses and decks of the balance bench
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests balance]
source [file join $root botari botari.tcl]

file delete -force $scratch
file mkdir $scratch

set vdd    1.8
set timing [botari::ring_bench::cycle]
set span   $botari::balance_bench::span
set steps  [botari::balance_bench::step_names]
set probes [list {*}[botari::ring_bench::vectors a] v(respa) v(hold)]

# ---- bisection ---------------------------------------------------

# Responses and logged capacitances of a ring that gives ABOVE for any
# added capacitance above FLIP and the other response below it.
proc bisect {flip above} {
    global span
    set low  [expr {-$span}]
    set high $span
    set responses [dict create]
    set added     [dict create]
    foreach step $::steps {
        set value [switch -- $step {
            low     { set low }
            high    { set high }
            default { expr {($low + $high) / 2.0} }
        }]
        set response [expr {$value > $flip ? $above : !$above}]
        dict set responses $step $response
        dict set added $step $value
        if {[string is integer $step]} {
            if {$response == [dict get $responses low]} {
                set low $value
            } else {
                set high $value
            }
        }
    }
    return [list $responses $added]
}

proc balance_ff {flip above} {
    lassign [bisect $flip $above] responses added
    set found [botari::balance_bench::balance 0 $responses $added]
    return [format %.8f [expr {[dict get $found balance] * 1e15}]]
}

# Steps 0, 0.5, 0.25, 0.375, 0.3125, 0.28125, 0.296875 and 0.3046875 fF
# leave the bracket 0.296875 to 0.3046875 fF.
test balance-1.1 {a flip at 0.3 fF on the even nets, by hand} -body {
    balance_ff 0.3e-15 0
} -result 0.30078125

test balance-1.2 {a flip at -0.3 fF, with the other sense, by hand} -body {
    balance_ff -0.3e-15 1
} -result -0.30078125

# Every midpoint lies below 0.999 fF, so the bracket ends at 0.9921875 to 1 fF.
test balance-1.3 {a flip just inside the span} -body {
    balance_ff 0.999e-15 0
} -result 0.99609375

test balance-1.4 {a flip just past the span fails} -body {
    balance_ff 1.001e-15 0
} -returnCodes error -result {challenge 0 gives response 1 at both ends of +-1 fF, so its balance lies outside the span}

test balance-1.5 {a flip just past the negative end fails} -body {
    balance_ff -1.001e-15 1
} -returnCodes error -result {challenge 0 gives response 1 at both ends of +-1 fF, so its balance lies outside the span}

test balance-1.6 {a step whose logged capacitance differs from the bisection fails} -body {
    lassign [bisect 0.3e-15 0] responses added
    dict set added 3 [expr {[dict get $added 3] * 1.01}]
    botari::balance_bench::balance 0 $responses $added
} -returnCodes error -match glob -result {challenge 0 step 3 added * F, where the bisection gives 2.5e-16 F}

test balance-1.7 {a missing step fails} -body {
    lassign [bisect 0.3e-15 0] responses added
    botari::balance_bench::balance 0 [dict remove $responses 8] $added
} -returnCodes error -result {challenge 0 has no step 8}

test balance-1.8 {the responses at the ends and with nothing added are kept} -body {
    lassign [bisect 0.3e-15 0] responses added
    set found [botari::balance_bench::balance 0 $responses $added]
    list [dict get $found at_low] [dict get $found at_zero]
} -result {1 1}

# ---- worst of the challenges -------------------------------------

test balance-2.1 {the larger size wins in either order and either sign} -body {
    lmap pair {{0.1 -0.2} {-0.2 0.1} {0.2 -0.1} {-0.1 0.2}} {botari::balance_bench::worst $pair}
} -result {-0.2 -0.2 0.2 0.2}

test balance-2.2 {of equal sizes the first is kept} -body {
    list [botari::balance_bench::worst {0.1 -0.1}] [botari::balance_bench::worst {-0.1 0.1}]
} -result {0.1 -0.1}

test balance-2.3 {no balance fails} -body {
    botari::balance_bench::worst {}
} -returnCodes error -result {no balance to judge}

test balance-2.4 {challenge bits as one number, stage 0 first} -body {
    lmap bits {{0 0 0 0 0 0 0 0} {1 1 1 1 1 1 1 1} {1 0 0 0 0 0 0 0} {0 0 0 0 0 0 0 1}} {
        botari::balance_bench::value $bits
    }
} -result {0 255 1 128}

# ---- log ---------------------------------------------------------

proc log_file {name lines} {
    set path [file join $::scratch $name.log]
    botari::ngspice::write_lines $path $lines
    return $path
}

test balance-3.1 {capacitances of every logged step} -body {
    set found [botari::balance_bench::logged [log_file good [list "Circuit: x" \
        "botari: balance 0 step low added -1E-15" "botari: balance 0 step 1 added 0" \
        "botari: balance 255 step 2 added 5E-16" "No. of Data Rows : 65"]] {0 255}]
    list [dict get $found 0 low] [dict get $found 0 1] [dict get $found 255 2]
} -result {-1E-15 0 5E-16}

test balance-3.2 {a garbled marker fails} -body {
    botari::balance_bench::logged [log_file garbled [list "botari: balance 0 step 1 added 5E-1x6"]] {0 255}
} -returnCodes error -result {log garbled.log: cannot read 'botari: balance 0 step 1 added 5E-1x6'}

test balance-3.3 {a step logged twice fails} -body {
    botari::balance_bench::logged [log_file twice [list "botari: balance 0 step 1 added 0" \
        "botari: balance 0 step 1 added 0"]] {0 255}
} -returnCodes error -result {log twice.log: challenge 0 step 1 is logged twice}

test balance-3.4 {a missing log fails} -body {
    botari::balance_bench::logged [file join $scratch absent.log] {0 255}
} -returnCodes error -result {log absent.log is missing}

test balance-3.5 {a logged challenge that the job does not hold fails and is named} -body {
    botari::balance_bench::logged [log_file extra [list "botari: balance 0 step 1 added 0" \
        "botari: balance 7 step 1 added 0"]] {0 255}
} -returnCodes error -result {log extra.log: challenge 7 is logged, but the job holds only 0, 255}

# ---- responses ---------------------------------------------------

# ring a from the latched state of response 0, reset, then LEVEL from
# LATCH to the last time point END
proc row {time level} {
    global vdd
    set row [list $time]
    foreach stage {0 1 2 3 4 5 6 7} {
        lappend row [expr {(($level + $stage) % 2 == 1) ? $vdd : 0.0}]
    }
    lappend row [expr {$level ? $vdd : 0.0}] 0.0
    return $row
}

proc run {level latch end} {
    global timing
    set rows {}
    foreach time {0 0.2e-9 0.4e-9} {
        lappend rows [row $time 0]
    }
    lappend rows [list [dict get $timing start] {*}[lrepeat 10 0.0]]
    for {set time $latch} {$time <= $end + 1e-15} {set time [expr {$time + 0.25e-9}]} {
        lappend rows [row $time $level]
    }
    return [dict create names [list time {*}[string tolower $::probes]] rows $rows]
}

test balance-4.1 {a run that stopped 1 ns after the ring latched gives its ring0 level} -body {
    list [botari::balance_bench::response [run 1 6e-9 7e-9] $vdd $timing here] \
        [botari::balance_bench::response [run 0 6e-9 7e-9] $vdd $timing here]
} -result {1 0}

test balance-4.2 {a run that stopped before the ring was valid for 1 ns fails} -body {
    botari::balance_bench::response [run 1 6e-9 6.5e-9] $vdd $timing here
} -returnCodes error -result {here: the run stopped at 6.5 ns, where the ring has not been valid for 1 ns}

test balance-4.3 {a run that reached the end of the cycle undecided fails} -body {
    set end [dict get $timing end]
    botari::balance_bench::response [run 1 [expr {$end - 0.5e-9}] $end] $vdd $timing here
} -returnCodes error -match glob -result {here: the ring did not latch by 100* ns}

test balance-4.4 {a ring that did not start from response 0 fails} -body {
    set waveform [run 1 6e-9 7e-9]
    dict set waveform rows [lreplace [dict get $waveform rows] 2 2 [row 0.4e-9 1]]
    botari::balance_bench::response $waveform $vdd $timing here
} -returnCodes error -result {here: ring a starts from response 1, not 0}

# ---- deck --------------------------------------------------------

test balance-5.1 {a capacitor on every ring net, even and odd apart} -body {
    set circuit [botari::balance_bench::circuit ring.spice $vdd $timing]
    lsearch -all -inline -regexp $circuit {^C(even|odd)}
} -result {{Ceven0 xa.ring0 0 0} {Codd1 xa.ring1 0 0} {Ceven2 xa.ring2 0 0} {Codd3 xa.ring3 0 0} {Ceven4 xa.ring4 0 0} {Codd5 xa.ring5 0 0} {Ceven6 xa.ring6 0 0} {Codd7 xa.ring7 0 0}}

test balance-5.2 {ten transients a challenge, each with its marker and waveform} -body {
    set control [botari::balance_bench::control {{0 {0 0 0 0 0 0 0 0}} {255 {1 1 1 1 1 1 1 1}}} $vdd $timing]
    list [llength [lsearch -all -regexp $control {^tran }]] \
        [llength [lsearch -all -regexp $control {^echo botari: balance 255 step }]] \
        [llength [lsearch -all -regexp $control {^wrdata balance0_}]] \
        [lsearch -inline -regexp $control {^alter vc3 }]
} -result {20 10 10 {alter vc3 dc = 0}}

test balance-5.4 {every tran starts from an empty plot} -body {
    set control [botari::balance_bench::control {{0 {0 0 0 0 0 0 0 0}}} $vdd $timing]
    set missing 0
    foreach index [lsearch -all -regexp $control {^tran }] {
        incr missing [expr {[lindex $control [expr {$index - 1}]] ne "setplot new"}]
    }
    list [llength [lsearch -all -regexp $control {^tran }]] $missing
} -result {10 0}

test balance-5.3 {no control line compares with >, which ngspice reads as a redirection} -body {
    set control [botari::balance_bench::control {{0 {0 0 0 0 0 0 0 0}}} $vdd $timing]
    lsearch -all -inline -regexp $control {^(let|if) .*>}
} -result {}

# ---- settings ----------------------------------------------------

# the bench's command line with SETTINGS in its environment
proc command_with {settings} {
    set names {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP}
    set saved [array get ::env SIGNOFF_*]
    foreach name $names {
        set ::env($name) [file join $::scratch x]
    }
    file mkdir [file join $::scratch x]
    set ::env(SIGNOFF_CORNER) tt
    set ::env(SIGNOFF_VDD) 1.8
    set ::env(SIGNOFF_TEMP) 27
    foreach {name value} $settings {
        set ::env($name) $value
    }
    set code [catch {exec [info nameofexecutable] [file join $::root botari botari.tcl] bench balance 2>@1} output]
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved
    return [list $code [string map {"\nchild process exited abnormally" ""} $output]]
}

test balance-7.1 {a run outside the sign-off tool fails} -body {
    command_with {SIGNOFF_NETLIST {}}
} -result {1 {botari: SIGNOFF_NETLIST is not set: bench balance runs under the sign-off tool's command bench}}

test balance-7.2 {a supply that is not a number fails} -body {
    command_with {SIGNOFF_VDD 1.8V}
} -result {1 {botari: SIGNOFF_VDD is '1.8V', not a number}}

test balance-7.3 {a missing run folder fails} -body {
    command_with [list SIGNOFF_DIR [file join $scratch absent]]
} -match glob -result {1 {botari: SIGNOFF_DIR */absent is not a folder}}

# ---- simulated ring ----------------------------------------------

# The schematic ring at tt with mismatch off and 0.4 fF more on ring1,
# so that it has a balance inside the span. A second pair of runs adds
# the found balance, less and more half a step, to the even nets
# directly, and must give the two responses of the bracket.
set kit     [botari::project_kit]
set corner  [dict get [botari::corners::load $botari::limits] tt]
set netlist [file join $scratch brring8.spice]
set ring    [botari::ngspice::read_text [file join $root cells brring8.spice]]
set ring    [string map [list ".ends brring8" "Cextra ring1 vss 0.4f\n.ends brring8"] $ring]
botari::ngspice::write_lines $netlist [split [string cat \
    [botari::ngspice::read_text [file join $root cells brstage.spice]] $ring] \n]
set header  [dict create lines [botari::kit::header $kit $corner]]
set items   {{0 {0 0 0 0 0 0 0 0}}}

# The same ring in a deck of its own with ADDED on the even nets, or on
# the odd ones when negative
proc direct_job {tag added} {
    global corner header netlist items probes timing
    set job [botari::balance_bench::job $tag $corner $header $netlist $items]
    set control [list "option klu" "set wr_singlescale" "set wr_vecnames" "save [join $probes]" \
        "stop when v(hold) > 1"]
    foreach stage {0 1 2 3 4 5 6 7} {
        set side [botari::balance_bench::side $stage]
        set value [expr {$side eq "even" ? max($added, 0.0) : max(-$added, 0.0)}]
        lappend control [format "alter c%s%d = %.6g" $side $stage $value]
    }
    lappend control [format "tran %.6g %.6g" $botari::ring_bench::step [dict get $timing end]] \
        "wrdata direct.dat [join $probes]"
    dict set job control $control
    return $job
}

botari::ngspice::configure -base [file join $scratch runs] -limit 2
set job    [botari::balance_bench::job bisection $corner $header $netlist $items]
set result [botari::ngspice::run $job]
set found  [dict get [botari::balance_bench::results $job $result] figures 0]
set step   [expr {2 * $span / (1 << $botari::balance_bench::steps)}]

set direct {}
foreach sense {-1 1} {
    set added [expr {[dict get $found balance] + $sense * $step}]
    set run [botari::ngspice::run [direct_job direct$sense $added]]
    set waveform [botari::ring_bench::read_waveform [file join [dict get $run folder] direct.dat]]
    lappend direct [botari::balance_bench::response $waveform [dict get $corner vdd] $timing direct$sense]
}

test balance-6.1 {the bisection of the simulated ring lands inside the span, heavier odd nets giving response 1} -body {
    list [expr {abs([dict get $found balance]) < $span}] [expr {[dict get $found balance] > 0}] [dict get $found at_low]
} -result {1 1 1}

test balance-6.2 {decks of their own a step either side of the balance give the two responses} -body {
    list {*}$direct [expr {[lindex $direct 0] == [dict get $found at_low]}]
} -result {1 0 1}

cleanupTests
