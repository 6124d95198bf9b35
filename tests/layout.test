# ------------------------------------------------------------------
# layout.test   Magic driver and stage generator
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $root build tests layout]
set botari  [file join $root botari botari.tcl]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

file delete -force $scratch
file mkdir $scratch

# ---- helpers -----------------------------------------------------

# Runs one generator through the driver as the Makefile does, into its
# own build folder, with stale views of the cell placed there first.
proc generate {generator folder {sizing {}}} {
    global root scratch magicrc env
    set build [file join $scratch $folder]
    set cell  [file rootname [file tail $generator]]
    file mkdir [file join $build gds] [file join $build mag]
    foreach path [views $folder $cell] {
        botari::ngspice::write_lines $path [list "stale view of an earlier build"]
    }
    set settings [list BOTARI_BUILD $build BRSTAGE_SIZING $sizing]
    set saved [dict create]
    foreach {key value} $settings {
        if {[info exists env($key)]} {
            dict set saved $key $env($key)
        }
        unset -nocomplain env($key)
        if {$value ne ""} {
            set env($key) $value
        }
    }
    set code [catch {
        exec -ignorestderr sh -c {cd "$1" && shift && exec "$@" </dev/null 2>&1} sh $root \
            magic -dnull -noconsole -rcfile $magicrc layout/run.tcl $generator
    } output]
    foreach {key value} $settings {
        unset -nocomplain env($key)
        if {[dict exists $saved $key]} {
            set env($key) [dict get $saved $key]
        }
    }
    return [list $code $output]
}

proc views {folder cell} {
    global scratch
    set build [file join $scratch $folder]
    return [list [file join $build gds $cell.gds] [file join $build mag $cell.mag]]
}

proc present {folder cell} {
    return [lmap path [views $folder $cell] { file exists $path }]
}

proc failure {output} {
    if {![regexp -line {^run\.tcl: .*$} $output line]} {
        return "no run.tcl line in: $output"
    }
    return $line
}

source $botari

# ---- failing generators ------------------------------------------

test layout-1.1 {an error after the GDS is written exits non-zero and leaves no views} -body {
    lassign [generate [file join $cases layout broken.tcl] broken] code output
    list $code [present broken broken] [failure $output]
} -match glob -result {1 {0 0} {run.tcl: */broken.tcl failed: edge 1002.5 is off grid}}

test layout-1.2 {a generator that writes no views exits non-zero} -body {
    lassign [generate [file join $cases layout silent.tcl] silent] code output
    list $code [present silent silent] [failure $output]
} -match glob -result {1 {0 0} {run.tcl: */silent.tcl ended without writing */silent.gds}}

test layout-1.3 {the driver without a generator exits non-zero} -body {
    lassign [generate {} none] code output
    list $code [failure $output]
} -match glob -result {1 {run.tcl: no layout generator given after layout/run.tcl*}}

# ---- stage generator ---------------------------------------------

test layout-2.1 {the stage is drawn from the committed record} -body {
    lassign [generate layout/brstage.tcl good] code output
    list $code [present good brstage] [regexp {brstage 4.490 x 5.495 um, 24.67 um2} $output]
} -result {0 {1 1} 1}

test layout-2.2 {a width below the kit's least is refused, with the netlist writer's message} -body {
    set record [file join $cases sizing below_width.sizing]
    lassign [generate layout/brstage.tcl below $record] code output
    set message [string range [failure $output] [string length "run.tcl: layout/brstage.tcl failed: "] end]
    catch {exec [info nameofexecutable] $botari netlist brstage -sizing $record \
               -o [file join $scratch below.spice] 2>@1} netlist
    set netlist [lindex [split $netlist \n] 0]
    list $code [present below brstage] [expr {"botari: $message" eq $netlist}] $message
} -match glob -result {1 {0 0} 1 {*below_width.sizing:10: wn_in = 0.415 um is below the least width of *}}

test layout-2.3 {a size off the grid is refused by the generator} -body {
    lassign [generate layout/brstage.tcl grid [file join $cases sizing off_grid.sizing]] code output
    list $code [present grid brstage] [failure $output]
} -match glob -result {1 {0 0} {run.tcl: layout/brstage.tcl failed: *off_grid.sizing:13: wn_tg = 0.4225 um is off the sky130 grid*}}

# ---- ring generators ---------------------------------------------

# The buffer and the ring read the stage view of layout-2.1's folder.
proc ring_lengths {output} {
    set lengths [dict create]
    foreach {line net length} [regexp -all -line -inline {^brring8 (ring\d) ([0-9.]+) um$} $output] {
        dict set lengths $net $length
    }
    return $lengths
}

test layout-3.1 {the buffer and the ring are drawn beside the stage, with eight equal ring wires} -body {
    lassign [generate layout/brbuf.tcl good] buffer_code buffer_output
    lassign [generate layout/brring8.tcl good] code output
    set lengths [ring_lengths $output]
    list $buffer_code $code [present good brbuf] [present good brring8] [dict size $lengths] \
        [llength [lsort -unique [dict values $lengths]]] [regexp {brring8 [0-9.]+ x [0-9.]+ um, [0-9.]+ um2, DRC 0} $output]
} -result {0 0 {1 1} {1 1} 8 1 1}

# Hand calculation of the drawn length of one ring net from its centre
# line: each of the three metal3 and metal4 segments runs 0.200 um past
# both end vias (3 x 0.400 um), the input via2 pad is 0.400 um of metal2,
# and the output via2 pad with the stub to the stage edge is a 0.525 um
# strip 0.28 then 0.26 um high, whose centre line by area and perimeter
# is 0.535 um. So the bench must read 2.135 um more than the centre line.
test layout-3.2 {the geometry bench reads the generator's own ring lengths plus the drawn ends} -body {
    lassign [generate layout/brring8.tcl good] code output
    set lengths [ring_lengths $output]
    set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
    set figures [exec $python [file join $root layout ring_geometry.py] \
                     --gds [file join $scratch good gds brring8.gds]]
    set worst 0.0
    dict for {net centre} $lengths {
        regexp -line "^${net}_length_um = (\\S+)$" $figures -> drawn
        set worst [expr {max($worst, abs($drawn - $centre - 2.135))}]
    }
    list [expr {$worst < 0.01}] [regexp -line {^ring_wire_spread_pct = 0.000$} $figures] \
        [regexp -line {^guard_ring_closed = 1$} $figures]
} -result {1 1 1}

test layout-3.3 {the ring generator without the buffer view fails and leaves no views} -body {
    file mkdir [file join $scratch alone mag]
    file copy -force [file join $scratch good mag brstage.mag] [file join $scratch alone mag brstage.mag]
    lassign [generate layout/brring8.tcl alone] code output
    list $code [present alone brring8] [failure $output]
} -match glob -result {1 {0 0} {run.tcl: layout/brring8.tcl failed: Magic view */alone/mag/brbuf.mag is missing}}

cleanupTests
