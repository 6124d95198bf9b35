# ------------------------------------------------------------------
# run.tcl   Magic driver for one layout generator
# ------------------------------------------------------------------

# Magic reports an error raised by a script on its command line and still
# exits 0, so the generator is sourced here under catch and every failure
# exits 1. The cell's outputs are removed first and again after a failure,
# so no earlier GDS or .mag outlives a failed build.

# ---- arguments ---------------------------------------------------

# magic -dnull -noconsole -rcfile RC layout/run.tcl layout/CELL.tcl writes
# BUILD/gds/CELL.gds and BUILD/mag/CELL.mag, with BUILD from BOTARI_BUILD.
# Magic would load the word after this script as a file of its own, but
# this script always exits first.

set position  [lsearch -exact $argv [info script]]
set generator [lindex $argv [expr {$position + 1}]]
if {$position < 0 || $generator eq "" || ![file isfile $generator]} {
    puts stderr "run.tcl: no layout generator given after [info script] (got '$generator')"
    exit 1
}
set cell      [file rootname [file tail $generator]]
set build_dir build
if {[info exists env(BOTARI_BUILD)] && $env(BOTARI_BUILD) ne ""} {
    set build_dir $env(BOTARI_BUILD)
}
set outputs [list [file join $build_dir gds $cell.gds] [file join $build_dir mag $cell.mag]]

# ---- generator ---------------------------------------------------

proc remove_outputs {outputs} {
    foreach path $outputs {
        file delete -force $path
    }
}

remove_outputs $outputs
if {[catch {uplevel #0 [list source $generator]} message options]} {
    puts stderr "run.tcl: $generator failed: $message"
    puts stderr [dict get $options -errorinfo]
    remove_outputs $outputs
    exit 1
}

foreach path $outputs {
    if {![file isfile $path] || [file size $path] == 0} {
        puts stderr "run.tcl: $generator ended without writing $path"
        remove_outputs $outputs
        exit 1
    }
}
quit -noprompt
