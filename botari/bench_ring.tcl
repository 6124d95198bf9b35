# ------------------------------------------------------------------
# bench_ring.tcl   two-ring response bench with early stopping
# ------------------------------------------------------------------

namespace eval botari::ring_bench {
    variable challenge_seed  2012
    variable challenge_count 16
    variable noise_seed      1
    variable hold            1e-9
    variable rail            0.1
    variable pull            1e-3
    variable step            50e-12
    variable agree           0.25e-9
    variable rings           {a b}
    variable stages          {0 1 2 3 4 5 6 7}
    variable tail            0.5e-9
    variable header          {corner sample ring challenge noise_seed condition response settled settle_ps monitor}
}

# ---- cycle -------------------------------------------------------

# Times from t = 0. Each transient opens with the rings latched in one
# state, asserts reset at START for RESET and then evaluates. A
# full-length run goes TAIL past the cycle, so that brctl's flags,
# stored at the cycle's end, reach their DAC bridges. LIMIT and
# SEEN_CLOSE are the window's edges as brctl sees them through its ADC
# bridge.
proc botari::ring_bench::cycle {{reset_length {}}} {
    variable tail
    set start  $botari::timing::first_edge
    set reset  [botari::timing::reset_length]
    set bridge $botari::timing::bridge_delay
    if {$reset_length eq ""} {
        set reset_length $reset
    }
    set release [expr {$start + $reset_length}]
    set open    [expr {$start + $reset + [botari::timing::release_to_window]}]
    set close   [expr {$start + [botari::timing::cycle_length]}]
    return [dict create start $start release $release open $open limit [expr {$open - $bridge}] close $close \
        seen_close [expr {$close - $bridge}] end [expr {$close + $tail}]]
}

# ---- challenges --------------------------------------------------

# COUNT distinct 8-bit challenges, bit k for stage k, from Tcl's seeded
# generator, which is the same on every platform.
proc botari::ring_bench::challenges {{seed {}} {count {}}} {
    variable challenge_seed
    variable challenge_count
    if {$seed eq ""}  { set seed $challenge_seed }
    if {$count eq ""} { set count $challenge_count }
    expr {srand($seed)}
    set values {}
    while {[llength $values] < $count} {
        set value [expr {int(rand() * 256)}]
        if {$value ni $values} {
            lappend values $value
        }
    }
    set result {}
    foreach value $values {
        set bits {}
        for {set stage 0} {$stage < 8} {incr stage} {
            lappend bits [expr {($value >> $stage) & 1}]
        }
        lappend result $bits
    }
    return $result
}

# ---- deck --------------------------------------------------------

proc botari::ring_bench::nodes {ring} {
    variable stages
    set nodes {}
    foreach stage $stages {
        lappend nodes x$ring.ring$stage
    }
    return $nodes
}

# 1 where the ring's node is high in the latched state whose ring0 is RESPONSE
proc botari::ring_bench::pattern {response} {
    variable stages
    set levels {}
    foreach stage $stages {
        lappend levels [expr {($response + $stage) % 2 == 1}]
    }
    return $levels
}

# B-source expression, 1 while RING sits in either alternating state
proc botari::ring_bench::valid_expression {ring vdd} {
    variable rail
    set low  [format %.6g [expr {$rail * $vdd}]]
    set high [format %.6g [expr {(1.0 - $rail) * $vdd}]]
    set terms {}
    foreach response {1 0} {
        set factors {}
        foreach node [nodes $ring] level [pattern $response] {
            lappend factors [expr {$level ? "(v($node)>$high)" : "(v($node)<$low)"}]
        }
        lappend terms "([join $factors *])"
    }
    return [join $terms +]
}

# ACTIVE lists the rings that evaluate; any other ring is held in reset
# with its noise off. The monitor charges node hold at 1 V/ns while
# every active ring is valid between release and the limit, and
# discharges it at once otherwise, so hold > 1 is the stop rule. The
# rings start latched, so the monitor must ignore the time before release.
proc botari::ring_bench::circuit {netlist vdd sigma active timing controller} {
    variable rings
    variable stages
    set circuit [list ".include \"$netlist\"" "Vdd vdd 0 {vdd}"]

    # reset and challenge sources, or brctl driving both rings
    set start [dict get $timing start]
    set width [expr {[dict get $timing release] - $start - 20e-12}]
    if {$controller} {
        if {$active ne $rings} {
            error "brctl drives both rings, so it runs only with both active"
        }
        lappend circuit {*}[botari::controller::lines $vdd]
    } else {
        foreach ring $rings {
            if {$ring in $active} {
                lappend circuit [format "Vrst%s rst%s 0 PULSE(0 {vdd} %.6g 20p 20p %.6g 2u)" $ring $ring $start $width]
            } else {
                lappend circuit "Vrst$ring rst$ring 0 {vdd}"
            }
        }
        foreach stage $stages {
            lappend circuit "Vc$stage c$stage 0 0" "Vcb$stage cb$stage 0 {vdd}"
        }
    }
    set selects {}
    foreach stage $stages { lappend selects c$stage }
    foreach stage $stages { lappend selects cb$stage }
    foreach ring $rings {
        lappend circuit "X$ring rst$ring [join $selects] resp$ring vdd 0 brring8"
    }

    # noise and the starting latched state
    lappend circuit {*}[noise_lines $sigma $active]
    foreach ring $active {
        lappend circuit {*}[start_lines $ring]
    }
    lappend circuit {*}[monitor_lines $rings $active $vdd $timing]
    return $circuit
}

# Every node of RING is pulled into the latched state that the sources
# level<ring>_even and level<ring>_odd set, response 0 until altered.
proc botari::ring_bench::start_lines {ring} {
    variable stages
    variable pull
    set lines [list "Vlevel${ring}_even level${ring}_even 0 0" "Vlevel${ring}_odd level${ring}_odd 0 {vdd}"]
    foreach node [nodes $ring] stage $stages {
        set level level${ring}_[expr {$stage % 2 ? "odd" : "even"}]
        lappend lines "Bpre_[string map {. _} $node] 0 $node I = (v($level) - v($node)) *\
            [format %.6g $pull] * min(1, max(0, (0.35n - time) / 50p))"
    }
    return $lines
}

# stop monitor
proc botari::ring_bench::monitor_lines {rings active vdd timing} {
    set lines {}
    set valid {}
    foreach ring $rings {
        lappend lines "Bvalid$ring valid$ring 0 V = [valid_expression $ring $vdd]"
        if {$ring in $active} {
            lappend valid v(valid$ring)
        }
    }
    set release [format %.6g [dict get $timing release]]
    set limit   [format %.6g [dict get $timing limit]]
    lappend lines "Chold hold 0 1n" "Rhold hold 0 1e12" \
        "Bhold 0 hold I = ([join $valid *]*(time>$release)*(time<$limit) > 0.5) ? 1 : -1000*v(hold)"
    return $lines
}

# One filesource output on every ring node. A ring held in reset keeps
# its columns of the file at zero sigma, so that the active ring sees
# the noise of a joint run.
proc botari::ring_bench::noise_lines {sigma active} {
    variable rings
    set nodes  {}
    set scales {}
    foreach ring $rings {
        foreach node [nodes $ring] {
            lappend nodes $node
            lappend scales [expr {$ring in $active ? $sigma : 0}]
        }
    }
    return [botari::noise::source_lines $nodes $scales]
}

proc botari::ring_bench::columns_of_noise {} {
    variable rings
    variable stages
    return [expr {[llength $rings] * [llength $stages]}]
}

# The noise file of one challenge, checked against the transient's end
proc botari::ring_bench::noise_file {noise_seed index sample_time end} {
    set columns [columns_of_noise]
    set path [botari::noise::file_path $noise_seed $index $columns $sample_time $end]
    return [botari::noise::check_file $path $noise_seed $index $columns $sample_time $end]
}

# Noise files of every challenge at each of NOISE_SEEDS, for a full-length transient
proc botari::ring_bench::draw_files {noise_seeds sample_time} {
    set end [dict get [cycle] end]
    set paths {}
    foreach noise_seed $noise_seeds {
        for {set index 0} {$index < [llength [challenges]]} {incr index} {
            lappend paths [botari::noise::draw_file $noise_seed $index [columns_of_noise] $sample_time $end]
        }
    }
    return $paths
}

# Control lines for CHALLENGES, a list of {index bits}. Every challenge
# starts from the latched state of response PREVIOUS (0 unless a test
# asks otherwise), into which each node is pulled through 1 kOhm until
# 0.3 ns and released by 0.35 ns. The same state before every challenge
# keeps each response free of the challenges run before it. A pull this
# strong leaves the operating point no other state, draws no current
# once the node sits at its level, and holds the ring while brctl applies
# the challenge in the first picoseconds.
proc botari::ring_bench::control {challenges noise_seed vdd sample_time active timing stop controller previous {ripple {}}} {
    variable rings
    variable stages
    variable step
    variable hold
    set end     [dict get $timing end]
    set tran    [botari::noise::tran_line $step $end $sample_time]
    set probes  {}
    foreach ring $rings {
        lappend probes {*}[vectors $ring]
    }
    foreach ring $rings {
        lappend probes v(resp$ring)
    }
    lappend probes v(hold)
    if {$controller} {
        foreach stage $stages {
            lappend probes v(c$stage)
        }
        lappend probes v(settled_a) v(settled_b) v(valid) v(settled_ref) v(reference_v) v(rsta) v(rstb)
    }

    # Only the probes are kept, because a plot of every node of two
    # extracted rings takes up to 250 MB and each challenge adds one.
    set lines [list "option klu" "set wr_singlescale" "set wr_vecnames" "save [join $probes]"]

    # XSPICE lowers trtol to 1 once the deck holds A devices. brctl's
    # events are breakpoints of their own, so the analog steps keep the
    # default of 7 that the decks without brctl use.
    if {$controller} {
        lappend lines "set xtrtol=7"
    }
    if {$stop} {
        lappend lines [format "stop when v(hold) > %.6g" [expr {$hold / 1e-9}]]
    }
    foreach ring $rings {
        lappend lines "let previous_$ring = [dict get $previous $ring]"
    }
    foreach item $challenges {
        lassign $item index bits
        foreach ring $rings {
            if {$ring ni $active} {
                continue
            }
            lappend lines "let level_${ring}_even = previous_$ring * [format %.6g $vdd]" \
                "let level_${ring}_odd = (1 - previous_$ring) * [format %.6g $vdd]" \
                "alter vlevel${ring}_even dc = \$&level_${ring}_even" \
                "alter vlevel${ring}_odd dc = \$&level_${ring}_odd"
        }
        set path [noise_file $noise_seed $index $sample_time $end]
        if {$controller} {
            set run [list {*}[first_lines $index $vdd] [botari::noise::link_line $path] $tran]
        } else {
            set run [botari::noise::challenge_lines $index $bits $vdd $path $tran $sample_time [llength $stages]]
        }
        if {[llength $ripple]} {
            set run [linsert $run 0 [ripple_alter $vdd $ripple [ripple_delay $ripple $timing $index]]]
        }

        # The marker names the transient in the log. A tran that fails
        # leaves the previous plot current, so each tran starts from an
        # empty plot and a failed one cannot write an older waveform.
        # destroy would do the same, but after it ngspice 45 runs no
        # XSPICE event in later transients, so brctl would drive nothing.
        lappend lines {*}[lrange $run 0 end-1] "echo [marker $index]" "setplot new" [lindex $run end] \
            "wrdata challenge$index.dat [join $probes]"
    }
    return $lines
}

proc botari::ring_bench::marker {index} {
    return "botari: challenge $index"
}

# brctl's first challenge index, bit by bit
proc botari::ring_bench::first_lines {index vdd} {
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "alter vfirst$bit dc = [expr {($index >> $bit) & 1 ? [format %.6g $vdd] : 0}]"
    }
    return $lines
}

# ---- supply ripple -----------------------------------------------

# RIPPLE is a dict of depth, period, edge and steps. The square wave
# falls from VDD by depth at the start of each period, holds for half
# the period less one edge and rises again. Before each challenge its
# delay is set so that the wave stands at POSITION / steps of its period
# at release. The delay is negative for every position but 0, which
# ngspice takes as a wave already running at t = 0.
proc botari::ring_bench::ripple_delay {ripple timing position} {
    set steps [dict get $ripple steps]
    return [expr {[dict get $timing release] - ($position % $steps) * [dict get $ripple period] / $steps}]
}

proc botari::ring_bench::ripple_values {vdd ripple delay} {
    set period [dict get $ripple period]
    set edge   [dict get $ripple edge]
    if {!($edge > 0.0) || !($period > 4.0 * $edge) || !([dict get $ripple depth] > 0.0)} {
        error "ripple of depth [dict get $ripple depth] V, period $period s and edge $edge s cannot be drawn"
    }
    return [lmap value [list $vdd [expr {$vdd - [dict get $ripple depth]}] $delay $edge $edge \
        [expr {$period / 2.0 - $edge}] $period] {format %.6g $value}]
}

proc botari::ring_bench::ripple_source {vdd ripple delay} {
    return "PULSE([join [ripple_values $vdd $ripple $delay]])"
}

proc botari::ring_bench::ripple_alter {vdd ripple delay} {
    return "alter @vdd\[pulse\] = \[ [join [ripple_values $vdd $ripple $delay]] \]"
}

# One ngspice job: every challenge of CHALLENGES in one deck.
proc botari::ring_bench::job {tag corner header netlist sigma sample_time challenges args} {
    variable rings
    variable noise_seed
    set options [dict create -active $rings -stop 1 -reset {} -noise_seed $noise_seed -controller 0 \
        -previous {a 0 b 0} -supply {} -ripple {}]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown ring job option $key (the options are [join [dict keys $options] {, }])"
        }
        dict set options $key $value
    }
    set active  [dict get $options -active]
    set timing  [cycle [dict get $options -reset]]
    set vdd     [dict get $corner vdd]
    set supply  [dict get $options -supply]
    set ripple  [dict get $options -ripple]

    # A supply other than the corner's is written into every level of
    # the circuit, and the stop rule and control lines take their levels
    # from it too.
    if {$supply ne ""} {
        if {[dict get $options -controller]} {
            error "brctl's bridges take the corner's supply, so a ring job with brctl keeps it"
        }
        set vdd [botari::noise::checked_positive $supply "ring supply"]
    }
    set circuit [circuit $netlist $vdd $sigma $active $timing [dict get $options -controller]]
    if {$supply ne ""} {
        set circuit [lmap line $circuit {string map [list "{vdd}" [format %.6g $vdd]] $line}]
    }
    if {[llength $ripple]} {
        set line [lsearch -exact $circuit "Vdd vdd 0 {vdd}"]
        if {$line < 0} {
            error "a ripple rides on the corner's own supply source"
        }
        lset circuit $line "Vdd vdd 0 [ripple_source $vdd $ripple [ripple_delay $ripple $timing 0]]"
    }
    dict set corner vdd $vdd
    set job [dict create tag $tag corner $corner circuit $circuit \
        control [control $challenges [dict get $options -noise_seed] $vdd $sample_time $active $timing \
            [dict get $options -stop] [dict get $options -controller] [dict get $options -previous] $ripple] \
        results {}]
    dict set job active $active
    dict set job stop [dict get $options -stop]
    dict set job controller [dict get $options -controller]
    dict set job previous [dict get $options -previous]
    dict set job timing $timing
    dict set job challenges $challenges
    return [botari::bench::source_of $job $header]
}

# ---- waveforms ---------------------------------------------------

# wrdata table with one time column and a header line of vector names
proc botari::ring_bench::read_waveform {path} {
    if {![file isfile $path]} {
        error "waveform [file tail $path] is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines [split [string trim $text] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "waveform [file tail $path] has no header line of vector names"
    }
    set width [llength $names]
    set rows  {}
    set count 1
    foreach line [lrange $lines 1 end] {
        incr count
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $width} {
            error "waveform [file tail $path] line $count has [llength $row] values, not $width"
        }
        # string is double takes nan and inf, which would compare false
        # with every level and read as a low node
        foreach value $row {
            if {![string is double -strict $value] || ![regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $value]} {
                error "waveform [file tail $path] line $count holds '$value'"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "waveform [file tail $path] holds fewer than two time points"
    }
    return [dict create names [lmap name $names {string tolower $name}] rows $rows]
}

proc botari::ring_bench::columns {waveform vectors} {
    set names [dict get $waveform names]
    set result {}
    foreach vector $vectors {
        set index [lsearch -exact $names [string tolower $vector]]
        if {$index < 0} {
            error "waveform has no vector $vector"
        }
        lappend result $index
    }
    return $result
}

# 1 when every node of every ring is within RAIL of a rail and
# alternates around its ring
proc botari::ring_bench::valid {row ring_columns vdd} {
    variable rail
    set low  [expr {$rail * $vdd}]
    set high [expr {(1.0 - $rail) * $vdd}]
    foreach indices $ring_columns {
        set levels {}
        foreach index $indices {
            set value [lindex $row $index]
            if {$value > $high} {
                lappend levels 1
            } elseif {$value < $low} {
                lappend levels 0
            } else {
                return 0
            }
        }
        set count [llength $levels]
        for {set stage 0} {$stage < $count} {incr stage} {
            if {[lindex $levels $stage] == [lindex $levels [expr {($stage + 1) % $count}]]} {
                return 0
            }
        }
    }
    return 1
}

# The stop rule on a waveform: the first time point at which every ring
# of RINGS has been valid for HOLD, where the valid state began at least
# HOLD before LIMIT. Empty when there is none.
proc botari::ring_bench::stop_time {waveform rings vdd limit} {
    variable hold
    set columns [ring_columns $waveform $rings]
    set since {}
    foreach row [dict get $waveform rows] {
        set time [lindex $row 0]
        if {![valid $row $columns $vdd]} {
            set since {}
            continue
        }
        if {$since eq ""} {
            set since $time
        }
        if {$since + $hold > $limit} {
            return {}
        }
        # 1 fs of slack, because 14.5 and 15.5 ns differ by a hair
        # less than 1 ns in binary
        if {$time - $since >= $hold - 1e-15} {
            return $time
        }
    }
    return {}
}

# Start of the valid state that holds at the last time point, or empty
proc botari::ring_bench::valid_since {waveform rings vdd} {
    set columns [ring_columns $waveform $rings]
    set since {}
    foreach row [dict get $waveform rows] {
        if {[valid $row $columns $vdd]} {
            if {$since eq ""} {
                set since [lindex $row 0]
            }
        } else {
            set since {}
        }
    }
    return $since
}

# v(NODE) of every ring node of RING
proc botari::ring_bench::vectors {ring} {
    return [lmap node [nodes $ring] {string cat v( $node )}]
}

proc botari::ring_bench::ring_columns {waveform rings} {
    set result {}
    foreach ring $rings {
        lappend result [columns $waveform [vectors $ring]]
    }
    return $result
}

# Rows of the waveform up to and including time UNTIL
proc botari::ring_bench::truncated {waveform until} {
    set rows {}
    foreach row [dict get $waveform rows] {
        if {[lindex $row 0] > $until} {
            break
        }
        lappend rows $row
    }
    dict set waveform rows $rows
    return $waveform
}

# Response, settled flag and settle time of RING. The settle time is the
# last crossing of half the supply on any ring node after release, in
# ps from release. A run that stopped early is settled; a full-length
# run is settled when the response node does not cross inside the window
# as brctl sees it through its ADC bridge, from LIMIT to SEEN_CLOSE.
proc botari::ring_bench::outcome {waveform ring vdd timing stopped} {
    set half    [expr {$vdd / 2.0}]
    set release [dict get $timing release]
    set from    [dict get $timing limit]
    set to      [dict get $timing seen_close]
    set nodes   [columns $waveform [vectors $ring]]
    set resp    [lindex [columns $waveform [list v(resp$ring)]] 0]
    set rows    [dict get $waveform rows]

    set last     {}
    set previous {}
    set crossed  0
    foreach row $rows {
        set time [lindex $row 0]
        set above [lmap index $nodes {expr {[lindex $row $index] > $half}}]
        set output [expr {[lindex $row $resp] > $half}]
        if {$previous ne ""} {
            lassign $previous was_above was_output
            if {$time > $release && $above ne $was_above} {
                set last $time
            }
            if {$time > $from && $time <= $to && $output != $was_output} {
                set crossed 1
            }
        }
        set previous [list $above $output]
    }
    set final [lindex $rows end]
    set settle_ps [expr {$last eq "" ? 0 : round(($last - $release) * 1e12)}]
    return [dict create response [expr {[lindex $final $resp] > $half}] \
        settled [expr {$stopped ? 1 : !$crossed}] settle_ps $settle_ps end [lindex $final 0]]
}

# last time point at or before TIME, empty when there is none
proc botari::ring_bench::row_before {waveform time} {
    return [lindex [dict get [truncated $waveform $time] rows] end]
}

# The ring must sit in the latched state that it starts from just
# before reset is asserted.
proc botari::ring_bench::check_start {waveform ring vdd timing previous where} {
    set row [row_before $waveform [expr {[dict get $timing start] - 50e-12}]]
    if {$row eq "" || ![valid $row [list [columns $waveform [vectors $ring]]] $vdd]} {
        error "$where: ring $ring is not in a latched state before reset"
    }
    set level [lindex $row [lindex [columns $waveform [list v(x$ring.ring0)]] 0]]
    if {($level > $vdd / 2.0) != $previous} {
        error "$where: ring $ring starts from response [expr {!$previous}], not $previous"
    }
}

# ---- results -----------------------------------------------------

# How each transient of a finished job ended, from its log: a dict of
# challenge index -> stopped or full. ngspice goes on after a failed
# tran, so an error line or a missing marker fails the run with the
# challenge named.
proc botari::ring_bench::endings {log challenges} {
    if {![file isfile $log]} {
        error "log [file tail $log] is missing"
    }
    set indices [lmap item $challenges {lindex $item 0}]
    set endings [dict create]
    set current {}
    foreach line [split [botari::ngspice::read_text $log] \n] {
        if {[regexp {^botari: challenge (\d+)$} [string trim $line] -> index]} {
            if {$index ni $indices || [dict exists $endings $index]} {
                error "log [file tail $log] names challenge $index out of turn"
            }
            set current $index
            dict set endings $index full
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {[regexp {condition met: stop} $line]} {
            dict set endings $current stopped
        }
        foreach pattern $botari::ngspice::faults {
            if {[regexp -- $pattern $line]} {
                error "challenge $current failed: [string trim $line] (log $log)"
            }
        }
    }
    foreach index $indices {
        if {![dict exists $endings $index]} {
            error "challenge $index never ran (log $log)"
        }
    }
    return $endings
}

# Outcomes of one finished job: a dict of ring -> list of outcome dicts in
# challenge order, and the run's counts. Every run must end where the
# stop rule applied here to its waveform ends it, within AGREE: the
# monitor credits half of the step in which the state turns valid, so
# it may stop one step early. The log must say the same.
proc botari::ring_bench::outcomes {job result} {
    variable agree
    variable hold
    set vdd      [dict get $job corner vdd]
    set timing   [dict get $job timing]
    set active   [dict get $job active]
    set end      [dict get $timing end]
    set limit    [dict get $timing limit]
    set folder   [dict get $result folder]
    set previous [dict get $job previous]
    set endings  [endings [file join $folder run.log] [dict get $job challenges]]

    set outcomes [dict create]
    set full 0
    set simulated 0.0
    set points 0
    set ended {}
    foreach item [dict get $job challenges] {
        set index [lindex $item 0]
        set where "challenge $index in $folder"
        set waveform [read_waveform [file join $folder challenge$index.dat]]
        set last [lindex [dict get $waveform rows] end 0]
        set stopped [expr {$last < $end - 1e-12}]
        set simulated [expr {$simulated + $last}]
        incr points [llength [dict get $waveform rows]]
        if {$stopped != ([dict get $endings $index] eq "stopped")} {
            error "$where: the waveform ends at [format %.4g [expr {$last * 1e9}]] ns, but the log says the\
                transient [expr {$stopped ? "ran full length" : "stopped"}]"
        }
        lappend ended [list $index [dict get $endings $index] [format %.4f [expr {$last * 1e9}]] \
            [llength [dict get $waveform rows]]]
        if {!$stopped} {
            incr full
        }
        set rule [expr {[dict get $job stop] ? [stop_time $waveform $active $vdd $limit] : ""}]
        if {$rule ne "" && $rule < $last - $agree} {
            error "$where: the run went on to [format %.4g [expr {$last * 1e9}]] ns although the stop rule holds at\
                [format %.4g [expr {$rule * 1e9}]] ns"
        }
        if {$stopped} {
            set since [valid_since $waveform $active $vdd]
            if {$since eq "" || abs($last - $since - $hold) > $agree || $since + $hold > $limit + $agree} {
                error "$where: the run stopped at [format %.4g [expr {$last * 1e9}]] ns, where the rings have not\
                    been valid for [format %.3g [expr {$hold * 1e9}]] ns before the limit"
            }
        }
        if {[dict get $job controller]} {
            check_challenge $waveform [lindex $item 1] $vdd $timing $where
        }
        foreach ring $active {
            check_start $waveform $ring $vdd $timing [dict get $previous $ring] $where
            set outcome [outcome $waveform $ring $vdd $timing $stopped]
            if {[dict get $job controller]} {
                dict set outcome monitor [monitor_flag $waveform $ring $vdd $stopped $where]
            }
            dict lappend outcomes $ring $outcome
        }
    }
    return [dict create outcomes $outcomes full_length_runs $full endings $ended \
        transients [llength [dict get $job challenges]] sim_ns [expr {$simulated * 1e9}] time_points $points \
        core_seconds [dict get $result core_seconds]]
}

# The known-answer cycles need no ring, so they run in a deck of brctl,
# its bridges and the reference source alone, with the response inputs
# tied low.
proc botari::ring_bench::reference_job {tag corner header} {
    set vdd    [dict get $corner vdd]
    set timing [cycle]
    set circuit [list {*}[botari::controller::lines $vdd] "Vrespa respa 0 0" "Vrespb respb 0 0"]
    set control [list "set wr_singlescale" "set wr_vecnames" "set xtrtol=7" \
        {*}[botari::controller::reference_lines $vdd [dict get $timing start]]]
    set job [dict create tag $tag corner $corner circuit $circuit control $control results {} timing $timing]
    return [botari::bench::source_of $job $header]
}

proc botari::ring_bench::references {job result} {
    return [botari::controller::reference_results \
        [read_waveform [file join [dict get $result folder] reference.dat]] \
        [dict get $job corner vdd] [dict get $job timing start]]
}

# brctl in the loop: the known-answer cycles in a deck of their own,
# then every challenge as a successive transient of one circuit, which
# ngspice expands once. Botari's own d_cosim shim reports every output
# of brctl at the first step of each transient, so each transient sees
# its own challenge.
proc botari::ring_bench::controlled {tag corner header netlist sigma sample_time items} {
    set job     [reference_job $tag-reference $corner $header]
    set result  [botari::ngspice::run $job]
    set known   [references $job $result]
    set job     [job $tag $corner $header $netlist $sigma $sample_time $items -controller 1]
    set counts  [outcomes $job [botari::ngspice::run $job]]
    dict set counts references $known
    dict set counts reference_core_seconds [dict get $result core_seconds]
    dict set counts core_seconds [expr {[dict get $counts core_seconds] + [dict get $result core_seconds]}]
    return $counts
}

# brctl must apply the challenge of the run before reset is asserted
proc botari::ring_bench::check_challenge {waveform bits vdd timing where} {
    set row [row_before $waveform [expr {[dict get $timing start] - 50e-12}]]
    if {$row eq ""} {
        error "$where: the waveform has no time point before reset"
    }
    set stage 0
    foreach bit $bits {
        set level [lindex $row [lindex [columns $waveform [list v(c$stage)]] 0]]
        if {($level > $vdd / 2.0) != $bit} {
            error "$where: brctl applied c$stage = [expr {!$bit}], where the challenge list has $bit"
        }
        incr stage
    }
}

# The monitor's flag: the one it must give a node with no further
# transition when the run stopped early, else brctl's flag at the end
proc botari::ring_bench::monitor_flag {waveform ring vdd stopped where} {
    if {$stopped} {
        return 1
    }
    set final [lindex [dict get $waveform rows] end]
    lassign [columns $waveform [list v(settled_$ring) v(valid)]] flag valid
    if {[lindex $final $valid] < $vdd / 2.0} {
        error "$where: brctl gave no valid flags at the end of the cycle"
    }
    return [expr {[lindex $final $flag] > $vdd / 2.0}]
}

# HD between rings a and b, weight and settled share of both, in percent.
# With the monitor's flags, settled_pct counts responses that the monitor
# flags settled and the waveform confirms, and is 0 when any flag or
# known-answer reference disagrees with its waveform.
proc botari::ring_bench::figures {outcomes {references {}}} {
    set first  [dict get $outcomes a]
    set second [dict get $outcomes b]
    if {[llength $first] != [llength $second] || ![llength $first]} {
        error "rings a and b have [llength $first] and [llength $second] responses"
    }
    set distance 0
    set ones     0
    set settled  0
    foreach one $first other $second {
        incr distance [expr {[dict get $one response] != [dict get $other response]}]
        foreach outcome [list $one $other] {
            incr ones    [dict get $outcome response]
            incr settled [dict get $outcome settled]
        }
    }
    set count [llength $first]
    set figures [dict create \
        inter_hd_pct         [expr {100.0 * $distance / $count}] \
        hw_pct               [expr {100.0 * $ones / (2 * $count)}] \
        waveform_settled_pct [expr {100.0 * $settled / (2 * $count)}]]
    if {![dict exists $one monitor]} {
        return $figures
    }

    # monitor flags against their waveforms
    if {[llength $references] != 3} {
        error "the monitor's figures need the three known-answer references, not [llength $references]"
    }
    set agrees    1
    set confirmed 0
    foreach outcome [concat $first $second $references] {
        if {[dict get $outcome monitor] != [dict get $outcome settled]} {
            set agrees 0
        }
    }
    foreach outcome [concat $first $second] {
        incr confirmed [expr {[dict get $outcome monitor] && [dict get $outcome settled]}]
    }
    dict set figures monitor_agrees $agrees
    dict set figures settled_pct [expr {$agrees ? 100.0 * $confirmed / (2 * $count) : 0.0}]
    return $figures
}

# the longest settle time of any ring, in ps
proc botari::ring_bench::longest_settle_ps {outcomes} {
    set longest 0
    dict for {ring list} $outcomes {
        foreach outcome $list {
            set longest [expr {max($longest, [dict get $outcome settle_ps])}]
        }
    }
    return $longest
}

# the cases where a flag and its waveform disagree, for the log
proc botari::ring_bench::disagreements {outcomes references} {
    set lines {}
    foreach ring [lsort [dict keys $outcomes]] {
        set challenge 0
        foreach outcome [dict get $outcomes $ring] {
            if {[dict get $outcome monitor] != [dict get $outcome settled]} {
                lappend lines "monitor disagrees: ring $ring challenge $challenge, flag [dict get $outcome monitor],\
                    waveform [dict get $outcome settled], settle time [dict get $outcome settle_ps] ps"
            }
            incr challenge
        }
    }
    set cycle 1
    foreach reference $references {
        if {[dict get $reference monitor] != [dict get $reference settled]} {
            lappend lines "monitor disagrees: known-answer cycle $cycle, flag [dict get $reference monitor],\
                waveform [dict get $reference settled]"
        }
        incr cycle
    }
    return $lines
}

proc botari::ring_bench::write_responses {path corner sample outcomes references noise_seed condition} {
    variable header
    set lines [list [join $header ,]]
    foreach ring [lsort [dict keys $outcomes]] {
        set challenge 0
        foreach outcome [dict get $outcomes $ring] {
            lappend lines [join [list $corner $sample [string toupper $ring] $challenge $noise_seed $condition \
                [dict get $outcome response] [dict get $outcome settled] [dict get $outcome settle_ps] \
                [dict get $outcome monitor]] ,]
            incr challenge
        }
    }
    set cycle 0
    foreach reference $references {
        lappend lines [join [list $corner $sample R $cycle $noise_seed reference [dict get $reference response] \
            [dict get $reference settled] [dict get $reference settle_ps] [dict get $reference monitor]] ,]
        incr cycle
    }
    botari::ngspice::write_lines $path $lines
}

# how each transient ended: challenge, stopped or full, end in ns and time points
proc botari::ring_bench::write_endings {path endings} {
    set lines [list challenge,ending,end_ns,time_points]
    foreach ending $endings {
        lappend lines [join $ending ,]
    }
    botari::ngspice::write_lines $path $lines
}

# ---- sign-off command bench --------------------------------------

proc botari::ring_bench::noise_of {corner_name} {
    set path  [botari::default_path botari/noise.table]
    set table [botari::noise::load $path]
    if {![dict exists $table corners $corner_name]} {
        error "noise table $path has no corner $corner_name"
    }
    set sigma [expr {[dict get $table corners $corner_name sigma_na] * 1e-9}]
    return [list $sigma [expr {[dict get $table sample_ps] * 1e-12}]]
}

# The settings of a ring command bench under the sign-off tool: a dict
# of corner, header, netlist, sigma, sample_time and items, every
# challenge with its index.
proc botari::ring_bench::signoff_setup {bench} {
    global env
    botari::bench::settings $bench SIGNOFF_SEED
    if {![string is integer -strict $env(SIGNOFF_SEED)]} {
        error "SIGNOFF_SEED is '$env(SIGNOFF_SEED)', not a whole number"
    }
    botari::netlist::check $env(SIGNOFF_NETLIST) brring8 $botari::ring::ports

    # The sign-off tool runs samples side by side, so the decks of one
    # sample run one after another.
    botari::ngspice::configure -base [file join $env(SIGNOFF_DIR) botari] -limit 1
    lassign [noise_of $env(SIGNOFF_CORNER)] sigma sample_time
    set items {}
    foreach bits [challenges] {
        lappend items [list [llength $items] $bits]
    }
    return [dict create sigma $sigma sample_time $sample_time items $items \
        corner [dict create name $env(SIGNOFF_CORNER) vdd $env(SIGNOFF_VDD) temp $env(SIGNOFF_TEMP)] \
        header [dict create file [file normalize $env(SIGNOFF_HEADER)]] \
        netlist [file normalize $env(SIGNOFF_NETLIST)]]
}

proc botari::ring_bench::command {} {
    global env
    variable noise_seed
    set setup  [signoff_setup ring]
    set corner [dict get $setup corner]
    set counts [controlled ring $corner [dict get $setup header] [dict get $setup netlist] \
        [dict get $setup sigma] [dict get $setup sample_time] [dict get $setup items]]

    write_responses [file join $env(SIGNOFF_DIR) responses.csv] $env(SIGNOFF_CORNER) $env(SIGNOFF_SEED) \
        [dict get $counts outcomes] [dict get $counts references] $noise_seed nominal
    write_endings [file join $env(SIGNOFF_DIR) transients.csv] [dict get $counts endings]
    set figures [figures [dict get $counts outcomes] [dict get $counts references]]
    foreach line [disagreements [dict get $counts outcomes] [dict get $counts references]] {
        puts $line
    }
    dict set figures settle_max_ns [expr {[longest_settle_ps [dict get $counts outcomes]] / 1000.0}]
    dict set figures early_stop_pct [expr {100.0 * ([dict get $counts transients] - [dict get $counts full_length_runs]) \
        / [dict get $counts transients]}]
    foreach name {core_seconds reference_core_seconds sim_ns time_points full_length_runs transients} {
        dict set figures $name [dict get $counts $name]
    }
    foreach name {inter_hd_pct hw_pct settled_pct monitor_agrees waveform_settled_pct settle_max_ns early_stop_pct \
            core_seconds reference_core_seconds sim_ns time_points full_length_runs transients} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}
