# ------------------------------------------------------------------
# shim.test   brctl's d_cosim shim over successive transients
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests shim]
source [file join $root botari botari.tcl]

file delete -force $scratch
file mkdir $scratch
botari::ngspice::configure -base [file join $scratch runs] -limit 3
set vdd    1.8
set corner [dict create name tt vdd $vdd temp 27]
set built  [file join $root build rtl]

# ROM entries of the challenges that the transients apply
set rom {0 0xa7 1 0x47}

# ---- deck --------------------------------------------------------

proc first_lines {index} {
    global vdd
    lmap bit {3 2 1 0} {
        format "alter vfirst%d dc = %s" $bit [expr {($index >> $bit) & 1 ? $vdd : 0}]
    }
}

proc probes {} {
    set probes {}
    foreach name {c cb} {
        foreach stage {0 1 2 3 4 5 6 7} {
            lappend probes v($name$stage)
        }
    }
    return $probes
}

# brctl alone with its responses low, one transient each for INDICES
# in one ngspice session, with the lines AFTER after every wrdata
proc job {tag indices {after {}} {circuit {}}} {
    global corner vdd
    if {![llength $circuit]} {
        set circuit [list {*}[botari::controller::lines $vdd] "Vrespa respa 0 0" "Vrespb respb 0 0"]
    }
    set control [list "set wr_singlescale" "set wr_vecnames"]
    set count 0
    foreach index $indices {
        lappend control {*}[first_lines $index] "echo botari: transient $count" "tran 10p 2n" \
            "wrdata transient$count.dat [join [probes]]" {*}$after
        incr count
    }
    return [dict create tag $tag corner $corner header {} circuit $circuit control $control results {}]
}

# c and cb as hex values at TIME in transient COUNT, bit k from stage k
proc bytes_at {result count time} {
    global vdd
    set waveform [botari::ring_bench::read_waveform [file join [dict get $result folder] transient$count.dat]]
    set row [botari::ring_bench::row_before $waveform $time]
    if {$row eq "" || [lindex $row 0] < $time - 20e-12} {
        error "transient $count has no time point near [expr {$time * 1e9}] ns"
    }
    set bytes {}
    foreach name {c cb} {
        set value 0
        foreach stage {0 1 2 3 4 5 6 7} {
            set level [lindex $row [botari::ring_bench::columns $waveform [list v($name$stage)]]]
            if {$level > $vdd / 2.0} {
                incr value [expr {1 << $stage}]
            }
        }
        lappend bytes [format 0x%02x $value]
    }
    return $bytes
}

proc expected {indices} {
    lmap index $indices {
        set value [dict get $::rom $index]
        list [format 0x%02x $value] [format 0x%02x [expr {~$value & 0xff}]]
    }
}

# deck lines with d_cosim given LIBRARY
proc circuit_with {library} {
    global vdd
    lmap line [botari::controller::lines $vdd] {
        regsub {simulation="[^"]*"} $line "simulation=\"$library\""
    }
}

proc failure {job} {
    catch {botari::ngspice::run $job} message
    return $message
}

# ---- port lists --------------------------------------------------

test shim-1.1 {the build lists the ports in the order of Verilator's model} -body {
    lmap kind {inputs outputs} {
        lmap port [botari::controller::ports $kind] {lindex $port 0}
    }
} -result {{clk resp_a resp_b reference run first hold} {rst c cb index response_a response_b settled_a settled_b settled_ref valid}}

# ---- successive transients ---------------------------------------

# The same sequence three ways: plots kept, a new empty plot made
# current after each wrdata (as the ring bench does), and plots
# destroyed with the circuit reset, which also runs the shim's cleanup.
# ngspice 45 passes no XSPICE event in later transients after a destroy
# without a reset, so that form is not run here.
set sequence {0 1 0}
set jobs     [list [job kept $sequence] [job fresh $sequence {"setplot new"}] \
    [job reset $sequence {"destroy all" reset}]]
set runs     [dict create]
foreach job $jobs outcome [botari::ngspice::outcomes $jobs] {
    dict set runs [dict get $job tag] $outcome
}

# c and cb of every transient of run TAG at TIME
proc sequence_bytes {tag time} {
    lassign [dict get $::runs $tag] kind result
    if {$kind ne "ok"} {
        error $result
    }
    set seen {}
    for {set count 0} {$count < [llength $::sequence]} {incr count} {
        lappend seen [bytes_at $result $count $time]
    }
    return $seen
}

test shim-2.1 {three transients in one session each apply their own challenge after run rises} -body {
    sequence_bytes kept 0.1e-9
} -result [expected $sequence]

test shim-2.2 {the challenges hold after the first clock edges} -body {
    sequence_bytes kept 1.9e-9
} -result [expected $sequence]

test shim-2.3 {with a new plot before each transient each applies its own challenge} -body {
    list [sequence_bytes fresh 0.1e-9] [sequence_bytes fresh 1.9e-9]
} -result [list [expected $sequence] [expected $sequence]]

test shim-2.4 {with the circuit reset between transients each applies its own challenge} -body {
    list [sequence_bytes reset 0.1e-9] [sequence_bytes reset 1.9e-9]
} -result [list [expected $sequence] [expected $sequence]]

# ---- missing or garbled library ----------------------------------

test shim-3.1 {a deck whose brctl.so is missing fails} -body {
    failure [job missing 0 {} [circuit_with [file join $scratch absent brctl.so]]]
} -match glob -result "ngspice run missing at tt failed: *Cannot open shared library*absent/brctl.so*"

test shim-3.2 {a brctl.so that is not a shared library fails} -body {
    set garbled [file join $scratch text brctl.so]
    file mkdir [file dirname $garbled]
    botari::ngspice::write_lines $garbled [lrepeat 200 {not a shared library}]
    failure [job text 0 {} [circuit_with $garbled]]
} -match glob -result "ngspice run text at tt failed: *Cannot open shared library*text/brctl.so*"

# ngspice maps the cut library and stops on a bus error
test shim-3.3 {a truncated brctl.so fails} -body {
    set garbled [file join $scratch truncated brctl.so]
    file mkdir [file dirname $garbled]
    set input  [open [file join $built brctl.so] rb]
    set output [open $garbled wb]
    puts -nonewline $output [read $input 4096]
    close $input
    close $output
    failure [job truncated 0 {} [circuit_with $garbled]]
} -match glob -result "ngspice run truncated at tt failed: ngspice exited with code *"

test shim-3.4 {the bench refuses a build folder without brctl.so} -setup {
    set folder [file join $scratch headers_only]
    file mkdir $folder
    file copy -force [file join $built brctl_obj_dir] $folder
    set saved $botari::controller::folder
    set botari::controller::folder $folder
} -body {
    catch {botari::controller::lines $vdd} message
    set message
} -cleanup {
    set botari::controller::folder $saved
} -match glob -result "controller library */headers_only/brctl.so is missing: run 'make rtl'"

cleanupTests
