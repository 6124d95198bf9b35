# ------------------------------------------------------------------
# ngspice.test   batch runner and strict result reading
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set limits  [file join $root signoff brpuf.limits.toml]
set scratch [file join $root build tests ngspice]
source [file join $root botari botari.tcl]

file delete -force $scratch
file mkdir $scratch
botari::ngspice::configure -base [file join $scratch runs] -limit 3
set corner [dict get [botari::corners::load $limits] tt]
set header [botari::kit::header sky130 $corner]

# divider deck
proc divider {tag control results {circuit {}}} {
    global corner header
    if {![llength $circuit]} {
        set circuit {"Vs a 0 1.0" "R1 a b 1k" "R2 b 0 1k"}
    }
    return [dict create tag $tag corner $corner header $header circuit $circuit \
        control $control results $results]
}

proc failure {job} {
    catch {botari::ngspice::run $job} message
    return $message
}

# ---- runs --------------------------------------------------------

test ngspice-1.1 {a run returns its results, core-seconds and settings} -body {
    set result [botari::ngspice::run [divider good {op "let half = v(b)"} half]]
    set init [botari::ngspice::read_text [file join [dict get $result folder] .spiceinit]]
    list [dict get $result values] [expr {[dict get $result core_seconds] > 0.0}] \
        [string match "*set num_threads=1*" $init] \
        [string match [file join $scratch runs]/* [dict get $result folder]]
} -result {{half 0.5} 1 1 1}

test ngspice-1.2 {a batch returns its results in the order of its jobs} -body {
    set jobs {}
    foreach volts {3 1 4 1 5} {
        lappend jobs [divider batch$volts [list op "let level = v(a) * $volts"] level]
    }
    lmap result [botari::ngspice::batch $jobs] {dict get $result values level}
} -result {3.0 1.0 4.0 1.0 5.0}

# ---- ngspice errors ----------------------------------------------

test ngspice-2.1 {a probe of an unknown node fails} -body {
    failure [divider node {op "let level = v(nowhere)"} level]
} -match glob -result "ngspice run node at tt failed: *nowhere*"

test ngspice-2.2 {an unknown command fails} -body {
    failure [divider command {op frobnicate "let level = v(b)"} level]
} -match glob -result "ngspice run command at tt failed: *frobnicate: no such command*"

test ngspice-2.3 {a missing include file fails} -body {
    failure [divider include {op "let level = v(b)"} level \
        [list ".include [file join $cases absent.spice]" "Vs a 0 1" "R1 a 0 1k"]]
} -match glob -result "ngspice run include at tt failed: Error: Could not find include file *absent.spice*"

test ngspice-2.4 {a garbled stage netlist fails} -body {
    failure [divider garbled {op "let level = v(out)"} level \
        [list ".include [file join $cases netlists garbled.spice]" "Vdd vdd 0 1.8" \
            "X1 0 out 0 vdd 0 vdd 0 brstage"]]
} -match glob -result "ngspice run garbled at tt failed: Error: unknown subckt: x1.xmpa_in out ina*"

test ngspice-2.5 {a failed measure fails} -body {
    failure [divider measure {"dc Vs 0 1 0.1" "meas dc never when v(b)=5"} never]
} -match glob -result "ngspice run measure at tt failed: *never*"

test ngspice-2.6 {a run at another temperature fails} -body {
    failure [divider warm {op "let level = v(b)"} level {".temp 50" "Vs a 0 1" "R1 a b 1k" "R2 b 0 1k"}]
} -match glob -result "ngspice run warm at tt failed: it ran at 50.000000 C, not 27 C*"

test ngspice-2.7 {a deck that runs no analysis fails} -body {
    failure [divider idle {"let level = 1"} level]
} -match glob -result "ngspice run idle at tt failed: Error: incomplete or empty netlist*"

# ---- results -----------------------------------------------------

test ngspice-3.1 {a results line that does not parse fails} -body {
    failure [divider unparsed {op "let level = v(b)" {echo "level: 0.5" >> results.txt}} level]
} -match glob -result "ngspice run unparsed at tt failed: line 1 of results.txt does not parse: 'level: 0.5'"

test ngspice-3.2 {a result that was not asked for fails} -body {
    failure [divider extra {op "let level = v(b)" "let other = 1" "print other >> results.txt"} level]
} -match glob -result "ngspice run extra at tt failed: results.txt gives 'other', which the deck does not print"

test ngspice-3.3 {a missing result fails} -body {
    set path [file join $scratch lacking.txt]
    botari::ngspice::write_lines $path {"level = 0.5"}
    botari::ngspice::read_results $path {level slope} "reading"
} -returnCodes error -result "reading failed: lacking.txt lacks 'slope'"

test ngspice-3.4 {a table line that does not parse fails} -body {
    set path [file join $scratch table.dat]
    botari::ngspice::write_lines $path {" 0.0 1.0" " 0.1 nan"}
    botari::ngspice::read_table $path "reading"
} -returnCodes error -result "reading failed: line 2 of table.dat does not parse: ' 0.1 nan'"

# ---- logs --------------------------------------------------------

# canned non-converging logs
proc canned {name code} {
    global scratch corner
    set folder [file join $scratch canned-$name]
    file mkdir $folder
    file copy -force [file join $::cases logs $name.txt] [file join $folder run.log]
    botari::ngspice::write_lines [file join $folder results.txt] {}
    botari::ngspice::write_lines [file join $folder times.txt] {"0.10 0.01"}
    catch {botari::ngspice::finish [dict create folder $folder tag $name corner $corner] $code} message
    return $message
}

test ngspice-4.1 {a timestep too small fails} -body {
    canned timestep 0
} -match glob -result "ngspice run timestep at tt failed: doAnalyses: TRAN:  Timestep too small*"

test ngspice-4.2 {no convergence fails} -body {
    canned convergence 0
} -match glob -result "ngspice run convergence at tt failed: Warning: Dynamic gmin stepping failed*"

test ngspice-4.3 {an iteration limit fails} -body {
    canned iteration 0
} -match glob -result "ngspice run iteration at tt failed: doAnalyses: iteration limit reached*"

test ngspice-4.4 {a non-zero exit of a clean log fails} -body {
    canned clean 1
} -match glob -result "ngspice run clean at tt failed: ngspice exited with code 1*"

test ngspice-4.5 {a log of no analysis fails} -body {
    canned idle 0
} -match glob -result "ngspice run idle at tt failed: the deck ran no analysis*"

# ngspice 45 spells the filesource's warning "occured"
test ngspice-4.7 {a noise file value that does not read fails} -body {
    canned noise_values 0
} -match glob -result "ngspice run noise_values at tt failed: Instance: anoise   Message: WARNING: some error occured during reading the data values*"

test ngspice-4.8 {a noise link that cannot be made fails} -body {
    canned noise_link 0
} -match glob -result "ngspice run noise_link at tt failed: ln: failed to create symbolic link*"

test ngspice-4.6 {a clean log with exit 0 passes} -body {
    dict get [canned clean 0] core_seconds
} -result 0.11

# ---- tools -------------------------------------------------------

test ngspice-5.1 {a machine without ngspice fails before any run} -body {
    set saved $env(PATH)
    set env(PATH) [file join $scratch empty]
    array unset ::auto_execs
    set code [catch {botari::ngspice::run [divider tools op {}]} message]
    set env(PATH) $saved
    array unset ::auto_execs
    list $code $message
} -result {1 {ngspice is not on PATH, so no simulation can run}}

cleanupTests
