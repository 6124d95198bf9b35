# ------------------------------------------------------------------
# noise_runs.tcl   seeded ring noise files, sources and challenge runs
# ------------------------------------------------------------------

namespace eval botari::noise {
    variable noise_seeds       {1 99}
    variable challenge_indices {0 999}
    variable files             {}
    variable link              noise.txt
    variable digits            4
    variable step_share        1.0
    variable searched_seeds    5
}

# ---- checks ------------------------------------------------------

# Plain decimal only, because Tcl reads 010 as octal 8.
proc botari::noise::checked_integer {value least greatest what} {
    if {![regexp {^(0|-?[1-9][0-9]{0,8})$} $value]} {
        error "$what '$value' is not a whole number"
    }
    if {$value < $least || $value > $greatest} {
        error "$what $value lies outside $least to $greatest"
    }
    return $value
}

proc botari::noise::checked_positive {value what} {
    if {![string is double -strict $value] || !($value > 0.0) || $value == Inf} {
        error "$what '$value' is not a positive number"
    }
    return [format %.9g $value]
}

proc botari::noise::checked_scale {value what} {
    if {![string is double -strict $value] || !($value >= 0.0) || $value == Inf} {
        error "$what '$value' is not a current of zero or more"
    }
    return [format %.9g $value]
}

# A time in s to whole picoseconds; the files count time in ps.
proc botari::noise::picoseconds {value what} {
    set value [checked_positive $value $what]
    set ps [expr {round($value * 1e12)}]
    if {$ps < 1 || abs($ps - $value * 1e12) > 1e-6 * $ps} {
        error "$what $value s is not a whole number of picoseconds"
    }
    return $ps
}

# ---- seeds -------------------------------------------------------

proc botari::noise::seed {noise_seed challenge} {
    variable noise_seeds
    variable challenge_indices
    checked_integer $noise_seed {*}$noise_seeds "noise seed"
    checked_integer $challenge {*}$challenge_indices "challenge index"
    return [expr {1000 * $noise_seed + $challenge}]
}

# ---- noise files -------------------------------------------------

proc botari::noise::folder {} {
    variable files
    if {$files eq ""} {
        return [botari::default_path build/noise]
    }
    return $files
}

proc botari::noise::configure_files {path} {
    variable files
    set files [file normalize $path]
}

proc botari::noise::file_path {noise_seed challenge columns sample_time length} {
    seed $noise_seed $challenge
    checked_integer $columns 1 64 "column count"
    set sample [picoseconds $sample_time "noise sample time"]
    set span   [picoseconds $length "noise file length"]
    return [file join [folder] [format "noise%d_challenge%d_%dx%dps_%dps.txt" $noise_seed $challenge $columns \
        $sample $span]]
}

proc botari::noise::row_count {sample_time length} {
    set sample [picoseconds $sample_time "noise sample time"]
    set span   [picoseconds $length "noise file length"]
    return [expr {($span + $sample - 1) / $sample + 1}]
}

# Rows of unit Gaussians, COLUMNS a row, one every SAMPLE_TIME from 0
# to at least LENGTH, by Box-Muller from Tcl's generator seeded with
# the noise seed and challenge, which gives the same sequence on every
# platform.
proc botari::noise::sequence_lines {noise_seed challenge columns sample_time length} {
    variable digits
    set number [seed $noise_seed $challenge]
    set sample [picoseconds $sample_time "noise sample time"]
    set rows   [row_count $sample_time $length]
    set value  "%.${digits}f"
    set lines [list [header_line $noise_seed $challenge $columns]]
    set angle [expr {2.0 * acos(-1.0)}]
    expr {srand($number)}
    for {set row 0} {$row < $rows} {incr row} {
        set line [expr {$row * $sample}]
        for {set column 0} {$column < $columns} {incr column 2} {
            set radius [expr {sqrt(-2.0 * log(rand()))}]
            set phase  [expr {$angle * rand()}]
            append line " " [format $value [expr {$radius * cos($phase)}]]
            if {$column + 1 < $columns} {
                append line " " [format $value [expr {$radius * sin($phase)}]]
            }
        }
        lappend lines $line
    }
    return $lines
}

proc botari::noise::header_line {noise_seed challenge columns} {
    return "# Botari noise: seed $noise_seed, challenge $challenge, $columns columns, time in ps"
}

# Past its last line a filesource holds a value, and a token such as
# 1-8358 or 1.83.58 reads as a number in part, both without a warning,
# so a file is checked before a deck uses it: its header, every value
# in the format the draw writes, the value count and time of every row,
# and the row count against the transient's end.
proc botari::noise::check_file {path noise_seed challenge columns sample_time length} {
    variable digits
    set sample [picoseconds $sample_time "noise sample time"]
    set rows   [row_count $sample_time $length]
    if {![file isfile $path]} {
        error "noise file $path is missing: run 'tclsh botari/botari.tcl noise-files'"
    }
    set text [string trimright [botari::ngspice::read_text $path] \n]
    set start [string first \n $text]
    if {$start < 0 || [string range $text 0 $start-1] ne [header_line $noise_seed $challenge $columns]} {
        error "noise file $path has no header line of noise seed $noise_seed, challenge $challenge and $columns columns"
    }
    set body [string range $text $start+1 end]
    if {[regexp {[^-0-9. \n]} $body character]} {
        error "noise file $path holds the character '$character'"
    }
    if {[regexp -line -indices " (?!-?\[0-9\]+\\.\[0-9\]{$digits}(?: |$))" $body where]} {
        set from [lindex $where 0]
        error "noise file $path holds the value '[lindex [string range $body $from+1 $from+24] 0]'"
    }
    set lines [split $body \n]
    if {[llength $lines] != $rows} {
        error "noise file $path has [llength $lines] rows, not $rows"
    }
    set row 0
    foreach line $lines {
        if {[llength $line] != $columns + 1} {
            error "noise file $path line [expr {$row + 2}] has [llength $line] values, not [expr {$columns + 1}]"
        }
        if {[lindex $line 0] ne [expr {$row * $sample}]} {
            error "noise file $path line [expr {$row + 2}] is at [lindex $line 0] ps, not [expr {$row * $sample}] ps"
        }
        incr row
    }
    return $path
}

# The file of one noise seed and challenge, drawn when it is missing or
# fails its check. It is written under a private name and renamed, so
# a run that reads it in parallel never sees half a file.
proc botari::noise::draw_file {noise_seed challenge columns sample_time length} {
    set path [file_path $noise_seed $challenge $columns $sample_time $length]
    if {![catch {check_file $path $noise_seed $challenge $columns $sample_time $length}]} {
        return $path
    }
    file mkdir [file dirname $path]
    set partial "$path.[pid].part"
    botari::ngspice::write_lines $partial [sequence_lines $noise_seed $challenge $columns $sample_time $length]
    file rename -force $partial $path
    return [check_file $path $noise_seed $challenge $columns $sample_time $length]
}

# ---- noise sources -----------------------------------------------

# One XSPICE filesource with an output current a node, read from the
# run folder's link, linear between samples. SCALES gives each node's
# sigma in A; 0 keeps a node quiet while the file stays the same.
# OFFSET in s delays the file, for the density study.
proc botari::noise::source_lines {nodes scales {offset 0}} {
    variable link
    if {![llength $nodes]} {
        error "no nodes to put noise sources on"
    }
    if {[llength $scales] != [llength $nodes]} {
        error "[llength $nodes] nodes but [llength $scales] noise scales"
    }
    set seen {}
    foreach node $nodes {
        if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.]*$} $node]} {
            error "'$node' is not a node name"
        }
        if {[string tolower $node] in $seen} {
            error "node $node is given twice"
        }
        lappend seen [string tolower $node]
    }
    set scales [lmap scale $scales {checked_scale $scale "noise current sigma"}]
    set offset [checked_scale $offset "noise time offset"]
    set offsets [lrepeat [llength $nodes] 0]
    return [list \
        "anoise %i(\[[join $nodes]\]) noise_file" \
        ".model noise_file filesource (file=\"$link\" amploffset=\[[join $offsets]\]\
            amplscale=\[[join $scales]\] timeoffset=$offset timescale=1e-12 timerelative=false amplstep=false)"]
}

# The control line that points the run folder's link at PATH. The
# filesource opens it at the next tran, whose circuit set-up reads the
# whole file again.
proc botari::noise::link_line {path} {
    variable link
    if {[string match {*[ '"\\]*} $path] || [file pathtype $path] ne "absolute"} {
        error "noise file path '$path' must be absolute and hold no blank or quote"
    }
    return "shell ln -sfn $path $link"
}

# A tran of STEP to END whose time step stays at or below the sample
# time, because the filesource sets no breakpoint and a longer step
# would pass over samples.
proc botari::noise::tran_line {step end sample_time} {
    variable step_share
    set step   [checked_positive $step "print step"]
    set end    [checked_positive $end "transient end"]
    set sample [checked_positive $sample_time "noise sample time"]
    if {$end <= $step} {
        error "transient end $end s does not lie past the print step $step s"
    }
    return "tran $step $end 0 [format %.6g [expr {$step_share * $sample}]]"
}

# ---- challenge runs ----------------------------------------------

# challenge_lines CHALLENGE BITS VDD PATH TRAN SAMPLE_TIME -> control lines of one run
#
# Bit k sets Vc<k> to VDD and Vcb<k> to 0 when it is 1. PATH is the
# challenge's noise file, already checked, and TRAN must hold its
# maximum step to SAMPLE_TIME.
proc botari::noise::challenge_lines {challenge bits vdd path tran sample_time {stages 8}} {
    set vdd [checked_positive $vdd "supply"]
    if {![llength $bits]} {
        error "challenge $challenge has no bits"
    }
    if {[llength $bits] != $stages} {
        error "challenge $challenge has [llength $bits] bits, not $stages"
    }
    set words [regexp -all -inline {\S+} $tran]
    if {[string tolower [lindex $words 0]] ne "tran" || [llength $words] != 5} {
        error "'$tran' is not a tran line with a maximum step"
    }
    if {![string is double -strict [lindex $words 4]] || [lindex $words 4] > $sample_time * (1 + 1e-9)} {
        error "'$tran' lets the time step grow past the noise sample time $sample_time s"
    }

    # challenge bits
    set lines {}
    set stage 0
    foreach bit $bits {
        switch -- $bit {
            1       { set levels [list $vdd 0] }
            0       { set levels [list 0 $vdd] }
            default { error "bit $stage of challenge $challenge is '$bit', not 0 or 1" }
        }
        lappend lines "alter vc$stage dc = [lindex $levels 0]" "alter vcb$stage dc = [lindex $levels 1]"
        incr stage
    }

    lappend lines [link_line $path] $tran
    return $lines
}
