# ------------------------------------------------------------------
# all.tcl   runs every test file and counts results
# ------------------------------------------------------------------

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]

# known misses and reasons
set known_misses {
    ring_geometry-1.7 "the geometry bench measures a branched wire 0.15 um short, because its length formula holds for unbranched wires; brring8 has none"
}

# ---- run files ---------------------------------------------------

# Each file runs in its own tclsh, one after another, because the ngspice
# jobs inside a file already run up to four at once.
set passed   0
set failed   0
set skipped  0
set unlisted {}
set misses   {}
set start    [clock milliseconds]

foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    if {[catch {exec [info nameofexecutable] $file 2>@1} output]} {
        set output $::errorInfo
    }
    puts $output

    if {![regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
            $output -> total pass skip fail]} {
        puts "all.tcl: $name ended without its totals"
        incr failed
        lappend unlisted "$name (no totals)"
        continue
    }
    incr passed  $pass
    incr skipped $skip
    incr failed  $fail
    foreach {line test} [regexp -all -line -inline {^==== (\S+) FAILED} $output] {
        if {[dict exists $known_misses $test]} {
            lappend misses $test
        } else {
            lappend unlisted $test
        }
    }
}

# ---- summary -----------------------------------------------------

set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
if {$skipped} {
    lappend unlisted "$skipped tests skipped, and a test that does not run is no pass"
}
dict for {test reason} $known_misses {
    if {$test in $misses} {
        puts "known miss: $test ($reason)"
    } else {
        puts "known miss $test passed or did not run: take it off the list"
        lappend unlisted "$test (listed miss)"
    }
}
foreach test $unlisted {
    puts "failed: $test"
}
# Listed misses are printed apart and kept out of the failed count.
set failed [expr {$failed - [llength $misses]}]
puts [format "suite time %.1f s" $seconds]
puts "[llength $misses] known misses"
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] ? 1 : 0}]
