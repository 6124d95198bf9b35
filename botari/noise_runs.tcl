# ------------------------------------------------------------------
# noise_runs.tcl   seeded ring noise sources and challenge runs
# ------------------------------------------------------------------

namespace eval botari::noise {
    variable noise_seeds       {1 99}
    variable challenge_indices {0 999}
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

# ---- seeds -------------------------------------------------------

proc botari::noise::seed {noise_seed challenge} {
    variable noise_seeds
    variable challenge_indices
    checked_integer $noise_seed {*}$noise_seeds "noise seed"
    checked_integer $challenge {*}$challenge_indices "challenge index"
    return [expr {1000 * $noise_seed + $challenge}]
}

# ---- noise sources -----------------------------------------------

# SIGMA in A and SAMPLE_TIME in s, as plain numbers.
proc botari::noise::source_lines {nodes sigma sample_time} {
    set sigma       [checked_positive $sigma "noise current sigma"]
    set sample_time [checked_positive $sample_time "noise sample time"]
    if {![llength $nodes]} {
        error "no nodes to put noise sources on"
    }

    set lines {}
    set names {}
    foreach node $nodes {
        if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.]*$} $node]} {
            error "'$node' is not a node name"
        }
        set name inoise_[string tolower [string map {. _} $node]]
        if {$name in $names} {
            error "node $node is given twice, or maps to the same source as another"
        }
        lappend names $name
        lappend lines "$name $node 0 trrandom(2 $sample_time 0 $sigma 0)"
    }
    return $lines
}

# ---- challenge runs ----------------------------------------------

# challenge_lines CHALLENGE BITS NOISE_SEED TRAN VDD SOURCES -> control lines of one run
#
# Bit k sets Vc<k> to VDD and Vcb<k> to 0 when it is 1. SOURCES are the
# deck's lines from source_lines. Every source is given its trrandom
# parameters again before the seed is set, which clears the value it
# still holds from the previous run. Without that, the operating point
# of the next run sees the old value, and the ring's release amplifies
# the difference to a tenth of a volt.
proc botari::noise::challenge_lines {challenge bits noise_seed tran vdd sources} {
    set number [seed $noise_seed $challenge]
    set vdd    [checked_positive $vdd "supply"]
    if {![llength $bits]} {
        error "challenge $challenge has no bits"
    }
    if {![regexp -nocase {^tran\s} $tran]} {
        error "'$tran' is not a tran line"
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

    lappend lines {*}[restart_lines $sources] "setseed $number" $tran
    return $lines
}

# Alter lines that give every source of SOURCES its deck parameters again
proc botari::noise::restart_lines {sources} {
    set lines {}
    foreach line $sources {
        if {![regexp -nocase {^(inoise_\S+)\s+\S+\s+\S+\s+trrandom\(([^()]*)\)$} $line -> name parameters]} {
            error "'$line' is not a noise source line"
        }
        lappend lines "alter @$name\[trrandom\] = \[ $parameters \]"
    }
    return $lines
}
