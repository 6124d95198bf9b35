# ------------------------------------------------------------------
# ring.test   ring netlist, Magic view reader and layout bench
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $root build tests ring]
set botari  [file join $root botari botari.tcl]

file delete -force $scratch
file mkdir $scratch
source $botari

# ---- helpers -----------------------------------------------------

# Instances of the written netlist as name -> {nodes cell}, read from the
# text, apart from the generator's own tables.
proc instances {lines} {
    set found [dict create]
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .subckt { set inside [expr {[lindex $words 1] eq "brring8"}] }
            .ends   { set inside 0 }
            default {
                if {$inside && [string match X* [lindex $words 0]]} {
                    dict set found [lindex $words 0] [list [lrange $words 1 end-1] [lindex $words end]]
                }
            }
        }
    }
    return $found
}

proc ring_lines {} {
    return [botari::ring::lines [botari::project_kit] "test"]
}

# ---- netlist -----------------------------------------------------

test ring-1.1 {the ring has the specification's ports and one instance per stage, buffer and dummy} -body {
    set lines [ring_lines]
    set found [instances $lines]
    set cells [lmap name [dict keys $found] { lindex [dict get $found $name] 1 }]
    list [lsearch -inline [lmap line $lines { expr {[string match ".subckt brring8 *" $line] ? $line : ""} }] .subckt*] \
        [llength [lsearch -all $cells brstage]] [llength [lsearch -all $cells brbuf]]
} -result {{.subckt brring8 rst c0 c1 c2 c3 c4 c5 c6 c7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 resp vdd vss} 12 10}

test ring-1.2 {stage k reads ring net k-1 and drives ring net k, with its own challenge pair} -body {
    set found [instances [ring_lines]]
    set wrong {}
    for {set k 0} {$k < 8} {incr k} {
        lassign [dict get $found XS$k] nodes cell
        set expected [list ring[expr {($k + 7) % 8}] ring$k rst c$k cb$k vdd vss]
        if {$nodes ne $expected || $cell ne "brstage"} {
            lappend wrong XS$k $nodes
        }
    }
    set wrong
} -result {}

test ring-1.3 {every ring net has one stage driving it, one stage reading it and one buffer} -body {
    set found [instances [ring_lines]]
    set counts [dict create]
    dict for {name entry} $found {
        lassign $entry nodes cell
        set ports [expr {$cell eq "brstage" ? {in out rst c cb vdd vss} : {a y vdd vss}}]
        foreach node $nodes port $ports {
            if {[string match ring* $node]} {
                dict lappend counts $node $cell.$port
            }
        }
    }
    lsort -unique [lmap net [dict keys $counts] { lsort [dict get $counts $net] }]
} -result {{brbuf.a brstage.in brstage.out}}

test ring-1.4 {only ring0's buffer drives the response, and every dummy input is held} -body {
    set found [instances [ring_lines]]
    set driving {}
    set held {}
    dict for {name entry} $found {
        lassign $entry nodes cell
        if {$cell eq "brbuf" && [lindex $nodes 1] eq "resp"} { lappend driving $name }
        if {[string match XDS* $name]} { lappend held [lindex $nodes 0] [lrange $nodes 2 4] }
    }
    list $driving [lsort -unique $held]
} -result {XB0 {{rst vdd vss} vss}}

test ring-1.5 {the buffer devices are the kit's smallest, with strip-end drains} -body {
    lmap line [ring_lines] {
        if {![string match XM* $line]} continue
        regexp -inline {w=\S+ l=\S+ ad=\S+ as=\S+} $line
    }
} -result [lrepeat 4 {{w=0.42 l=0.15 ad=0.1302 as=0.0693}}]

test ring-1.6 {the committed netlist is the one the writer gives} -body {
    set path [file join $scratch brring8.spice]
    exec [info nameofexecutable] $botari netlist brring8 -o $path
    set written   [lrange [split [botari::ngspice::read_text $path] \n] 1 end]
    set committed [lrange [split [botari::ngspice::read_text [file join $root cells brring8.spice]] \n] 1 end]
    expr {$written eq $committed}
} -result 1

test ring-1.7 {a kit with no bounds is refused} -body {
    botari::ring::buffer_sizes nokit
} -returnCodes error -match glob -result {*nokit*}

# ---- function ----------------------------------------------------

# The schematic ring at tt, released from either alternating state, must
# hold it, because every stage inverts the one before it, and resp must
# follow ring0. A miswired ring loses one of the two states.
proc hold_job {state} {
    global root
    set kit    [botari::project_kit]
    set corner [dict get [botari::corners::load $botari::limits] tt]
    set circuit [list \
        ".include \"[file join $root cells brstage.spice]\"" \
        ".include \"[file join $root cells brring8.spice]\"" \
        "Vdd vdd 0 {vdd}" \
        "Vrst rst 0 0"]
    set initial {}
    foreach k {0 1 2 3 4 5 6 7} bit {1 0 1 1 0 0 1 0} {
        lappend circuit "Vc$k c$k 0 [expr {$bit ? {{vdd}} : 0}]" "Vcb$k cb$k 0 [expr {$bit ? 0 : {{vdd}}}]"
        set level [expr {($k + $state) % 2 ? 0 : [dict get $corner vdd]}]
        lappend initial "v(x1.ring$k)=$level"
    }
    lappend circuit "X1 rst c0 c1 c2 c3 c4 c5 c6 c7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 resp vdd 0 brring8" \
        ".ic [join $initial]"
    set control [list "tran 10p 10n uic"]
    set results {}
    foreach k {0 1 2 3 4 5 6 7} {
        lappend control "meas tran ring$k find v(x1.ring$k) at=9n"
        lappend results ring$k
    }
    lappend control "meas tran resp find v(resp) at=9n"
    lappend results resp
    return [dict create tag hold-$state corner $corner circuit $circuit control $control results $results \
        header [botari::kit::header $kit $corner]]
}

test ring-1.8 {the schematic ring holds both alternating states, and resp follows ring0} -body {
    botari::ngspice::configure -base [file join $scratch runs]
    set vdd [dict get [dict get [botari::corners::load $botari::limits] tt] vdd]
    lmap result [botari::ngspice::batch [list [hold_job 0] [hold_job 1]]] {
        join [lmap name {ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 resp} {
            set value [dict get $result values $name]
            expr {$value > 0.9 * $vdd ? 1 : ($value < 0.1 * $vdd ? 0 : "x")}
        }] {}
    }
} -result {101010101 010101010}

# ---- Magic views -------------------------------------------------

test ring-2.1 {a view gives its box, layers and labels in nm} -body {
    set view [botari::mag::read [file join $cases mag good.mag]]
    list [dict get $view bbox] [botari::mag::pin $view rst] [botari::mag::shape_at $view rst] \
        [botari::mag::extent $view nwell] [botari::mag::pin $view stub]
} -result {{0 185 1000 1100} {475 250} {0 200 1000 300} {0 500 1000 1100} {125 250}}

test ring-2.2 {a missing view fails} -body {
    botari::mag::read [file join $cases mag absent.mag]
} -returnCodes error -match glob -result {Magic view */absent.mag is missing}

test ring-2.3 {a garbled rect fails with its line} -body {
    botari::mag::read [file join $cases mag garbled_rect.mag]
} -returnCodes error -match glob -result {*garbled_rect.mag:10: '2x0' is not a whole number of units}

test ring-2.4 {a garbled section line fails} -body {
    botari::mag::read [file join $cases mag garbled_section.mag]
} -returnCodes error -match glob -result {*garbled_section.mag:9: unreadable section line*}

test ring-2.5 {another technology or scale is refused} -body {
    list [catch {botari::mag::read [file join $cases mag other_tech.mag]} first] $first \
         [catch {botari::mag::read [file join $cases mag other_scale.mag]} second] $second
} -match glob -result {1 {*technology 'nokit', expected sky130A} 1 {*magscale '1 1', expected 1 2}}

test ring-2.6 {a label given twice fails} -body {
    botari::mag::read [file join $cases mag twice_label.mag]
} -returnCodes error -match glob -result {*twice_label.mag:15: label rst appears twice}

test ring-2.7 {a label on no shape of its layer, or no label, fails when asked for} -body {
    set view [botari::mag::read [file join $cases mag floating_label.mag]]
    list [catch {botari::mag::shape_at $view rst} first] $first [catch {botari::mag::pin $view out} second] $second
} -result {1 {label rst lies on no metal2 shape} 1 {the view has no label out}}

# ---- layout bench ------------------------------------------------

proc bench {netlist} {
    global botari env
    set saved [expr {[info exists env(SIGNOFF_NETLIST)] ? $env(SIGNOFF_NETLIST) : ""}]
    unset -nocomplain env(SIGNOFF_NETLIST)
    if {$netlist ne ""} { set env(SIGNOFF_NETLIST) $netlist }
    set code [catch {exec [info nameofexecutable] $botari bench layout 2>@1} output]
    unset -nocomplain env(SIGNOFF_NETLIST)
    if {$saved ne ""} { set env(SIGNOFF_NETLIST) $saved }
    return [list $code [lindex [split $output \n] 0]]
}

test ring-3.1 {the layout bench without the extracted netlist fails} -body {
    bench ""
} -result {1 {botari: SIGNOFF_NETLIST is not set: the layout bench reads the extracted netlist that signoff gives it}}

test ring-3.2 {the layout bench fails when the geometry script fails} -body {
    bench [file join $cases mag absent.spice]
} -match glob -result {1 {ring_geometry: *}}

cleanupTests
