# ------------------------------------------------------------------
# botari.tcl   ring stage sizing tool command line
# ------------------------------------------------------------------

package require Tcl 8.6

namespace eval botari {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable limits [file join $root signoff brpuf.limits.toml]
    variable cell brstage
    variable usage {usage: tclsh botari/botari.tcl [-limits FILE] [-jobs N] COMMAND ...
  fit [CORNER ...]                          fitted device parameters
  capacitance [-o FILE]                     measure botari/capacitance.table
  size brstage [-o FILE]                    write cells/brstage.sizing
  netlist brstage [-sizing FILE] [-o FILE]  write cells/brstage.spice
  equations brstage [CORNER] [-sizing FILE] trip point and delays from the record
  compare brstage [CORNER ...] [-sizing FILE] equations against simulation
  bench stage                               sign-off command bench
  study crossings [-netlist FILE] [-o FILE] stage bench at the corner crossings
  geometry brstage EXTRACTED [-netlist FILE] diffusion against the extraction}
}

foreach part {kit rules corners ngspice fit capacitance equations sizing netlist bench_stage study geometry} {
    source [file join $botari::here $part.tcl]
}

# ---- arguments ---------------------------------------------------

# option parsing
proc botari::options {words allowed} {
    set options [dict create]
    set rest    {}
    while {[llength $words]} {
        set words [lassign $words word]
        if {[string match -* $word]} {
            if {$word ni $allowed} {
                error "unknown option $word (this command takes: [expr {[llength $allowed] ? [join $allowed {, }] : {none}}])"
            }
            if {![llength $words]} {
                error "option $word needs a value"
            }
            set words [lassign $words value]
            dict set options $word $value
        } else {
            lappend rest $word
        }
    }
    return [list $options $rest]
}

proc botari::option {options name default} {
    if {[dict exists $options $name]} {
        return [dict get $options $name]
    }
    return $default
}

proc botari::cell_argument {words} {
    variable cell
    if {[lindex $words 0] ne $cell} {
        error "expected the cell name $cell, got '[lindex $words 0]'"
    }
    return [lrange $words 1 end]
}

# ---- project -----------------------------------------------------

proc botari::setup {} {
    variable root
    variable limits
    botari::ngspice::configure -base [file join $root build botari runs]
    set kit [project_kit]
    set corners [botari::corners::load $limits]
    return [list $kit $corners]
}

proc botari::project_kit {} {
    variable limits
    return [botari::kit::check [botari::corners::kit $limits]]
}

# The layout generators read the record here, so they refuse what the
# netlist writer refuses.
proc botari::sizes {path} {
    return [botari::sizing::column [botari::sizing::load $path [project_kit]] final]
}

proc botari::corner_names {corners words} {
    if {[llength $words]} {
        return $words
    }
    return [dict keys $corners]
}

proc botari::default_path {relative} {
    variable root
    return [file join $root $relative]
}

proc botari::row {text} {
    puts [string trimright $text]
}

proc botari::command_line {words} {
    return "tclsh botari/botari.tcl [join $words { }]"
}

# ---- commands ----------------------------------------------------

proc botari::do_fit {words} {
    lassign [options $words {}] options names
    lassign [setup] kit corners
    set picked [botari::corners::pick $corners [corner_names $corners $names]]
    set fits [botari::fit::corners $kit $picked]

    row [format "%-7s %-5s %-8s %-9s %-7s %-8s %-11s %s" corner type vt_v k_ua alpha vdsat_v lambda_1_v eta]
    dict for {name devices} $fits {
        dict for {type device} $devices {
            row [format "%-7s %-5s %-8.4f %-9.3f %-7.4f %-8.4f %-11.4f %.4f" $name $type \
                [dict get $device vt] [expr {[dict get $device k] * 1e6}] [dict get $device alpha] \
                [dict get $device vdsat] [dict get $device lambda] [dict get $device eta]]
        }
    }
    puts "k in uA/V^alpha for I = k (W/L) (Vgs - Vt)^alpha, fitted at w=$botari::fit::width l=$botari::fit::length"
}

proc botari::do_capacitance {words} {
    lassign [options $words {-o}] options rest
    if {[llength $rest]} {
        error "capacitance takes no arguments"
    }
    lassign [setup] kit corners
    set table [botari::capacitance::measure $kit [botari::corners::pick $corners [dict keys $corners]]]
    set path  [option $options -o [default_path botari/capacitance.table]]
    botari::capacitance::write $path $table [command_line capacitance]
    puts "wrote $path"
}

proc botari::do_size {words} {
    lassign [options $words {-o}] options rest
    if {[llength [cell_argument $rest]]} {
        error "size takes only the cell name"
    }
    lassign [setup] kit corners
    set typical  [botari::corners::pick $corners tt]
    set fit      [dict get [botari::fit::corners $kit $typical] tt]
    set solution [botari::sizing::solve $kit $fit]
    set path     [option $options -o [default_path cells/brstage.sizing]]
    botari::sizing::write $path $solution [command_line {size brstage}]
    puts "wrote $path"
}

proc botari::do_netlist {words} {
    variable cell
    lassign [options $words {-o -sizing}] options rest
    if {[llength [cell_argument $rest]]} {
        error "netlist takes only the cell name"
    }
    lassign [setup] kit corners
    set record [botari::sizing::load [option $options -sizing [default_path cells/brstage.sizing]] $kit]
    set path   [option $options -o [default_path cells/brstage.spice]]
    botari::netlist::write $path $kit $cell [botari::sizing::column $record final] [command_line {netlist brstage}]
    puts "wrote $path"
}

# recorded sizes at corners
proc botari::evaluate {kit corners names sizing} {
    set sizes  [botari::sizing::column [botari::sizing::load $sizing $kit] final]
    set path   [default_path botari/capacitance.table]
    set table  [botari::capacitance::load $path]
    set fits   [botari::fit::corners $kit [botari::corners::pick $corners $names]]
    set result [dict create]
    foreach name $names {
        set fit    [dict get $fits $name]
        set delays [botari::equations::delays $fit [botari::capacitance::corner $table $name $path] $sizes]
        dict set result $name [dict create trip_v [botari::equations::trip $fit $sizes] \
            t_rise_ps [expr {[dict get $delays rise] * 1e12}] t_fall_ps [expr {[dict get $delays fall] * 1e12}]]
    }
    return $result
}

proc botari::do_equations {words} {
    lassign [options $words {-sizing}] options rest
    set names [cell_argument $rest]
    if {[llength $names] > 1} {
        error "equations takes at most one corner"
    }
    lassign [setup] kit corners
    set names  [corner_names $corners $names]
    set result [evaluate $kit $corners $names [option $options -sizing [default_path cells/brstage.sizing]]]

    row [format "%-7s %-8s %-10s %-10s" corner trip_v t_rise_ps t_fall_ps]
    dict for {name figures} $result {
        row [format "%-7s %-8.4f %-10.1f %-10.1f" $name [dict get $figures trip_v] \
            [dict get $figures t_rise_ps] [dict get $figures t_fall_ps]]
    }
}

proc botari::do_compare {words} {
    variable cell
    variable root
    lassign [options $words {-sizing}] options rest
    set names  [cell_argument $rest]
    lassign [setup] kit corners
    set names  [corner_names $corners $names]
    set sizing [option $options -sizing [default_path cells/brstage.sizing]]
    set result [evaluate $kit $corners $names $sizing]

    set folder [file join $root build botari compare]
    file mkdir $folder
    set netlist [file join $folder brstage.spice]
    set sizes   [botari::sizing::column [botari::sizing::load $sizing $kit] final]
    botari::netlist::write $netlist $kit $cell $sizes [command_line {compare brstage}]

    row [format "%-7s %-9s %-9s %-9s %-9s %-9s %-9s" corner trip_eq trip_sim rise_eq rise_sim fall_eq fall_sim]
    foreach corner [botari::corners::pick $corners $names] {
        set name    [dict get $corner name]
        set header  [dict create lines [botari::kit::header $kit $corner]]
        set figures [botari::bench::simulate $corner $header $netlist]
        set model   [dict get $result $name]
        row [format "%-7s %-9.4f %-9.4f %-9.1f %-9.1f %-9.1f %-9.1f" $name \
            [dict get $model trip_v] [dict get $figures trip_v_a] \
            [dict get $model t_rise_ps] [dict get $figures t_rise_ps] \
            [dict get $model t_fall_ps] [dict get $figures t_fall_ps]]
    }
}

proc botari::do_bench {words} {
    if {$words ne "stage"} {
        error "unknown bench '[join $words]': the only bench is stage"
    }
    botari::bench::stage
}

# ---- main --------------------------------------------------------

proc botari::main {words} {
    variable usage
    variable limits
    while {[string match -* [lindex $words 0]]} {
        set words [lassign $words option value]
        switch -- $option {
            -limits { set limits $value }
            -jobs   { botari::ngspice::configure -limit $value }
            default { error "unknown option $option\n$usage" }
        }
    }
    set words [lassign $words command]
    switch -- $command {
        fit         { do_fit $words }
        capacitance { do_capacitance $words }
        size        { do_size $words }
        netlist     { do_netlist $words }
        equations   { do_equations $words }
        compare     { do_compare $words }
        bench       { do_bench $words }
        study       { botari::study::command $words }
        geometry    { botari::geometry::command $words }
        help        { puts $usage }
        ""          { error "no command given\n$usage" }
        default     { error "unknown command '$command'\n$usage" }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {botari::main $argv} message]} {
        puts stderr "botari: $message"
        exit 1
    }
    exit 0
}
