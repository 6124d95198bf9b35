# ------------------------------------------------------------------
# bench_layout.tcl   geometry bench of the folded ring
# ------------------------------------------------------------------

namespace eval botari::bench {}

# ---- layout bench ------------------------------------------------

# Runs layout/ring_geometry.py on the ring's GDS and on the extracted
# netlist that signoff hands over, and passes its figures on with the
# bench's own cost. Any failure of the script fails the bench.
proc botari::bench::layout {} {
    global env
    if {![info exists env(SIGNOFF_NETLIST)] || $env(SIGNOFF_NETLIST) eq ""} {
        error "SIGNOFF_NETLIST is not set: the layout bench reads the extracted netlist that signoff gives it"
    }
    lassign [botari::corners::python "the layout bench can't run"] program python
    set timer  [botari::ngspice::tools]
    set script [botari::default_path layout/ring_geometry.py]
    set gds    [botari::default_path build/gds/brring8.gds]

    set handle [file tempfile times]
    close $handle
    set code [catch {
        exec $timer -o $times -f "%U %S" {*}$python $script --gds $gds --cell brring8 \
            --extracted $env(SIGNOFF_NETLIST) 2>@ stderr
    } output]
    set seconds [string trim [botari::ngspice::read_text $times]]
    file delete $times
    if {$code} {
        error "layout/ring_geometry.py failed: $output"
    }
    if {![regexp {^(\d+(?:\.\d+)?) (\d+(?:\.\d+)?)$} [lindex [split $seconds \n] end] -> user system]} {
        error "GNU time gave no core-seconds for the layout bench ('$seconds')"
    }
    puts $output
    puts [format "core_seconds = %.2f" [expr {$user + $system}]]
    puts "sim_ns = 0"
    puts "full_length_runs = 0"
}
