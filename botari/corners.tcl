# ------------------------------------------------------------------
# corners.tcl   strict limits reader and corner table
# ------------------------------------------------------------------

namespace eval botari::corners {
    variable keys {name process vdd temp res cap params}
    variable processes {tt ss ff sf fs}
    variable levels {typ low high}
}

# ---- toml reader -------------------------------------------------

# Reads the subset of TOML that the limits files use: comments, key =
# value, [table], [[array of tables]], strings, numbers, booleans, and
# one-line arrays and inline tables. Values are kept as {type value}.
# Anything else is an error naming the file and line.
proc botari::corners::read_toml {path} {
    if {![file isfile $path]} {
        error "limits file $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set document [dict create top {} arrays {} tables {}]
    set where    top
    set number   0
    foreach line [split $text \n] {
        incr number
        set place "$path:$number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # table headers
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $line -> name]} {
            set entries {}
            if {[dict exists $document arrays $name]} {
                set entries [dict get $document arrays $name]
            }
            lappend entries {}
            dict set document arrays $name $entries
            set where [list arrays $name [expr {[llength $entries] - 1}]]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $line -> name]} {
            if {[dict exists $document tables $name]} {
                error "$place: table \[$name\] is given twice"
            }
            dict set document tables $name {}
            set where [list tables $name]
            continue
        }
        # key and value
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key rest]} {
            error "$place: can't parse '$line'"
        }

        set index 0
        if {[catch {value $rest index} value]} {
            error "$place: can't parse '$line': $value"
        }
        set tail [string trim [string range $rest $index end]]
        if {$tail ne "" && [string index $tail 0] ne "#"} {
            error "$place: can't parse '$line': '$tail' follows the value"
        }

        set table [table_at $document $where]
        if {[dict exists $table $key]} {
            error "$place: key '$key' is given twice"
        }
        dict set table $key $value
        set document [table_put $document $where $table]
    }
    return $document
}

proc botari::corners::table_at {document where} {
    if {$where eq "top"} {
        return [dict get $document top]
    }
    lassign $where kind name index
    if {$kind eq "tables"} {
        return [dict get $document tables $name]
    }
    return [lindex [dict get $document arrays $name] $index]
}

proc botari::corners::table_put {document where table} {
    if {$where eq "top"} {
        dict set document top $table
        return $document
    }
    lassign $where kind name index
    if {$kind eq "tables"} {
        dict set document tables $name $table
        return $document
    }
    set entries [dict get $document arrays $name]
    lset entries $index $table
    dict set document arrays $name $entries
    return $document
}

# one value at index
proc botari::corners::value {text indexName} {
    upvar 1 $indexName index
    skip_space $text index
    set char [string index $text $index]

    if {$char eq "\""} {
        set result ""
        incr index
        while {1} {
            set char [string index $text $index]
            if {$char eq ""} {
                error "unterminated string"
            }
            incr index
            if {$char eq "\""} {
                return [list string $result]
            }
            if {$char eq "\\"} {
                set next [string index $text $index]
                incr index
                switch -- $next {
                    \" { append result \" }
                    \\ { append result \\ }
                    n  { append result \n }
                    t  { append result \t }
                    default { error "unknown escape \\$next" }
                }
                continue
            }
            append result $char
        }
    }

    if {$char eq "\["} {
        set items {}
        incr index
        while {1} {
            skip_space $text index
            if {[string index $text $index] eq "\]"} {
                incr index
                return [list array $items]
            }
            lappend items [value $text index]
            skip_space $text index
            set char [string index $text $index]
            if {$char eq ","} {
                incr index
            } elseif {$char ne "\]"} {
                error "expected , or \] in array"
            }
        }
    }

    if {$char eq "\{"} {
        set items {}
        incr index
        while {1} {
            skip_space $text index
            if {[string index $text $index] eq "\}"} {
                incr index
                return [list table $items]
            }
            if {![regexp -start $index {\A[A-Za-z0-9_-]+} $text key]} {
                error "expected a key in inline table"
            }
            incr index [string length $key]
            skip_space $text index
            if {[string index $text $index] ne "="} {
                error "expected = after $key"
            }
            incr index
            if {[dict exists $items $key]} {
                error "key '$key' is given twice"
            }
            dict set items $key [value $text index]
            skip_space $text index
            set char [string index $text $index]
            if {$char eq ","} {
                incr index
            } elseif {$char ne "\}"} {
                error "expected , or \} in inline table"
            }
        }
    }

    if {[regexp -start $index {\A(true|false)(?![A-Za-z0-9_])} $text word]} {
        incr index [string length $word]
        return [list boolean [expr {$word eq "true"}]]
    }
    if {[regexp -start $index {\A[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(?![A-Za-z0-9_.])} $text word]} {
        incr index [string length $word]
        return [list number $word]
    }
    error "no value at '[string range $text $index end]'"
}

proc botari::corners::skip_space {text indexName} {
    upvar 1 $indexName index
    while {[string is space -strict [string index $text $index]]} {
        incr index
    }
}

# ---- corner table ------------------------------------------------

proc botari::corners::kit {path} {
    set top [dict get [read_toml $path] top]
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

    set document [read_toml $path]
    if {![dict exists $document arrays corner]} {
        error "$path has no \[\[corner\]\] blocks"
    }

    set corners [dict create]
    set number  0
    foreach entry [dict get $document arrays corner] {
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
            if {$found ne "number"} {
                error "$place: '$key' must be a number"
            }
            dict set corner $key $amount
        }

        set params [dict create]
        if {[dict exists $entry params]} {
            lassign [dict get $entry params] found table
            if {$found ne "table"} {
                error "$place: 'params' must be an inline table"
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
