# ------------------------------------------------------------------
# geometry.test   diffusion check against extracted netlists
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases geometry]
set botari [file join $root botari botari.tcl]

# status and output of the geometry command on one extracted case
proc check {name {schematic schematic}} {
    global botari cases
    set code [catch {exec [info nameofexecutable] $botari geometry brstage [file join $cases $name.spice] \
        -netlist [file join $cases $schematic.spice] 2>@1} output]
    return [list $code [string map {"\nchild process exited abnormally" ""} $output]]
}

proc summary {name} {
    lassign [check $name] code output
    return [list $code [lindex [split $output \n] end]]
}

proc failures {name} {
    lassign [check $name] code output
    return [lmap line [split $output \n] {
        if {![string match fail* $line]} continue
        lrange $line 1 2
    }]
}

# ---- verdicts ----------------------------------------------------

test geometry-1.1 {renumbered devices, swapped sides, capacitors and a continuation line pass} -body {
    summary matching
} -result {0 {geometry: 4 terminals within 5 %, 0 failed, 2 on supplies not judged}}

test geometry-1.2 {an area 5.1 % over fails at its own device and net} -body {
    list [summary drain_over_kept] [failures drain_over_kept]
} -result {{1 {geometry: 3 terminals within 5 %, 1 failed, 2 on supplies not judged}} {{XM1 out}}}

test geometry-1.3 {an area 4.9 % over passes} -body {
    summary drain_under_kept
} -result {0 {geometry: 4 terminals within 5 %, 0 failed, 2 on supplies not judged}}

test geometry-1.4 {a perimeter 5.1 % over fails} -body {
    list [summary perimeter_over] [failures perimeter_over]
} -result {{1 {geometry: 3 terminals within 5 %, 1 failed, 2 on supplies not judged}} {{XM1 out}}}

test geometry-1.5 {the same offset gives the same verdict on drain or source, in either order} -body {
    set verdicts {}
    foreach side {drain source} {
        foreach order {kept swapped} {
            foreach amount {over under} {
                lappend verdicts "$side $order $amount: [lindex [check ${side}_${amount}_$order] 0] [failures ${side}_${amount}_$order]"
            }
        }
    }
    join $verdicts \n
} -result {drain kept over: 1 {XM1 out}
drain kept under: 0 
drain swapped over: 1 {XM1 out}
drain swapped under: 0 
source kept over: 1 {XM1 mid}
source kept under: 0 
source swapped over: 1 {XM1 mid}
source swapped under: 0 }

test geometry-1.6 {supply terminals 50 % off are printed and not judged} -body {
    lassign [check supply] code output
    list $code [lsort [lmap line [split $output \n] {
        if {![string match supply* $line]} continue
        lrange $line 1 2
    }]] [lindex [split $output \n] end]
} -result {0 {{XM2 vss} {XM3 vdd}} {geometry: 4 terminals within 5 %, 0 failed, 2 on supplies not judged}}

test geometry-1.7 {the committed schematic checks against itself} -body {
    set netlist [file join $root cells brstage.spice]
    set code [catch {exec [info nameofexecutable] $botari geometry brstage $netlist -netlist $netlist 2>@1} output]
    list $code [lindex [split $output \n] end]
} -result {0 {geometry: 24 terminals within 5 %, 0 failed, 8 on supplies not judged}}

# ---- matching ----------------------------------------------------

test geometry-2.1 {a device with another gate net matches nothing} -body {
    check unmatched
} -result {1 {botari: extracted X1 (out c mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15) matches no schematic device}}

test geometry-2.2 {a width more than 1 % off matches nothing} -body {
    check wide
} -result {1 {botari: extracted X1 (out in mid vss sky130_fd_pr__nfet_01v8 w=0.43 l=0.15) matches no schematic device}}

test geometry-2.3 {a device drawn twice in the schematic is ambiguous} -body {
    check extra twice
} -result {1 {botari: extracted X1 (out in mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15) matches 2 schematic devices: XM1, XM4}}

test geometry-2.4 {two extracted devices cannot share one schematic device} -body {
    check claimed
} -result {1 {botari: extracted X1 and X2 both match schematic XM1}}

test geometry-2.5 {device counts must agree} -body {
    check extra
} -result {1 {botari: the schematic holds 3 devices and the extraction 4}}

test geometry-2.6 {ports must agree} -body {
    check ports
} -result {1 {botari: the extracted ports 'in out rst c cb vss vdd' differ from the schematic's 'in out rst c cb vdd vss'}}

# ---- reader ------------------------------------------------------

test geometry-3.1 {a device line with three nets fails with its line number} -body {
    check garbled
} -match glob -result {1 {botari: netlist *garbled.spice:4: cannot parse 'X1 out in mid sky130_fd_pr__nfet_01v8 *' (expected four nets, a model and w l ad as pd ps)}}

test geometry-3.2 {a missing parameter fails} -body {
    check no_area
} -match glob -result {1 {botari: netlist *no_area.spice:4: X1 has no ad}}

test geometry-3.3 {an element other than X or C fails} -body {
    check resistor
} -match glob -result {1 {botari: netlist *resistor.spice:5: cannot parse 'R1 out mid 10' *}}

test geometry-3.4 {a missing extracted file fails} -body {
    check absent
} -match glob -result {1 {botari: netlist *absent.spice is missing}}

test geometry-3.5 {a missing schematic fails} -body {
    check matching absent
} -match glob -result {1 {botari: netlist *absent.spice is missing}}

test geometry-3.6 {the command needs exactly one extracted netlist} -body {
    catch {exec [info nameofexecutable] $botari geometry brstage 2>@1} output
    set output
} -match glob -result {botari: geometry takes the cell name and one extracted netlist*}

cleanupTests
