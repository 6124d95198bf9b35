# ------------------------------------------------------------------
# ring_geometry.test   ring wire lengths, guard ring and net loads
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases ring_geometry]
set scratch [file join $root build tests ring_geometry]
set script  [file join $root layout ring_geometry.py]
set python  python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}

file delete -force $scratch
file mkdir $scratch
exec $python [file join $cases make_cases.py] $scratch

# ---- helpers -----------------------------------------------------

proc gds {name} {
    global scratch
    return [file join $scratch $name.gds]
}

proc spice {name} {
    global cases
    return [file join $cases $name.spice]
}

# status and output of the script, each command line run once
set runs [dict create]
proc measure {args} {
    global python script runs
    if {![dict exists $runs $args]} {
        set code [catch {exec $python $script {*}$args 2>@1} output]
        dict set runs $args [list $code [string map {"\nchild process exited abnormally" ""} $output]]
    }
    return [dict get $runs $args]
}

# figure lines only, in printed order
proc figures {args} {
    lassign [measure {*}$args] code output
    set lines [lmap line [split $output \n] {
        if {[string match #* $line]} continue
        set line
    }]
    return [list $code {*}$lines]
}

proc figure {name output} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return "no $name in: $output"
    }
    return $value
}

# ---- wire lengths ------------------------------------------------

test ring_geometry-1.1 {10.00 and 10.40 um give 0.40 / 10.00 = 4.0 %, only top-cell metal counted} -body {
    lassign [measure --gds [gds spread_4] --nets ring0,ring1] code output
    list $code [figure ring0_length_um $output] [figure ring1_length_um $output] \
        [expr {abs([figure ring_wire_spread_pct $output] - 0.40 / 10.00 * 100) < 1e-6}]
} -result {0 10.000 10.400 1}

test ring_geometry-1.2 {10.00 and 10.51 um give 5.1 %, just past the 5 % limit} -body {
    lassign [measure --gds [gds spread_5_1] --nets ring0,ring1] code output
    list $code [figure ring_wire_spread_pct $output]
} -result {0 5.100}

test ring_geometry-1.3 {the same two nets in either order, by name and by drawing, give one spread} -body {
    set spreads {}
    foreach case {spread_4 spread_4_swapped} {
        foreach nets {ring0,ring1 ring1,ring0} {
            lassign [measure --gds [gds $case] --nets $nets] code output
            lappend spreads "$case $nets: $code [figure ring_wire_spread_pct $output]"
        }
    }
    join $spreads \n
} -result {spread_4 ring0,ring1: 0 4.000
spread_4 ring1,ring0: 0 4.000
spread_4_swapped ring0,ring1: 0 4.000
spread_4_swapped ring1,ring0: 0 4.000}

test ring_geometry-1.4 {figure lines follow the order of --nets} -body {
    figures --gds [gds spread_4_swapped] --nets ring1,ring0
} -result {0 {ring1_length_um = 10.000} {ring0_length_um = 10.400} {ring_wire_spread_pct = 4.000} {guard_ring_closed = 1}}

# L of 0.30 um met3, arms 5.00 and 3.00 um: 5.00 + 3.00 - 0.30 = 7.70 um.
# U of 0.30 um met3, legs 4.00 and base 6.00 um: 4.00 + 6.00 + 4.00 - 2 x 0.30 = 13.40 um.
test ring_geometry-1.5 {L and U wires measure along their centre lines} -body {
    lassign [measure --gds [gds shapes] --nets ring0,ring1] code output
    list $code [figure ring0_length_um $output] [figure ring1_length_um $output] \
        [expr {abs([figure ring_wire_spread_pct $output] - (13.40 - 7.70) / 7.70 * 100) < 5e-4}]
} -result {0 7.700 13.400 1}

# ring0 is a T: its 10.00 um wire plus a 3.00 um stub that starts at the
# wire's edge, 0.15 um from its centre line, so 13.15 um of centre line.
# The area and perimeter formula holds for unbranched wires only and
# gives 13.00 um here.
test ring_geometry-1.7 {a branched wire measures along all its centre lines} -body {
    lassign [measure --gds [gds branch] --nets ring0,ring1] code output
    list $code [expr {abs([figure ring0_length_um $output] - 13.15) < 0.01}]
} -result {0 1}

# ring0: 4.00 um met3 and 6.00 um met4 joined by via3, ring1: 9.70 um met3
test ring_geometry-1.6 {lengths on several metal layers add up} -body {
    lassign [measure --gds [gds layers] --nets ring0,ring1] code output
    list $code [figure ring0_length_um $output] [figure ring1_length_um $output] [figure ring_wire_spread_pct $output]
} -result {0 10.000 9.700 3.093}

# ---- guard ring --------------------------------------------------

test ring_geometry-2.1 {a closed guard ring around every device gives 1} -body {
    lassign [measure --gds [gds spread_4] --nets ring0,ring1] code output
    list $code [figure guard_ring_closed $output]
} -result {0 1}

test ring_geometry-2.2 {a 0.1 um gap in the ring gives 0} -body {
    lassign [measure --gds [gds guard_gap] --nets ring0,ring1] code output
    list $code [figure guard_ring_closed $output] [regexp -line {^# guard ring open: .* 0 holes$} $output]
} -result {0 0 1}

test ring_geometry-2.3 {a stage left outside the ring gives 0} -body {
    lassign [measure --gds [gds guard_outside] --nets ring0,ring1] code output
    list $code [figure guard_ring_closed $output] [regexp -line {^# guard ring open: 2 device shapes lie outside} $output]
} -result {0 0 1}

test ring_geometry-2.4 {tap drawn only inside the stages is no guard ring} -body {
    lassign [measure --gds [gds layers] --nets ring0,ring1] code output
    list $code [figure guard_ring_closed $output]
} -result {0 0}

# ---- failures ----------------------------------------------------

test ring_geometry-3.1 {a missing label fails, here ring2 of the default eight nets} -body {
    measure --gds [gds spread_4]
} -result {1 {ring_geometry: no label ring2 on li or met1 to met5 in cell brring8}}

test ring_geometry-3.2 {a missing GDS fails} -body {
    measure --gds [gds absent] --nets ring0,ring1
} -match glob -result {1 {ring_geometry: no GDS file */absent.gds}}

test ring_geometry-3.3 {a file that is no GDS fails} -body {
    set path [file join $scratch text.gds]
    set channel [open $path w]
    puts $channel "not a stream file"
    close $channel
    measure --gds $path --nets ring0,ring1
} -match glob -result {1 {ring_geometry: cannot read GDS */text.gds: *}}

test ring_geometry-3.4 {a label on no shape fails} -body {
    measure --gds [gds floating_label] --nets ring0,ring1
} -result {1 {ring_geometry: label ring1 (met3 70/5 at 50,50) sits on no shape}}

test ring_geometry-3.5 {a net in two top-cell pieces joined inside a subcell fails} -body {
    measure --gds [gds two_pieces] --nets ring0,ring1
} -result {1 {ring_geometry: ring1 has 2 separate pieces of top-cell routing}}

test ring_geometry-3.6 {two labels shorted into one net fail} -body {
    measure --gds [gds short] --nets ring0,ring1
} -result {1 {ring_geometry: ring0 and ring1 are one net (short)}}

test ring_geometry-3.7 {a GDS without metal layers fails} -body {
    measure --gds [gds no_metal] --nets ring0,ring1
} -match glob -result {1 {ring_geometry: GDS */no_metal.gds has no metal layer (met1 68/20 to met5 72/20)}}

test ring_geometry-3.8 {a net labelled on subcell metal alone has no routing to measure} -body {
    measure --gds [gds subcell_only] --nets ring0,ring1
} -result {1 {ring_geometry: ring1 has no routing on met1 to met5 in the top cell}}

test ring_geometry-3.9 {a wire with a hole fails} -body {
    measure --gds [gds hole] --nets ring0,ring1
} -result {1 {ring_geometry: ring1 on met3 has a polygon with a hole at (0,4;4,6.3)}}

test ring_geometry-3.10 {a layout without diff fails} -body {
    measure --gds [gds no_diff] --nets ring0,ring1
} -result {1 {ring_geometry: cell brring8 has no diff shape (65/20), so there is nothing for a guard ring to enclose}}

test ring_geometry-3.11 {one net or an unknown cell fails} -body {
    list [measure --gds [gds spread_4] --nets ring0] [measure --gds [gds spread_4] --cell nope --nets ring0,ring1]
} -match glob -result {{1 {ring_geometry: a spread needs at least two nets, --nets gives 1}} {1 {ring_geometry: no cell nope in GDS */spread_4.gds}}}

# ---- capacitance -------------------------------------------------

# ring0: C0 1.5 + C2 0.5 + c5 0.25 = 2.25 fF
# ring1: C1 2.25 + C2 0.5 + C3 0.12 = 2.87 fF, spread 0.62 fF
test ring_geometry-4.1 {per-net sums match the hand sums} -body {
    figures --gds [gds spread_4] --nets ring0,ring1 --extracted [spice caps]
} -result {0 {ring0_length_um = 10.000} {ring1_length_um = 10.400} {ring_wire_spread_pct = 4.000} {guard_ring_closed = 1} {ring0_cap_ff = 2.2500} {ring1_cap_ff = 2.8700} {ring_cap_spread_ff = 0.6200}}

test ring_geometry-4.2 {the capacitance spread is the same in either order} -body {
    lassign [measure --gds [gds spread_4] --nets ring0,ring1 --extracted [spice caps]] code kept
    lassign [measure --gds [gds spread_4_swapped] --nets ring1,ring0 --extracted [spice caps]] code swapped
    list [figure ring_cap_spread_ff $kept] [figure ring_cap_spread_ff $swapped] [figure ring1_cap_ff $swapped]
} -result {0.6200 0.6200 2.8700}

test ring_geometry-4.3 {a ring net with no capacitor fails} -body {
    measure --gds [gds spread_4] --nets ring0,ring1 --extracted [spice no_cap]
} -match glob -result {1 {ring_geometry: no capacitor on ring net ring1 in */no_cap.spice}}

test ring_geometry-4.4 {a garbled value fails with its line} -body {
    measure --gds [gds spread_4] --nets ring0,ring1 --extracted [spice garbled_value]
} -match glob -result {1 {ring_geometry: */garbled_value.spice:4: cannot parse value '2.2.5f' of C1}}

test ring_geometry-4.5 {a c= value is refused} -body {
    measure --gds [gds spread_4] --nets ring0,ring1 --extracted [spice keyword_value]
} -match glob -result {1 {ring_geometry: */keyword_value.spice:4: keyword value 'c=2.25f' of C1 is not read, give the plain value}}

test ring_geometry-4.6 {a missing netlist fails} -body {
    measure --gds [gds spread_4] --nets ring0,ring1 --extracted [spice absent]
} -match glob -result {1 {ring_geometry: cannot read extracted netlist */absent.spice: No such file or directory}}

cleanupTests
