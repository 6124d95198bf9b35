# ------------------------------------------------------------------
# kit.test   kit lookup and model header
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set limits [file join $root signoff brpuf.limits.toml]
source [file join $root botari botari.tcl]

set corners [botari::corners::load $limits]

proc with_pdk {path script} {
    global env
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $path
    set code [catch {uplevel 1 $script} result options]
    set env(PDK_ROOT) $saved
    return -options $options $result
}

# ---- kit names ---------------------------------------------------

test kit-1.1 {a kit other than sky130 fails} -body {
    botari::kit::check nokit
} -returnCodes error -result "kit 'nokit' is not known: botari has models for sky130 only"

test kit-1.2 {the command line fails on a limits file of kit nokit} -body {
    set code [catch {exec [info nameofexecutable] [file join $root botari botari.tcl] \
        -limits [file join $cases limits nokit.toml] fit} output]
    list $code [string match "*botari: kit 'nokit' is not known*" $output]
} -result {1 1}

# ---- size bounds -------------------------------------------------

# least lmin and wmin, greatest lmax and wmax of a device's bins, um
proc model_bins {model} {
    set lines [botari::kit::models sky130 [dict get $::corners tt]]
    set path  [lindex [lsearch -inline -glob $lines "*/models_fet.spice"] 1]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set start [string first ".subckt  $model " $text]
    set end   [string first ".ends $model" $text $start]
    if {$start < 0 || $end < 0} {
        error "no subcircuit $model in $path"
    }
    set body [string range $text $start $end]
    set found [dict create]
    foreach key {lmin lmax wmin wmax} {
        set values [lmap {-> value} [regexp -all -inline "\\m$key\\s*=\\s*(\\S+)" $body] { expr {$value * 1e6} }]
        dict set found $key [format %.6g [expr {[string match *min $key] ? [tcl::mathfunc::min {*}$values] : [tcl::mathfunc::max {*}$values]}]]
    }
    return $found
}

test kit-4.1 {the size bounds lie on and one grid step inside the edges of the nfet model bins} -body {
    set bins [model_bins sky130_fd_pr__nfet_01v8]
    list [dict get $bins wmin] [dict get $bins wmax] [dict get $bins lmin] [dict get $bins lmax] \
        {*}[botari::kit::bounds sky130 nfet width] {*}[botari::kit::bounds sky130 nfet length]
} -result {0.42 1010 0.15 20.2 0.42 1009.995 0.15 20.195}

test kit-4.2 {the size bounds lie on and one grid step inside the edges of the pfet model bins} -body {
    set bins [model_bins sky130_fd_pr__pfet_01v8]
    list [dict get $bins wmin] [dict get $bins wmax] [dict get $bins lmin] [dict get $bins lmax] \
        {*}[botari::kit::bounds sky130 pfet width] {*}[botari::kit::bounds sky130 pfet length]
} -result {0.42 1010 0.15 20.2 0.42 1009.995 0.15 20.195}

# One operating point a size, at the bounds and one grid step beyond.
test kit-4.4 {ngspice models every size on the bounds and none one grid step beyond} -body {
    botari::ngspice::configure -base [file join $root build tests kit runs] -limit 3
    set corner [dict get $corners tt]
    set header [botari::kit::header sky130 $corner]
    set jobs   {}
    set labels {}
    foreach type {nfet pfet} sign {1 -1} {
        lassign [botari::kit::bounds sky130 $type width] least_width greatest_width
        lassign [botari::kit::bounds sky130 $type length] least_length greatest_length
        set step [botari::kit::get sky130 grid]
        foreach {label width length} [list \
                on_least     $least_width                      $least_length \
                on_greatest  $greatest_width                   $greatest_length \
                narrow       [expr {$least_width - $step}]     $least_length \
                wide         [expr {$greatest_width + $step}]  $least_length \
                short        $least_width                      [expr {$least_length - $step}] \
                long         $least_width                      [expr {$greatest_length + $step}]] {
            lappend labels $type:$label
            lappend jobs [dict create tag bounds corner $corner header $header \
                circuit [list "X1 d g 0 0 [botari::kit::get sky130 $type] w=$width l=$length" \
                              "Vd d 0 [expr {$sign * 0.1}]" "Vg g 0 [expr {$sign * 1.8}]"] \
                control {op "let current = i(Vd)"} results current]
        }
    }
    lmap label $labels outcome [botari::ngspice::outcomes $jobs] {
        lassign $outcome kind message
        expr {$kind eq "ok" ? "$label ok" : [string match "*could not find a valid modelname*" $message] ? "$label no_model" : "$label $message"}
    }
} -result {{nfet:on_least ok} {nfet:on_greatest ok} {nfet:narrow no_model} {nfet:wide no_model} {nfet:short no_model} {nfet:long no_model} {pfet:on_least ok} {pfet:on_greatest ok} {pfet:narrow no_model} {pfet:wide no_model} {pfet:short no_model} {pfet:long no_model}}

test kit-4.3 {a device type the kit lacks has no bounds} -body {
    botari::kit::bounds sky130 resistor width
} -returnCodes error -result "the sky130 kit has no width bounds for a resistor"

# ---- header ------------------------------------------------------

test kit-2.1 {the typical header includes whole paths and no .lib} -body {
    set lines [botari::kit::header sky130 [dict get $corners tt]]
    set includes [lsearch -all -inline $lines .include*]
    list [llength [lsearch -all $lines .lib*]] [llength $includes] \
        [llength [lmap line $includes {
            if {[file pathtype [lindex $line 1]] eq "absolute" && [file isfile [lindex $line 1]]} { set line } else continue
        }]] [lrange $lines end-2 end]
} -result {0 13 13 {{.option seed=1} {.temp 27} {.param vdd=1.80}}}

test kit-2.2 {the slow corner takes its passive corner from the limits} -body {
    set lines [botari::kit::header sky130 [dict get $corners ss]]
    list [llength [lsearch -all $lines "*res_high__cap_high*"]] [llength [lsearch -all $lines "*nom*"]] \
        [llength [lsearch -all $lines "*parameters_fet_ss.spice"]]
} -result {2 0 1}

test kit-2.3 {a seed asks for the mismatch section} -body {
    set lines [botari::kit::header sky130 [dict get $corners tt] 3]
    list [lindex $lines 0] [lsearch -inline $lines .option*]
} -result {{.param MC_MM_SWITCH=1} {.option seed=3}}

# ---- broken kits -------------------------------------------------

test kit-3.1 {a model file named by the section but absent fails} -body {
    with_pdk [file join $cases pdk] {
        botari::kit::header sky130 [dict get [botari::corners::load [file join $cases limits fakepdk.toml]] tt]
    }
} -returnCodes error -match glob -result "model file */continuous/missing.spice is missing (section tt of the sky130 library)"

test kit-3.2 {a section the library lacks fails} -body {
    with_pdk [file join $cases pdk] {
        botari::kit::header sky130 [dict get [botari::corners::load [file join $cases limits fakepdk.toml]] sf]
    }
} -returnCodes error -match glob -result "section sf is missing from model library *sky130.lib.spice"

test kit-3.3 {a kit root without the library fails} -body {
    with_pdk [file join $cases absent] {
        botari::kit::header sky130 [dict get $corners tt]
    }
} -returnCodes error -match glob -result "model library */absent/sky130A/libs.tech/combined/sky130.lib.spice is missing"

cleanupTests
