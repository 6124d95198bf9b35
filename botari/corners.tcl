# ------------------------------------------------------------------
# corners.tcl   strict limits reader and corner table
# ------------------------------------------------------------------

namespace eval botari::corners {
    variable here      [file dirname [file normalize [info script]]]
    variable keys      {name process vdd temp res cap params}
    variable processes {tt ss ff sf fs}
    variable levels    {typ low high}
    variable types     {string number boolean array table datetime}
    variable decimal   {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ---- toml reader -------------------------------------------------

# $PYTHON_EXE, else python3, as a command and its name. The reason
# names what fails without it.
proc botari::corners::python {reason} {
    global env
    if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
        set program $env(PYTHON_EXE)
        set python  [auto_execok $program]
        if {$python eq ""} {
            error "PYTHON_EXE is $program, which is not an executable program, so $reason"
        }
    } else {
        set program python3
        set python  [auto_execok $program]
        if {$python eq ""} {
            error "no Python, so $reason: set PYTHON_EXE or put python3 (3.11 or later) on PATH"
        }
    }
    return [list $program $python]
}

# Python's tomllib parses the file and botari/toml.py prints it as JSON
# with every value tagged {type value}, so 1.80 stays apart from "1.80".
proc botari::corners::read_toml {path} {
    variable here
    variable types
    if {![file isfile $path]} {
        error "limits file $path is missing"
    }
    package require json

    lassign [botari::corners::python "$path can't be read"] program python

    # run toml.py
    set script [file join $here toml.py]
    if {![file isfile $script]} {
        error "TOML reader $script is missing"
    }
    set handle [file tempfile errors]
    close $handle
    set code      [catch {exec {*}$python $script $path 2> $errors} output]
    set handle    [open $errors r]
    set complaint [string trim [read $handle]]
    close $handle
    file delete $errors
    if {$code} {
        if {[string match "*No module named*tomllib*" $complaint]} {
            error "$program has no tomllib, which came with Python 3.11, so $path can't be read: set PYTHON_EXE to a Python 3.11 or later"
        }
        if {$complaint eq ""} {
            set complaint $output
        }
        error $complaint
    }

    # json
    if {![json::validate $output] || [catch {json::json2dict $output} document]} {
        error "reading $path: $script printed JSON that does not parse: [string range $output 0 59]"
    }
    if {[catch {dict size $document}]} {
        error "reading $path: $script printed no table"
    }
    dict for {key item} $document {
        if {[llength $item] != 2 || [lindex $item 0] ni $types} {
            error "reading $path: $script printed '$key' without a type"
        }
    }
    return $document
}

# ---- corner table ------------------------------------------------

proc botari::corners::kit {path} {
    set top [read_toml $path]
    if {![dict exists $top kit]} {
        error "$path names no kit"
    }
    lassign [dict get $top kit] type kit
    if {$type ne "string"} {
        error "$path: kit must be a string"
    }
    return $kit
}

proc botari::corners::load {path} {
    variable keys
    variable processes
    variable levels
    variable decimal

    set document [read_toml $path]
    set entries  {}
    set shape    "$path: 'corner' must be an array of tables, written as \[\[corner\]\] blocks"
    if {[dict exists $document corner]} {
        lassign [dict get $document corner] type items
        if {$type ne "array"} {
            error $shape
        }
        foreach item $items {
            lassign $item type entry
            if {$type ne "table"} {
                error $shape
            }
            lappend entries $entry
        }
    }
    if {![llength $entries]} {
        error "$path has no \[\[corner\]\] blocks"
    }

    set corners [dict create]
    set number  0
    foreach entry $entries {
        incr number
        set place "$path: corner $number"
        foreach key [dict keys $entry] {
            if {$key ni $keys} {
                error "$place: unknown key '$key'"
            }
        }
        foreach key {name process vdd temp} {
            if {![dict exists $entry $key]} {
                error "$place: '$key' is missing"
            }
        }

        set corner [dict create]
        foreach key {name process res cap} type {string string string string} {
            if {![dict exists $entry $key]} {
                dict set corner $key typ
                continue
            }
            lassign [dict get $entry $key] found text
            if {$found ne $type} {
                error "$place: '$key' must be a $type"
            }
            dict set corner $key $text
        }
        foreach key {vdd temp} {
            lassign [dict get $entry $key] found amount
            if {$found ne "number" || ![regexp $decimal $amount]} {
                error "$place: '$key' must be a number"
            }
            dict set corner $key $amount
        }

        set params [dict create]
        if {[dict exists $entry params]} {
            lassign [dict get $entry params] found table
            if {$found ne "table"} {
                error "$place: 'params' must be a table"
            }
            dict for {key item} $table {
                lassign $item found text
                if {$found ni {number string} || [string tolower $key] in {vdd temp}} {
                    error "$place: params '$key' can't be a parameter"
                }
                dict set params $key $text
            }
        }
        dict set corner params $params

        set name [dict get $corner name]
        if {[dict exists $corners $name]} {
            error "$place: corner '$name' is given twice"
        }
        if {[dict get $corner process] ni $processes} {
            error "$place: process '[dict get $corner process]' is not one of $processes"
        }
        foreach key {res cap} {
            if {[dict get $corner $key] ni $levels} {
                error "$place: $key '[dict get $corner $key]' is not one of $levels"
            }
        }
        if {([dict get $corner res] eq "typ") != ([dict get $corner cap] eq "typ")} {
            error "$place: res and cap move together, so give both or neither"
        }
        if {[dict get $corner vdd] <= 0} {
            error "$place: vdd must be positive"
        }
        dict set corners $name $corner
    }
    return $corners
}

proc botari::corners::pick {corners names} {
    set picked {}
    foreach name $names {
        if {![dict exists $corners $name]} {
            error "corner '$name' is not in the limits file (it has [join [dict keys $corners] {, }])"
        }
        lappend picked [dict get $corners $name]
    }
    return $picked
}
