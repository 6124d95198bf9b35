# ------------------------------------------------------------------
# ngspice.tcl   batch ngspice runs and strict result reading
# ------------------------------------------------------------------

namespace eval botari::ngspice {
    variable base    {}
    variable limit   4
    variable counter 0
    variable state
    array set state {}

    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}

    # run-voiding log lines
    variable faults {
        {^\s*(Error|ERROR|Fatal|FATAL)\M}
        {error:}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {(?i)timestep too small}
        {(?i)no convergence}
        {(?i)iteration limit}
        {(?i)singular matrix}
        {(?i)stepping failed}
        {Transient op started}
        {(?i)no such (command|vector|variable)}
        {is not available}
        {is not a valid}
        {(?i)undefined parameter}
        {(?i)unknown (subckt|model|parameter)}
        {(?i)unable to open}
        {(?i)could not find}
        {(?i)cannot open}
        {(?i)too (few|many) parameters}
        {failed!}
        {out of interval}
        {Warning: .*(upper|lower) limit}
        {(?i)some error occurr?ed during reading}
        {^ln: }
    }
}

# ---- settings ----------------------------------------------------

proc botari::ngspice::configure {args} {
    variable base
    variable limit
    foreach {key value} $args {
        switch -- $key {
            -base  { set base $value }
            -limit {
                if {![string is integer -strict $value] || $value < 1 || $value > 4} {
                    error "ngspice job limit must be 1 to 4, not '$value'"
                }
                set limit $value
            }
            default { error "unknown ngspice setting $key" }
        }
    }
}

proc botari::ngspice::tools {} {
    foreach tool {ngspice stdbuf} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH, so no simulation can run"
        }
    }
    set timer [auto_execok time]
    if {$timer eq ""} {
        error "time is not on PATH, so the run's core-seconds can't be counted"
    }
    return [lindex $timer 0]
}

# ---- deck --------------------------------------------------------

# A job is a dict: tag, corner, circuit and control lines, the scalar
# results to print, the tables that its control lines write as NAME.dat,
# and either header lines or a header file to include.
proc botari::ngspice::prepare {job} {
    variable base
    variable counter
    if {$base eq ""} {
        error "ngspice run folder is not set"
    }

    # run folder
    incr counter
    set tag    [dict get $job tag]
    set folder [file join $base "$tag-[dict get $job corner name].[pid].$counter"]
    file delete -force $folder
    file mkdir $folder
    dict set job folder $folder

    # title, header and circuit
    set corner [dict get $job corner]
    set deck   [list "* botari $tag at corner [dict get $corner name]"]
    if {[dict exists $job header_file]} {
        set path [dict get $job header_file]
        if {![file isfile $path]} {
            error "header file $path is missing"
        }
        lappend deck ".include \"$path\""
    } else {
        lappend deck {*}[dict get $job header]
    }
    lappend deck {*}[dict get $job circuit]

    # analyses and results
    lappend deck .control
    lappend deck {*}[dict get $job control]
    foreach name [dict_or $job results {}] {
        lappend deck "print $name >> results.txt"
    }
    lappend deck .endc .end

    write_lines [file join $folder deck.sp] $deck
    write_lines [file join $folder .spiceinit] [botari::kit::spiceinit]
    write_lines [file join $folder results.txt] {}
    return $job
}

proc botari::ngspice::dict_or {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

proc botari::ngspice::write_lines {path lines} {
    set handle [open $path w]
    foreach line $lines {
        puts $handle $line
    }
    close $handle
}

proc botari::ngspice::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ---- runs --------------------------------------------------------

proc botari::ngspice::run {job} {
    return [lindex [batch [list $job]] 0]
}

# pooled runs, ordered results, first failure raised
proc botari::ngspice::batch {jobs} {
    set results {}
    foreach outcome [outcomes $jobs] {
        lassign $outcome kind result
        if {$kind eq "error"} {
            error $result
        }
        lappend results $result
    }
    return $results
}

# pooled runs, one {ok result} or {error message} a job
proc botari::ngspice::outcomes {jobs} {
    variable limit
    variable state
    set timer [tools]

    # job pool
    set prepared {}
    foreach job $jobs {
        lappend prepared [prepare $job]
    }

    array unset state
    set state(running) 0
    set state(wake)    0
    set total [llength $prepared]
    set next  0
    set done  0
    while {$done < $total} {
        while {$state(running) < $limit && $next < $total} {
            start [lindex $prepared $next] $next $timer
            incr next
        }
        vwait botari::ngspice::state(wake)
        set done [llength [array names state code,*]]
    }

    # outcomes in order
    set outcomes {}
    set index    0
    foreach job $prepared {
        if {[catch {finish $job $state(code,$index)} result]} {
            lappend outcomes [list error $result]
        } else {
            lappend outcomes [list ok $result]
        }
        incr index
    }
    return $outcomes
}

# The child's user and system seconds come from GNU time, and stdbuf
# keeps ngspice's messages on stderr from splitting a line of stdout.
proc botari::ngspice::start {job index timer} {
    variable state
    set script {cd "$1" && SPICE_USERINIT_DIR="$1" exec "$2" -o times.txt -f "%U %S" stdbuf -oL ngspice -b deck.sp > run.log 2>&1}
    set channel [open |[list sh -c $script sh [dict get $job folder] $timer 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list botari::ngspice::readable $channel $index]
    incr state(running)
}

proc botari::ngspice::readable {channel index} {
    variable state
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set code -1
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set code [lindex $error 2]
        }
    }
    set state(code,$index) $code
    incr state(running) -1
    set state(wake) 1
}

# ---- results -----------------------------------------------------

proc botari::ngspice::finish {job code} {
    variable faults
    variable number
    set folder [dict get $job folder]
    set tag    [dict get $job tag]
    set corner [dict get $job corner]
    set where  "ngspice run $tag at [dict get $corner name]"
    set log    [file join $folder run.log]

    if {![file isfile $log]} {
        error "$where failed: it left no log in $folder"
    }
    set text [read_text $log]

    # log faults, with the part of the deck that an echoed "botari:"
    # marker names
    set causes  {}
    set section {}
    foreach line [split $text \n] {
        if {[regexp {^botari: (.+)$} [string trim $line] -> name]} {
            set section $name
            continue
        }
        foreach pattern $faults {
            if {[regexp -- $pattern $line]} {
                lappend causes [expr {$section eq "" ? "" : "$section: "}][string trim $line]
                break
            }
        }
    }
    if {[llength $causes]} {
        error "$where failed: [join [lrange $causes 0 1] {; }] (log $log)"
    }
    if {$code != 0} {
        error "$where failed: ngspice exited with code $code (log $log)"
    }

    # analysis temperature
    set temperatures [regexp -all -inline {Doing analysis at TEMP = (\S+)} $text]
    if {![llength $temperatures]} {
        error "$where failed: the deck ran no analysis (log $log)"
    }
    foreach {line temperature} $temperatures {
        if {abs($temperature - [dict get $corner temp]) > 0.01} {
            error "$where failed: it ran at $temperature C, not [dict get $corner temp] C (log $log)"
        }
    }

    # results, tables, times
    set values [read_results [file join $folder results.txt] [dict_or $job results {}] $where]
    set tables [dict create]
    foreach name [dict_or $job tables {}] {
        dict set tables $name [read_table [file join $folder $name.dat] $where]
    }
    set seconds [read_times [file join $folder times.txt] $where]
    return [dict create values $values tables $tables core_seconds $seconds folder $folder]
}

proc botari::ngspice::read_results {path names where} {
    variable number
    if {![file isfile $path]} {
        error "$where failed: results file $path is missing"
    }
    set values [dict create]
    set count  0
    foreach line [split [read_text $path] \n] {
        incr count
        if {$line eq ""} {
            continue
        }
        if {![regexp "^(\[A-Za-z_\]\\w*) = ($number)\$" $line -> name value]} {
            error "$where failed: line $count of [file tail $path] does not parse: '$line'"
        }
        set name [string tolower $name]
        if {$name ni $names} {
            error "$where failed: [file tail $path] gives '$name', which the deck does not print"
        }
        if {[dict exists $values $name]} {
            error "$where failed: [file tail $path] gives '$name' twice"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$where failed: [file tail $path] lacks '$name'"
        }
    }
    return $values
}

proc botari::ngspice::read_table {path where} {
    variable number
    if {![file isfile $path]} {
        error "$where failed: table [file tail $path] is missing"
    }
    set rows  {}
    set count 0
    foreach line [split [read_text $path] \n] {
        incr count
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp "^\\s*($number)\\s+($number)\\s*\$" $line -> x y]} {
            error "$where failed: line $count of [file tail $path] does not parse: '$line'"
        }
        lappend rows [list [expr {double($x)}] [expr {double($y)}]]
    }
    if {![llength $rows]} {
        error "$where failed: table [file tail $path] is empty"
    }
    return $rows
}

proc botari::ngspice::read_times {path where} {
    variable number
    if {![file isfile $path]} {
        error "$where failed: $path is missing, so its core-seconds are unknown"
    }
    set text [string trim [read_text $path]]
    if {![regexp "^($number) ($number)\$" $text -> user system]} {
        error "$where failed: core-seconds '$text' do not parse"
    }
    return [expr {$user + $system}]
}
