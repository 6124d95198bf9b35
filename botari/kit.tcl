# ------------------------------------------------------------------
# kit.tcl   process kit devices and model header
# ------------------------------------------------------------------

# Sizes in um. The lower bounds are the SKY130 periphery rules difftap.2
# (channel width) and poly.1a (poly width). The upper bounds lie one grid
# step inside the top edges of the model bins in the kit's continuous
# models, because with ngbehavior=hsa ngspice finds no model on the edge.
namespace eval botari::kit {
    variable kits {
        sky130 {
            library  sky130A/libs.tech/combined/sky130.lib.spice
            nfet     sky130_fd_pr__nfet_01v8
            pfet     sky130_fd_pr__pfet_01v8
            grid     0.005
            bounds {
                nfet {width {0.42 1009.995} length {0.15 20.195}}
                pfet {width {0.42 1009.995} length {0.15 20.195}}
            }
            rules {
                width  "periphery rule difftap.2"
                length "periphery rule poly.1a"
            }
        }
    }
    variable spiceinit {
        {set num_threads=1}
        {set ng_nomodcheck}
        {set norefvalue}
        {set numdgt=10}
        {set ngbehavior=hsa}
    }
}

# ---- kit lookup --------------------------------------------------

proc botari::kit::check {kit} {
    variable kits
    if {![dict exists $kits $kit]} {
        error "kit '$kit' is not known: botari has models for [join [dict keys $kits] {, }] only"
    }
    return $kit
}

proc botari::kit::get {kit key} {
    variable kits
    check $kit
    return [dict get $kits $kit $key]
}

# least and greatest size of a device type, um
proc botari::kit::bounds {kit type dimension} {
    check $kit
    variable kits
    if {![dict exists $kits $kit bounds $type $dimension]} {
        error "the $kit kit has no $dimension bounds for a $type"
    }
    return [dict get $kits $kit bounds $type $dimension]
}

proc botari::kit::library {kit} {
    global env
    check $kit
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the $kit model library can't be found"
    }
    set path [file join $env(PDK_ROOT) [get $kit library]]
    if {![file isfile $path]} {
        error "model library $path is missing"
    }
    return $path
}

# ---- model sections ----------------------------------------------

# Nested .lib calls are written out as .include lines with whole paths, as
# the sign-off tool does, because ngspice takes about 4 s to load a .lib of
# the combined file and 0.3 s to load the same cards included directly.
proc botari::kit::section {path name} {
    if {![file isfile $path]} {
        error "model library $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines  {}
    set inside 0
    set found  0
    foreach line [split $text \n] {
        if {!$inside} {
            if {[regexp "^\\.lib [string map {. \\.} $name]\[ \t\]*\$" $line]} {
                set inside 1
                set found  1
            }
            continue
        }
        if {[string match .endl* $line]} {
            set inside 0
            break
        }
        set words {}
        foreach word [regexp -all -inline {\S+} $line] {
            lappend words [string trim $word "\"'"]
        }
        if {[string match ".lib *" $line]} {
            lappend lines {*}[section [file join [file dirname $path] [lindex $words 1]] [lindex $words 2]]
        } elseif {[string match ".include *" $line]} {
            lappend lines ".include [file join [file dirname $path] [lindex $words 1]]"
        } elseif {[string match .* $line]} {
            lappend lines $line
        }
    }
    if {!$found} {
        error "section $name is missing from model library $path"
    }
    if {$inside} {
        error "section $name of model library $path has no .endl"
    }
    return $lines
}

proc botari::kit::models {kit corner {mismatch 0}} {
    set section [dict get $corner process]
    if {$mismatch} {
        append section _mm
    }
    set lines [section [library $kit] $section]
    set text  [join $lines \n]

    # The kit pairs its passive corners with typical transistors only, so
    # the passive corner is swapped in here as the sign-off tool does.
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    if {$res ne "typ"} {
        if {[string first res_nom $text] < 0} {
            error "section $section of the $kit library names no passive corner to replace"
        }
        set text [string map [list res_nom res_$res cap_nom cap_$cap] $text]
        set text [string map [list res_typical__cap_typical res_${res}__cap_$cap] $text]
    }

    set lines [split $text \n]
    foreach line $lines {
        if {[regexp {^\.include (.*)$} $line -> path] && ![file isfile $path]} {
            error "model file $path is missing (section $section of the $kit library)"
        }
    }
    return $lines
}

# ---- deck header -------------------------------------------------

proc botari::kit::header {kit corner {seed {}}} {
    set lines [models $kit $corner [expr {$seed ne ""}]]
    if {$seed eq ""} {
        set seed 1
    }
    lappend lines ".option seed=$seed"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    if {[dict exists $corner params]} {
        dict for {name value} [dict get $corner params] {
            lappend lines ".param $name=$value"
        }
    }
    return $lines
}

proc botari::kit::spiceinit {} {
    variable spiceinit
    return $spiceinit
}
