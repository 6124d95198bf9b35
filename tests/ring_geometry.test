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
# Phase weighted, ring0: 1.5 x 1 + 0.5 x 2 + 0.25 x 0.5 (xs1_ina follows
# ring0) = 2.625 fF, ring1: 2.25 x 1 + 0.5 x 2 + 0.12 x 1 = 3.37 fF.
test ring_geometry-4.1 {per-net sums match the hand sums} -body {
    figures --gds [gds spread_4] --nets ring0,ring1 --extracted [spice caps]
} -result {0 {ring0_length_um = 10.000} {ring1_length_um = 10.400} {ring_wire_spread_pct = 4.000} {guard_ring_closed = 1} {ring0_cap_ff = 2.2500} {ring1_cap_ff = 2.8700} {ring_cap_spread_ff = 0.6200} {ring0_phase_cap_ff = 2.6250} {ring1_phase_cap_ff = 3.3700} {ring_phase_spread_ff = 0.7450}}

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


# ---- phase weights -----------------------------------------------

# Four ring nets, weights against ring k in the latched state:
# ring0: C0 ring1 0.1 x 2 + C1 ring2 0.2 x 0 + C2 load3 0.3 x 2
#        + C3 resp 0.4 x 0 + C4 xb0_mid 0.5 x 2
#        + C5 xs0_ina (ring3) 0.6 x 1.5 + C6 xs1_inb (ring0) 0.7 x 0.5
#        + C7 xs0_fa (ring0) 0.8 x 0.5 + C8 xs1_fb (ring1) 0.9 x 1.5
#        + C9 vdd 1.0 + C10 vss 1.1 + C11 net_1_2_3 1.2
#        = 0.2 + 0.6 + 1.0 + 0.9 + 0.35 + 0.4 + 1.35 + 3.3 = 8.10 fF,
#        C12 from ring0 to itself left out (its total is 7.8 + 5 = 12.8 fF)
# ring1: C0 0.1 x 2 + rst, c1, cb2, xs1_xa 0.01 + 0.02 + 0.04 + 0.08 = 0.35 fF
# ring2: C1 0.2 x 0 + dummy0, xds1_ina, xdb0_mid, 0 0.15 x 1 = 0.15 fF
# ring3: C21 xs0_inb (ring3) 0.3 x 0.5 + C22 xb0_mid 0.5 x 0
#        + C23 resp 0.7 x 2 + C24 xs0_fb (ring0) 0.9 x 1.5 = 2.90 fF
# Phase spread 8.10 - 0.15 = 7.95 fF. C25 touches no ring net.
test ring_geometry-5.1 {phase weighted sums match the hand sums for every weight class} -body {
    figures --gds [gds four_nets] --nets ring0,ring1,ring2,ring3 --extracted [spice phase_weights]
} -result {0 {ring0_length_um = 10.000} {ring1_length_um = 10.100} {ring2_length_um = 10.200} {ring3_length_um = 10.300} {ring_wire_spread_pct = 3.000} {guard_ring_closed = 1} {ring0_cap_ff = 12.8000} {ring1_cap_ff = 0.2500} {ring2_cap_ff = 0.3500} {ring3_cap_ff = 2.4000} {ring_cap_spread_ff = 12.5500} {ring0_phase_cap_ff = 8.1000} {ring1_phase_cap_ff = 0.3500} {ring2_phase_cap_ff = 0.1500} {ring3_phase_cap_ff = 2.9000} {ring_phase_spread_ff = 7.9500}}

test ring_geometry-5.2 {the phase comment names the largest and smallest net} -body {
    lassign [measure --gds [gds four_nets] --nets ring0,ring1,ring2,ring3 --extracted [spice phase_weights]] code output
    list $code [regexp -inline -line {^# phase .*$} $output]
} -result {0 {{# phase most ring0, least ring2}}}

# ring0: 0.2 fF to ring1 x 2 + 0.1 aF to vss x 1 = 0.4001 fF
# ring1: 0.2 fF to ring0 x 2 = 0.4000 fF
# ring2: 0.7998 fF to xs3_ina, which follows ring2, x 0.5 = 0.3999 fF
# ring3: 0.2 fF to its own xb3_mid x 2 = 0.4000 fF
# A weight off by a factor of two moves a figure by 0.2 fF or more.
test ring_geometry-5.3 {figures just above and below 0.4 fF} -body {
    lassign [measure --gds [gds four_nets] --nets ring0,ring1,ring2,ring3 --extracted [spice phase_round]] code output
    list $code {*}[lmap name {ring0 ring1 ring2 ring3} {figure ${name}_phase_cap_ff $output}] \
        [figure ring_phase_spread_ff $output]
} -result {0 0.4001 0.4000 0.3999 0.4000 0.0002}

# phase_round_mirror.spice is phase_round.spice with every index moved
# on by two, so ring0 and ring2 trade figures.
test ring_geometry-5.4 {the most and least phase nets swap with the netlist, in either --nets order} -body {
    set lines {}
    foreach netlist {phase_round phase_round_mirror} {
        foreach nets {ring0,ring1,ring2,ring3 ring3,ring2,ring1,ring0} {
            lassign [measure --gds [gds four_nets] --nets $nets --extracted [spice $netlist]] code output
            lappend lines "$netlist $nets: $code [figure ring0_phase_cap_ff $output] [figure ring2_phase_cap_ff $output]\
                [figure ring_phase_spread_ff $output] [regexp -inline -line {^# phase .*$} $output]"
        }
    }
    join $lines \n
} -result {phase_round ring0,ring1,ring2,ring3: 0 0.4001 0.3999 0.0002 {# phase most ring0, least ring2}
phase_round ring3,ring2,ring1,ring0: 0 0.4001 0.3999 0.0002 {# phase most ring0, least ring2}
phase_round_mirror ring0,ring1,ring2,ring3: 0 0.3999 0.4001 0.0002 {# phase most ring2, least ring0}
phase_round_mirror ring3,ring2,ring1,ring0: 0 0.3999 0.4001 0.0002 {# phase most ring2, least ring0}}

test ring_geometry-5.5 {a net of unknown phase next to a ring net fails} -body {
    measure --gds [gds spread_4] --nets ring0,ring1 --extracted [spice unknown_net]
} -match glob -result {1 {ring_geometry: */unknown_net.spice:5: phase of net x1/a next to ring net ring1 is unknown (C2)}}

test ring_geometry-5.6 {a stage index past the ring's count fails} -body {
    measure --gds [gds four_nets] --nets ring0,ring1,ring2,ring3 --extracted [spice index_past_ring]
} -match glob -result {1 {ring_geometry: */index_past_ring.spice:5: phase of net xs4_ina next to ring net ring3 is unknown (C2)}}

test ring_geometry-5.7 {nets other than ring0 to ringN-1, or an odd count, fail with a netlist} -body {
    list [measure --gds [gds four_nets] --nets ring0,ring1,ring3 --extracted [spice phase_round]] \
        [measure --gds [gds four_nets] --nets ring0,ring1,ring2 --extracted [spice phase_round]] \
        [measure --gds [gds four_nets] --nets ring1,ring2 --extracted [spice phase_round]]
} -result {{1 {ring_geometry: --nets must name ring0 to ring2 for the phase weights}} {1 {ring_geometry: a ring of 3 stages has no latched state for the phase weights}} {1 {ring_geometry: --nets must name ring0 to ring1 for the phase weights}}}

cleanupTests
