# ------------------------------------------------------------------
# geometry.tcl   schematic diffusion against the extracted netlist
# ------------------------------------------------------------------

namespace eval botari::geometry {
    variable parameters {w l ad as pd ps}
    variable supplies   {vdd vss}
    variable size_limit 0.01
    variable limit      0.05
}

# ---- reader ------------------------------------------------------

# Blank lines, comments (*) and parasitic capacitors (C) are skipped and
# continuation lines (+) are joined. Any other line that is not an X
# device, the cell's .subckt or its .ends fails, so that an option card
# such as .option scale can never change the units unnoticed.
proc botari::geometry::read {path cell} {
    if {![file isfile $path]} {
        error "netlist $path is missing"
    }

    # joined cards
    set cards  {}
    set number 0
    foreach line [split [botari::ngspice::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match -nocase {[*c]*} $line]} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "netlist $path:$number: a continuation line has nothing to continue"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }

    # cards
    set ports   {}
    set devices [dict create]
    set opened  0
    set closed  0
    foreach card $cards {
        lassign $card number line
        set words [regexp -all -inline {\S+} $line]
        set where "netlist $path:$number"
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                if {$opened} {
                    error "$where: a second .subckt"
                }
                if {[string tolower [lindex $words 1]] ne $cell} {
                    error "$where: the .subckt is '[lindex $words 1]', not $cell"
                }
                set ports  [string tolower [lrange $words 2 end]]
                set opened 1
            }
            .ends {
                if {!$opened || $closed} {
                    error "$where: .ends without an open .subckt $cell"
                }
                set closed 1
            }
            x* {
                if {!$opened || $closed} {
                    error "$where: device outside .subckt $cell"
                }
                set name [lindex $words 0]
                if {[dict exists $devices $name]} {
                    error "$where: device $name appears twice"
                }
                dict set devices $name [device $where $words]
            }
            default {
                error "$where: cannot parse '$line' (expected an X device, .subckt, .ends, C, * or +)"
            }
        }
    }
    if {!$opened} {
        error "netlist $path defines no .subckt $cell"
    }
    if {!$closed} {
        error "netlist $path does not close .subckt $cell with .ends"
    }
    if {![dict size $devices]} {
        error "netlist $path holds no devices"
    }
    return [dict create ports $ports devices $devices]
}

# one X line: name, drain, gate, source, bulk, model, parameters
proc botari::geometry::device {where words} {
    variable parameters
    set fields [lrange $words 6 end]
    if {[llength $words] < 7 || [string match *=* [join [lrange $words 1 5]]]} {
        error "$where: cannot parse '[join $words]' (expected four nets, a model and w l ad as pd ps)"
    }
    set name [lindex $words 0]
    lassign [string tolower [lrange $words 1 5]] drain gate source bulk model
    set values [dict create]
    foreach field [string tolower $fields] {
        if {![regexp {^([a-z]+)=(\S+)$} $field -> key value]} {
            error "$where: cannot parse '$field' in $name (expected KEY=VALUE)"
        }
        if {$key ni $parameters} {
            error "$where: $name has parameter $key, which this check does not accept (only $parameters)"
        }
        if {![string is double -strict $value] || $value < 0} {
            error "$where: $name has $key=$value, not a plain number in um"
        }
        dict set values $key $value
    }
    foreach key $parameters {
        if {![dict exists $values $key]} {
            error "$where: $name has no $key"
        }
    }
    return [dict merge [dict create drain $drain gate $gate source $source bulk $bulk model $model] $values]
}

# ---- matching ----------------------------------------------------

proc botari::geometry::close_to {value reference limit} {
    if {$reference == 0} {
        return [expr {$value == 0}]
    }
    return [expr {abs($value - $reference) <= $limit * abs($reference)}]
}

proc botari::geometry::same {one other} {
    variable size_limit
    foreach key {model gate bulk} {
        if {[dict get $one $key] ne [dict get $other $key]} {
            return 0
        }
    }
    if {[lsort [list [dict get $one drain] [dict get $one source]]] ne
        [lsort [list [dict get $other drain] [dict get $other source]]]} {
        return 0
    }
    foreach key {w l} {
        if {![close_to [dict get $one $key] [dict get $other $key] $size_limit]} {
            return 0
        }
    }
    return 1
}

proc botari::geometry::describe {name device} {
    return "$name ([join [lmap key {drain gate source bulk model} {dict get $device $key}]] w=[dict get $device w] l=[dict get $device l])"
}

# extracted name to schematic name, one to one
proc botari::geometry::match {schematic extracted} {
    set wanted [dict get $schematic devices]
    set found  [dict get $extracted devices]
    if {[dict size $wanted] != [dict size $found]} {
        error "the schematic holds [dict size $wanted] devices and the extraction [dict size $found]"
    }
    set pairs  [dict create]
    set owners [dict create]
    dict for {name device} $found {
        set candidates [dict keys [dict filter $wanted script {key value} {same $device $value}]]
        if {![llength $candidates]} {
            error "extracted [describe $name $device] matches no schematic device"
        }
        if {[llength $candidates] > 1} {
            error "extracted [describe $name $device] matches [llength $candidates] schematic devices: [join $candidates {, }]"
        }
        set target [lindex $candidates 0]
        if {[dict exists $owners $target]} {
            error "extracted [dict get $owners $target] and $name both match schematic $target"
        }
        dict set owners $target $name
        dict set pairs $name $target
    }
    return $pairs
}

# ---- terminals ---------------------------------------------------

# area and perimeter keyed by net, both sides summed on a shorted device
proc botari::geometry::terminals {device} {
    set result [dict create]
    foreach {net area perimeter} [list [dict get $device drain] ad pd [dict get $device source] as ps] {
        set sum [expr {[dict exists $result $net] ? [dict get $result $net] : {0.0 0.0}}]
        dict set result $net [list [expr {[lindex $sum 0] + [dict get $device $area]}] \
            [expr {[lindex $sum 1] + [dict get $device $perimeter]}]]
    }
    return $result
}

proc botari::geometry::percent {value reference} {
    if {$reference == 0} {
        return [expr {$value == 0 ? 0.0 : Inf}]
    }
    return [expr {100.0 * ($value - $reference) / $reference}]
}

# Returns rows of: verdict device net schematic and extracted area and perimeter.
proc botari::geometry::compare {schematic extracted} {
    variable supplies
    variable limit
    set rows {}
    dict for {name target} [match $schematic $extracted] {
        set drawn  [terminals [dict get $schematic devices $target]]
        set pulled [terminals [dict get $extracted devices $name]]
        dict for {net figures} $drawn {
            lassign $figures area perimeter
            lassign [dict get $pulled $net] extracted_area extracted_perimeter
            if {$net in $supplies} {
                set verdict supply
            } elseif {[close_to $extracted_area $area $limit] && [close_to $extracted_perimeter $perimeter $limit]} {
                set verdict pass
            } else {
                set verdict fail
            }
            lappend rows [list $verdict $target $net $area $extracted_area $perimeter $extracted_perimeter]
        }
    }
    return $rows
}

# ---- command -----------------------------------------------------

proc botari::geometry::command {words} {
    variable supplies
    set cell $botari::cell
    lassign [botari::options $words {-netlist}] options rest
    set rest [botari::cell_argument $rest]
    if {[llength $rest] != 1} {
        error "geometry takes the cell name and one extracted netlist"
    }
    set schematic [read [botari::option $options -netlist [botari::default_path cells/brstage.spice]] $cell]
    set extracted [read [lindex $rest 0] $cell]
    if {[dict get $schematic ports] ne [dict get $extracted ports]} {
        error "the extracted ports '[dict get $extracted ports]' differ from the schematic's '[dict get $schematic ports]'"
    }

    # Magic splits a rail diffusion shared by a wide and a narrow device evenly, so supply terminals are shown only.
    set counts [dict create pass 0 fail 0 supply 0]
    foreach row [compare $schematic $extracted] {
        lassign $row verdict device net area extracted_area perimeter extracted_perimeter
        dict incr counts $verdict
        if {$verdict ne "pass"} {
            botari::row [format "%-6s %-10s %-4s area %.4f %.4f %+6.1f %%   perimeter %.3f %.3f %+6.1f %%" \
                $verdict $device $net $area $extracted_area [percent $extracted_area $area] \
                $perimeter $extracted_perimeter [percent $extracted_perimeter $perimeter]]
        }
    }
    puts "geometry: [dict get $counts pass] terminals within 5 %, [dict get $counts fail] failed,\
        [dict get $counts supply] on supplies not judged"
    if {[dict get $counts fail]} {
        exit 1
    }
}
