# ------------------------------------------------------------------
# counter.tcl   independent recount of ring and ring_noise figures
# ------------------------------------------------------------------

package require Tcl 8.6
package require json
package require csv

namespace eval counter {
    variable header     corner,sample,ring,challenge,noise_seed,condition,response,settled,settle_ps,monitor
    variable rings      {A B}
    variable challenges 16
    variable condition  nominal
    variable noise_seed 1
    variable figures    {inter_hd_pct hw_pct waveform_settled_pct settled_pct monitor_agrees}
    variable spec_items {inter_hd hamming_weight settled monitor_agrees}

    # monitor_agrees is not a mean, so its values.csv row is left unread.
    variable rows {inter_hd inter_hd_pct hamming_weight hw_pct settled settled_pct}

    # known-answer cycles
    variable reference         R
    variable reference_label   reference
    variable reference_settled {1 0 0}

    # A printed figure must agree within its %.6g rounding. values.csv
    # may round its means, so a mean agrees within 5e-4 plus 1e-6 of
    # its size.
    variable printed_relative 1e-5
    variable listed_absolute  5e-4
    variable listed_relative  1e-6
    variable pairs_least      40
    variable pairs_greatest   60

    # ring_noise bench
    variable noise_header     corner,sample,ring,challenge,noise_seed,condition,response,settled,settle_ps
    variable noise_runs       {nominal 1 nominal 2 nominal 3 nominal 4 nominal 5 ripple 1 drop 1}
    variable noise_seeds      {1 2 3 4 5}
    variable noise_rows       {intra_noise intra_ripple intra_noise_max intra_drop_settled}

    # report.json lists binding rows alone, not the two stretch rows
    variable noise_items      {intra_noise intra_ripple}
    variable noise_means      {intra_noise intra_noise_pct intra_ripple intra_ripple_pct intra_drop_settled intra_drop_settled_pct}
    variable noise_each       {intra_noise_max intra_noise_max_pct}
    variable noise_percent    {intra_noise_pct intra_noise_max_pct intra_ripple_pct intra_drop_settled_pct}

    # latch-time classes by the seed-1 settle time: name, limit in ps and
    # whether the class holds times at most or above the limit
    variable latch_classes {
        within_2ns   2000  at_most
        within_10ns  10000 at_most
        after_25ns   25000 above
    }

    variable problems {}
}

# ---- checks ------------------------------------------------------

# Plain decimal only, because Tcl reads 010 as octal 8.
proc counter::whole {value least greatest what} {
    if {![regexp {^(0|[1-9][0-9]{0,11})$} $value]} {
        error "$what '$value' is not a whole number"
    }
    if {$value < $least || $value > $greatest} {
        error "$what $value lies outside $least to $greatest"
    }
    return $value
}

proc counter::bit {value what} {
    if {$value ni {0 1}} {
        error "$what '$value' is not 0 or 1"
    }
    return $value
}

# Decimal numbers only, so inf, nan and 0x10 do not pass.
proc counter::number {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$what '$value' is not a number"
    }
    scan $value %g number
    return $number
}

# Relative to the larger magnitude, so the order of the two never matters.
proc counter::agrees {first second relative {absolute 0.0}} {
    set limit [expr {$absolute + $relative * max(abs($first), abs($second))}]
    return [expr {abs($first - $second) <= $limit}]
}

proc counter::range {values} {
    set least    [lindex $values 0]
    set greatest [lindex $values 0]
    foreach value $values {
        if {$value < $least} {
            set least $value
        }
        if {$value > $greatest} {
            set greatest $value
        }
    }
    return [list $least $greatest]
}

proc counter::mean {values} {
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    return [expr {$total / [llength $values]}]
}

proc counter::shown {value} {
    set text [format %.4f $value]
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

proc counter::quantity {count noun} {
    return [expr {$count == 1 ? "1 $noun" : "$count ${noun}s"}]
}

# spans {0 1 2 3 7 9 10} -> "0 to 3, 7, 9, 10"
proc counter::spans {numbers} {
    if {![llength $numbers]} {
        return none
    }
    set parts {}
    set first [lindex $numbers 0]
    set last  $first
    foreach number [list {*}[lrange $numbers 1 end] {}] {
        if {$number ne "" && $number == $last + 1} {
            set last $number
            continue
        }
        if {$last == $first} {
            lappend parts $first
        } elseif {$last == $first + 1} {
            lappend parts $first $last
        } else {
            lappend parts "$first to $last"
        }
        set first $number
        set last  $number
    }
    return [join $parts {, }]
}

proc counter::problem {message} {
    variable problems
    lappend problems $message
}

# ---- files -------------------------------------------------------

proc counter::read_lines {path} {
    if {![file isfile $path]} {
        error "[file tail $path] is missing"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    return $lines
}

# csv_rows PATH HEADER -> list of {line_number fields}
#
# The header must match exactly, and every row must hold as many fields.
proc counter::csv_rows {path header} {
    set lines [read_lines $path]
    if {![llength $lines]} {
        error "responses.csv is empty"
    }
    if {[lindex $lines 0] ne $header} {
        error "responses.csv has the header '[lindex $lines 0]', not '$header'"
    }
    set width  [llength [split $header ,]]
    set rows   {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {$line eq ""} {
            error "responses.csv line $number is garbled: the line is blank"
        }
        if {[llength $fields] != $width} {
            error "responses.csv line $number is garbled: [llength $fields] fields, not $width"
        }
        lappend rows [list $number $fields]
    }
    return $rows
}

# read_responses PATH CORNER SAMPLE -> dict of ring -> {responses settled monitor settle_ps}
#
# Every row is checked, whatever its condition and seed. Only the
# nominal rows at seed 1 of rings A and B are counted, and each ring
# must have exactly one of those for every challenge. Ring R must have
# exactly one reference row for each known-answer cycle.
proc counter::read_responses {path corner sample} {
    variable header
    variable rings
    variable challenges
    variable condition
    variable noise_seed
    variable reference
    variable reference_label
    variable reference_settled
    set cycles [llength $reference_settled]

    # rows
    set seen [dict create]
    set kept [dict create]
    foreach row [csv_rows $path $header] {
        lassign $row number fields
        lassign $fields row_corner row_sample ring challenge row_seed row_condition response settled settle_ps monitor
        if {[catch {
            if {$row_corner ne $corner} {
                error "corner '$row_corner' is not the folder's corner $corner"
            }
            if {[whole $row_sample 0 999999 sample] != $sample} {
                error "sample $row_sample is not the folder's sample $sample"
            }
            if {$ring ni [list {*}$rings $reference]} {
                error "ring '$ring' is not one of [join [list {*}$rings $reference] {, }]"
            }
            if {$ring eq $reference} {
                whole $challenge 0 [expr {$cycles - 1}] "reference cycle"
            } else {
                whole $challenge 0 [expr {$challenges - 1}] challenge
            }
            whole $row_seed 0 999999999 "noise seed"
            if {![regexp {^[a-z][a-z0-9_]*$} $row_condition]} {
                error "condition '$row_condition' is not a word"
            }
            bit $response response
            bit $settled settled
            whole $settle_ps 0 999999999999 settle_ps
            bit $monitor monitor

            # reference rows
            if {$ring ne $reference && $row_condition eq $reference_label} {
                error "ring $ring has condition $reference_label, which only ring $reference may have"
            }
            if {$ring eq $reference} {
                if {$row_condition ne $reference_label} {
                    error "ring $reference has condition '$row_condition', not $reference_label"
                }
                if {$row_seed != $noise_seed} {
                    error "ring $reference has noise seed $row_seed, not the run's $noise_seed"
                }
                set built [lindex $reference_settled $challenge]
                if {$settled != $built} {
                    error "reference cycle $challenge has settled $settled, but the bench builds it as $built"
                }
            }
        } message]} {
            error "responses.csv line $number is garbled: $message"
        }

        set key [list $corner $row_sample $ring $challenge $row_seed $row_condition]
        if {[dict exists $seen $key]} {
            error "responses.csv line $number duplicates line [dict get $seen $key]\
                (ring $ring, challenge $challenge, noise seed $row_seed, $row_condition)"
        }
        dict set seen $key $number
        if {$ring eq $reference || ($row_condition eq $condition && $row_seed == $noise_seed)} {
            dict set kept $ring $challenge [list $response $settled $monitor $settle_ps]
        }
    }

    # missing rows
    set found [dict create]
    foreach ring [list {*}$rings $reference] {
        if {$ring eq $reference} {
            lassign [list $cycles $reference_label cycle] count label unit
        } else {
            lassign [list $challenges $condition challenge] count label unit
        }
        set responses {}
        set settles   {}
        set monitors  {}
        set times     {}
        set missing   {}
        for {set challenge 0} {$challenge < $count} {incr challenge} {
            if {![dict exists $kept $ring $challenge]} {
                lappend missing $challenge
                continue
            }
            lassign [dict get $kept $ring $challenge] response settled monitor settle_ps
            lappend responses $response
            lappend settles   $settled
            lappend monitors  $monitor
            lappend times     $settle_ps
        }
        if {[llength $missing]} {
            error "responses.csv is missing ring $ring rows ($label, noise seed $noise_seed)\
                for $unit [join $missing {, }]"
        }
        dict set found $ring [dict create responses $responses settled $settles monitor $monitors \
            settle_ps $times]
    }
    return $found
}

# read_noise PATH CORNER SAMPLE -> dict of condition -> noise seed -> ring -> {responses settled settle_ps}
#
# Rows may come in any order. Each ring must have exactly one row for
# every challenge at each condition and noise seed of the bench.
proc counter::read_noise {path corner sample} {
    variable noise_header
    variable noise_runs
    variable rings
    variable challenges
    set seeds [dict create]
    foreach {condition noise_seed} $noise_runs {
        dict lappend seeds $condition $noise_seed
    }

    # rows
    set seen [dict create]
    set kept [dict create]
    foreach row [csv_rows $path $noise_header] {
        lassign $row number fields
        lassign $fields row_corner row_sample ring challenge row_seed row_condition response settled settle_ps
        if {[catch {
            if {$row_corner ne $corner} {
                error "corner '$row_corner' is not the folder's corner $corner"
            }
            if {[whole $row_sample 0 999999 sample] != $sample} {
                error "sample $row_sample is not the folder's sample $sample"
            }
            if {$ring ni $rings} {
                error "ring '$ring' is not one of [join $rings {, }]"
            }
            whole $challenge 0 [expr {$challenges - 1}] challenge
            if {![dict exists $seeds $row_condition]} {
                error "condition '$row_condition' is not one of [join [dict keys $seeds] {, }]"
            }
            whole $row_seed 0 999999999 "noise seed"
            if {$row_seed ni [dict get $seeds $row_condition]} {
                error "$row_condition has no noise seed $row_seed, only [spans [dict get $seeds $row_condition]]"
            }
            bit $response response
            bit $settled settled
            whole $settle_ps 0 999999999999 settle_ps
        } message]} {
            error "responses.csv line $number is garbled: $message"
        }

        set key [list $ring $challenge $row_seed $row_condition]
        if {[dict exists $seen $key]} {
            error "responses.csv line $number duplicates line [dict get $seen $key]\
                (ring $ring, challenge $challenge, noise seed $row_seed, $row_condition)"
        }
        dict set seen $key $number
        dict set kept $row_condition $row_seed $ring $challenge [list $response $settled $settle_ps]
    }

    # missing rows
    set found   [dict create]
    set missing {}
    foreach {condition noise_seed} $noise_runs {
        foreach ring $rings {
            set responses {}
            set settles   {}
            set times     {}
            set absent    {}
            for {set challenge 0} {$challenge < $challenges} {incr challenge} {
                if {![dict exists $kept $condition $noise_seed $ring $challenge]} {
                    lappend absent $challenge
                    continue
                }
                lassign [dict get $kept $condition $noise_seed $ring $challenge] response settled settle_ps
                lappend responses $response
                lappend settles   $settled
                lappend times     $settle_ps
            }
            if {[llength $absent]} {
                set unit [expr {[llength $absent] == 1 ? "challenge" : "challenges"}]
                lappend missing "ring $ring rows ($condition, noise seed $noise_seed) for $unit [spans $absent]"
            }
            dict set found $condition $noise_seed $ring \
                [dict create responses $responses settled $settles settle_ps $times]
        }
    }
    if {[llength $missing]} {
        error "responses.csv is missing [join $missing {; }]"
    }
    return $found
}

# read_log PATH -> dict of figure -> value
#
# A line that starts as NAME = is a figure line, and its value must
# parse. Other lines are the bench's own chatter.
proc counter::read_log {path} {
    set found  [dict create]
    set number 0
    foreach line [read_lines $path] {
        incr number
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=(.*)$} $line -> name text]} {
            continue
        }
        set text [string trim $text]
        if {[catch {number $text $name} value]} {
            error "command.log line $number: $value"
        }
        if {[dict exists $found $name] && [dict get $found $name] != $value} {
            error "command.log line $number prints $name again as $text, after [dict get $found $name]"
        }
        dict set found $name $value
    }
    return $found
}

# read_values PATH MEANS ?EACH? -> dict of row -> corner -> entries
#
# MEANS are rows given as a mean over the samples, and their entry is
# {value samples}. EACH are rows held on every sample, which the
# sign-off tool lists once a sample as CORNER sample N, and their entry
# is a list of {sample value line}. Rows of neither kind are skipped.
proc counter::read_values {path means {each {}}} {
    set lines [read_lines $path]
    set expected row,where,value,unit,netlist
    if {[lindex $lines 0] ne $expected} {
        error "values.csv has the header '[lindex $lines 0]', not '$expected'"
    }

    set found  [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            error "values.csv line $number is garbled"
        }
        lassign $fields row where value unit
        if {$row in $means} {
            if {![regexp {^([A-Za-z0-9_]+), mean of ([1-9][0-9]*) samples$} $where -> corner samples]} {
                error "values.csv line $number: $row at '$where' is not 'CORNER, mean of N samples'"
            }
        } elseif {$row in $each} {
            if {![regexp {^([A-Za-z0-9_]+) sample ([1-9][0-9]*)$} $where -> corner sample]} {
                error "values.csv line $number: $row at '$where' is not 'CORNER sample N'"
            }
        } else {
            continue
        }
        if {$unit ne "%"} {
            error "values.csv line $number: $row is in '$unit', not %"
        }
        if {[catch {number $value "$row value"} value]} {
            error "values.csv line $number: $value"
        }

        # A sample listed twice is left to the count, so the other rows
        # of the file are still checked.
        if {$row in $each} {
            set entries {}
            if {[dict exists $found $row $corner]} {
                set entries [dict get $found $row $corner]
            }
            lappend entries [list $sample $value $number]
            dict set found $row $corner $entries
            continue
        }
        if {[dict exists $found $row $corner]} {
            error "values.csv line $number: $row at $corner is listed twice"
        }
        dict set found $row $corner [list $value $samples]
    }
    return $found
}

# read_report PATH ITEMS -> dict of spec item name -> status
proc counter::read_report {path spec_items} {
    set text [join [read_lines $path] \n]
    if {[catch {json::json2dict $text} report]} {
        error "report.json is not readable JSON"
    }
    if {[catch {dict get $report checks spec items} items]} {
        error "report.json has no checks.spec.items"
    }

    set found [dict create]
    foreach item $items {
        if {[catch {dict get $item name} name] || [catch {dict get $item status} status]} {
            error "report.json has a spec item without a name or status"
        }
        if {[dict exists $found $name]} {
            error "report.json lists spec item $name twice"
        }
        dict set found $name $status
    }
    foreach name $spec_items {
        if {![dict exists $found $name]} {
            error "report.json has no spec item $name"
        }
    }
    return $found
}

# ---- figures -----------------------------------------------------

proc counter::hamming {first second} {
    if {[llength $first] != [llength $second]} {
        error "responses of [llength $first] and [llength $second] bits cannot be compared"
    }
    set distance 0
    foreach one $first two $second {
        if {$one != $two} {
            incr distance
        }
    }
    return $distance
}

proc counter::ones {bits} {
    set count 0
    foreach bit $bits {
        incr count $bit
    }
    return $count
}

# figures RINGS -> dict of figure -> value, for one run
#
# The monitor's settled count is taken only when its flag matches the
# waveform on every nominal and reference row. One mismatch zeroes
# settled_pct for the run.
proc counter::figures {rings} {
    variable reference
    set first  [dict get $rings A responses]
    set second [dict get $rings B responses]
    set bits   [llength $first]
    set total  [expr {2 * $bits}]
    set ones   [expr {[ones $first] + [ones $second]}]
    set held   [expr {[ones [dict get $rings A settled]] + [ones [dict get $rings B settled]]}]

    # settling monitor
    set agree     1
    set confirmed 0
    dict for {ring entry} $rings {
        foreach settled [dict get $entry settled] monitor [dict get $entry monitor] {
            if {$settled != $monitor} {
                set agree 0
            }
            if {$ring ne $reference && $settled && $monitor} {
                incr confirmed
            }
        }
    }

    return [dict create \
        inter_hd_pct         [expr {100.0 * [hamming $first $second] / $bits}] \
        hw_pct               [expr {100.0 * $ones / $total}] \
        waveform_settled_pct [expr {100.0 * $held / $total}] \
        settled_pct          [expr {$agree ? 100.0 * $confirmed / $total : 0.0}] \
        monitor_agrees       $agree]
}

# all_pairs INSTANCES -> mean inter-instance HD in %, Eq. 1 of Cui et al.
#
# 2 / (k (k - 1)) x sum over i < j of HD(Ri, Rj) / n x 100. The
# distances are summed as integers and divided once, so a mean of
# exactly 40 or 60 % is not pushed past its limit by rounding.
proc counter::all_pairs {instances} {
    set count [llength $instances]
    if {$count < 2} {
        error "all-pairs HD needs two instances or more, not $count"
    }
    set bits  [llength [lindex $instances 0]]
    set total 0
    for {set first 0} {$first < $count - 1} {incr first} {
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            incr total [hamming [lindex $instances $first] [lindex $instances $second]]
        }
    }
    return [expr {200.0 * $total / ($count * ($count - 1) * $bits)}]
}

# pair_flips BITS -> how many pairs of BITS differ
#
# A bit that is 1 in k of n responses differs in k (n - k) of their
# pairs, so the pairs are not walked one by one.
proc counter::pair_flips {bits} {
    set ones [ones $bits]
    return [expr {$ones * ([llength $bits] - $ones)}]
}

# noise_figures RESPONSES -> dict of figure -> value, for one ring_noise run
#
# RESPONSES is what read_noise returns. intra_drop_settled_pct is left
# out when no response settled in both the drop and the noise seed 1
# rows.
proc counter::noise_figures {responses} {
    variable rings
    variable noise_seeds
    variable latch_classes
    set seeds [llength $noise_seeds]
    set pairs [expr {$seeds * ($seeds - 1) / 2}]

    # five noise seeds
    set each {}
    foreach ring $rings {
        set columns [lmap noise_seed $noise_seeds {dict get $responses nominal $noise_seed $ring responses}]
        set bits    [llength [lindex $columns 0]]
        set flips   0
        for {set challenge 0} {$challenge < $bits} {incr challenge} {
            incr flips [pair_flips [lmap column $columns {lindex $column $challenge}]]
        }
        lappend each [expr {100.0 * $flips / ($pairs * $bits)}]
    }
    set figures [dict create \
        intra_noise_pct     [mean $each] \
        intra_noise_max_pct [lindex [range $each] 1]]

    # ripple and drop against noise seed 1
    set ripple  0
    set total   0
    set settled 0
    set flips   0
    foreach ring $rings {
        set nominal [dict get $responses nominal 1 $ring]
        set dropped [dict get $responses drop 1 $ring]
        incr ripple [hamming [dict get $nominal responses] [dict get $responses ripple 1 $ring responses]]
        incr total  [llength [dict get $nominal responses]]
        foreach one [dict get $nominal responses] one_settled [dict get $nominal settled] \
            two [dict get $dropped responses] two_settled [dict get $dropped settled] {
            if {$one_settled && $two_settled} {
                incr settled
                incr flips [expr {$one != $two}]
            }
        }
    }
    dict set figures intra_ripple_pct [expr {100.0 * $ripple / $total}]
    if {$settled} {
        dict set figures intra_drop_settled_pct [expr {100.0 * $flips / $settled}]
    }
    dict set figures drop_settled_responses $settled

    # latch-time classes
    foreach {name limit sense} $latch_classes {
        set count 0
        set flips 0
        foreach ring $rings {
            set times   [dict get $responses nominal 1 $ring settle_ps]
            set columns [lmap noise_seed $noise_seeds {dict get $responses nominal $noise_seed $ring responses}]
            for {set challenge 0} {$challenge < [llength $times]} {incr challenge} {
                set time   [lindex $times $challenge]
                set inside [expr {$sense eq "at_most" ? $time <= $limit : $time > $limit}]
                if {!$inside} {
                    continue
                }
                incr count
                incr flips [pair_flips [lmap column $columns {lindex $column $challenge}]]
            }
        }
        dict set figures responses_$name  $count
        dict set figures pair_flips_$name $flips
    }
    return $figures
}

# ---- runs --------------------------------------------------------

# run_folders FOLDER -> {dict of corner -> samples, entries that are not run folders}
proc counter::run_folders {folder} {
    set folders [dict create]
    set strays  {}
    foreach path [lsort [glob -nocomplain -directory $folder *]] {
        set tail [file tail $path]
        if {![file isdirectory $path] || ![regexp {^([A-Za-z0-9_]+)_sample_([1-9][0-9]{0,5})$} $tail -> corner sample]} {
            lappend strays $tail
            continue
        }
        dict lappend folders $corner $sample
    }
    return [list $folders $strays]
}

# check_run RUNDIR CORNER SAMPLE -> dict {figures instances settle_ps}, or an error
proc counter::check_run {rundir corner sample} {
    variable figures
    variable printed_relative
    set folder [file join $rundir spec ring ${corner}_sample_$sample]
    set name   spec/ring/${corner}_sample_$sample

    if {[catch {read_responses [file join $folder responses.csv] $corner $sample} rings]} {
        error "$name: $rings"
    }
    if {[catch {read_log [file join $folder command.log]} printed]} {
        error "$name: $printed"
    }

    set counted [figures $rings]
    set wrong   {}
    foreach figure $figures {
        if {![dict exists $printed $figure]} {
            lappend wrong "command.log does not print $figure"
            continue
        }
        set value [dict get $counted $figure]
        set shown [dict get $printed $figure]

        # A flag is printed whole, so it must match exactly.
        if {$figure eq "monitor_agrees"} {
            set same [expr {$value == $shown}]
        } else {
            set same [agrees $value $shown $printed_relative]
        }
        if {!$same} {
            lappend wrong "$figure is [shown $value] from responses.csv, but command.log prints [shown $shown]"
        }
    }
    if {[llength $wrong]} {
        error "$name: [join $wrong {; }]"
    }
    return [dict create figures $counted \
        instances [list [dict get $rings A responses] [dict get $rings B responses]] \
        settle_ps [list [dict get $rings A settle_ps] [dict get $rings B settle_ps]]]
}

# check_noise_run RUNDIR CORNER SAMPLE -> dict of figure -> value, or an error
#
# Percentages must agree within their printed rounding and counts
# exactly.
proc counter::check_noise_run {rundir corner sample} {
    variable noise_percent
    variable latch_classes
    variable printed_relative
    set folder [file join $rundir spec ring_noise ${corner}_sample_$sample]
    set name   spec/ring_noise/${corner}_sample_$sample

    if {[catch {read_noise [file join $folder responses.csv] $corner $sample} responses]} {
        error "$name: $responses"
    }
    if {[catch {read_log [file join $folder command.log]} printed]} {
        error "$name: $printed"
    }

    set counted [noise_figures $responses]
    set names   [list {*}$noise_percent drop_settled_responses]
    foreach {class limit sense} $latch_classes {
        lappend names responses_$class pair_flips_$class
    }

    # The bench stops on a run without a response settled at both
    # supplies, so neither drop figure is looked for in its log.
    set wrong {}
    if {![dict get $counted drop_settled_responses]} {
        lappend wrong "no response settled in both the drop and the nominal noise seed 1 rows, so intra_drop_settled_pct has no value"
        set names [lsearch -all -inline -not -regexp $names {^(intra_drop_settled_pct|drop_settled_responses)$}]
    }
    foreach figure $names {
        if {![dict exists $printed $figure]} {
            lappend wrong "command.log does not print $figure"
            continue
        }
        set value [dict get $counted $figure]
        set shown [dict get $printed $figure]
        if {$figure in $noise_percent} {
            set same [agrees $value $shown $printed_relative]
        } else {
            set same [expr {$value == $shown}]
        }
        if {!$same} {
            lappend wrong "$figure is [shown $value] from responses.csv, but command.log prints [shown $shown]"
        }
    }
    if {[llength $wrong]} {
        error "$name: [join $wrong {; }]"
    }
    return $counted
}

# Each mean row of ROWS (row -> figure) at CORNER against the mean of
# the figure over the COUNT runs found in FOLDER
proc counter::check_means {values rows corner count unread found listed folder} {
    variable listed_absolute
    variable listed_relative
    dict for {row figure} $rows {
        if {![dict exists $values $row $corner]} {
            if {$listed} {
                problem "values.csv has no $row row at $corner"
            }
            continue
        }
        lassign [dict get $values $row $corner] value stated
        if {$stated != $count} {
            problem "$corner: values.csv gives $row as a mean of $stated samples, but $folder holds [quantity $count {run folder}]"
            continue
        }
        if {$unread} {
            problem "$corner: $row in values.csv was not checked, because $unread of $count runs could not be read"
            continue
        }
        set counted [mean [dict get $found $figure]]
        if {![agrees $counted $value $listed_relative $listed_absolute]} {
            problem "$corner: values.csv gives $row as [shown $value] %, but the $count runs give a mean $figure of [shown $counted] %"
        }
    }
}

# ---- count -------------------------------------------------------

# count RUNDIR -> dict {runs corners problems}
#
# Every check runs that can, and each failure is kept as one problem.
# A check that cannot run for want of an earlier file is a problem too.
proc counter::count {rundir} {
    variable problems
    variable rows
    variable spec_items
    variable rings
    variable listed_absolute
    variable listed_relative
    variable pairs_least
    variable pairs_greatest
    set problems {}
    set summary  [dict create]

    if {![file isdirectory $rundir]} {
        problem "run folder $rundir does not exist"
        return [dict create runs 0 corners $summary problems $problems]
    }

    # report and values
    if {[catch {read_report [file join $rundir report.json] $spec_items} message]} {
        problem $message
    }
    set values [dict create]
    set listed 1
    if {[catch {read_values [file join $rundir spec values.csv] [dict keys $rows]} values]} {
        problem "spec/$values"
        set values [dict create]
        set listed 0
    }

    # run folders
    lassign [run_folders [file join $rundir spec ring]] folders strays
    foreach tail $strays {
        problem "spec/ring/$tail is not a CORNER_sample_N run folder"
    }
    if {![dict size $folders]} {
        problem "spec/ring holds no run folders"
    }

    # corners in values.csv order, then the rest
    set corners {}
    dict for {row figure} $rows {
        if {[dict exists $values $row]} {
            foreach corner [dict keys [dict get $values $row]] {
                if {$corner ni $corners} {
                    lappend corners $corner
                }
            }
        }
    }
    foreach corner [lsort [dict keys $folders]] {
        if {$corner ni $corners} {
            lappend corners $corner
        }
    }

    set runs    0
    set timings [dict create]
    foreach corner $corners {
        if {![dict exists $folders $corner]} {
            problem "$corner is listed in values.csv but has no run folders"
            continue
        }
        set samples [lsort -integer [dict get $folders $corner]]
        set count   [llength $samples]
        incr runs $count

        # sample numbering
        set expected {}
        for {set sample 1} {$sample <= $count} {incr sample} {
            lappend expected $sample
        }
        if {$samples ne $expected} {
            problem "$corner: run folders are samples [join $samples {, }], not 1 to $count"
        }

        # runs
        set found     [dict create]
        set instances {}
        set unread    0
        foreach sample $samples {
            if {[catch {check_run $rundir $corner $sample} run]} {
                problem $run
                incr unread
                continue
            }
            dict for {figure value} [dict get $run figures] {
                dict lappend found $figure $value
            }
            lappend instances {*}[dict get $run instances]

            # Settle times are in ps and differ between any two real
            # instances, so a ring that repeats all of them comes from a
            # run folder copied under another name.
            foreach ring $rings times [dict get $run settle_ps] {
                if {[dict exists $timings $times]} {
                    problem "spec/ring/${corner}_sample_$sample: ring $ring has the same\
                        [llength $times] settle times as [dict get $timings $times]"
                } else {
                    dict set timings $times "$corner sample $sample ring $ring"
                }
            }
        }

        check_means $values $rows $corner $count $unread $found $listed spec/ring

        # all pairs
        if {$unread} {
            problem "$corner: all-pairs HD was not checked, because $unread of $count runs could not be read"
            continue
        }
        set pairs [all_pairs $instances]
        if {$pairs < $pairs_least || $pairs > $pairs_greatest} {
            problem "$corner: all-pairs HD of the [llength $instances] instances is [shown $pairs] %,\
                outside $pairs_least to $pairs_greatest %"
        }

        set entry [dict create instances [llength $instances] pairs $pairs \
            agreeing [ones [dict get $found monitor_agrees]] runs $count]
        foreach figure {inter_hd_pct hw_pct waveform_settled_pct settled_pct} {
            set list [dict get $found $figure]
            dict set entry $figure [list [mean $list] {*}[range $list]]
        }
        dict set summary $corner $entry
    }
    return [dict create runs $runs corners $summary problems $problems]
}

# count_noise RUNDIR -> dict {runs corners problems}
#
# The ring_noise runs must be the same corners and samples as the ring
# runs, and a missing or empty spec/ring_noise is a problem.
proc counter::count_noise {rundir} {
    variable problems
    variable noise_items
    variable noise_means
    variable noise_each
    variable noise_seeds
    variable latch_classes
    variable listed_absolute
    variable listed_relative
    set problems {}
    set summary  [dict create]
    set rows     [dict merge $noise_means $noise_each]
    set seeds    [llength $noise_seeds]
    set pairs    [expr {$seeds * ($seeds - 1) / 2}]

    if {![file isdirectory $rundir]} {
        problem "run folder $rundir does not exist"
        return [dict create runs 0 corners $summary problems $problems]
    }

    # report and values
    if {[catch {read_report [file join $rundir report.json] $noise_items} message]} {
        problem $message
    }
    set values [dict create]
    set listed 1
    if {[catch {read_values [file join $rundir spec values.csv] [dict keys $noise_means] \
        [dict keys $noise_each]} values]} {
        problem "spec/$values"
        set values [dict create]
        set listed 0
    }

    # run folders
    set base [file join $rundir spec ring_noise]
    lassign [run_folders $base] folders strays
    foreach tail $strays {
        problem "spec/ring_noise/$tail is not a CORNER_sample_N run folder"
    }
    if {![file isdirectory $base]} {
        problem "spec/ring_noise does not exist"
    } elseif {![dict size $folders]} {
        problem "spec/ring_noise holds no run folders"
    }
    set ring_folders [lindex [run_folders [file join $rundir spec ring]] 0]
    if {![dict size $ring_folders]} {
        problem "spec/ring_noise was not compared with spec/ring, because spec/ring holds no run folders"
    }

    # corners in values.csv order, then the rest
    set corners {}
    dict for {row figure} $rows {
        if {[dict exists $values $row]} {
            foreach corner [dict keys [dict get $values $row]] {
                if {$corner ni $corners} {
                    lappend corners $corner
                }
            }
        }
    }
    set listed_corners $corners
    foreach corner [lsort [dict keys $folders]] {
        if {$corner ni $corners} {
            lappend corners $corner
        }
    }
    foreach corner [lsort [dict keys $ring_folders]] {
        if {$corner ni $corners} {
            lappend corners $corner
        }
    }

    set runs 0
    foreach corner $corners {
        set ring_samples {}
        if {[dict exists $ring_folders $corner]} {
            set ring_samples [lsort -integer [dict get $ring_folders $corner]]
        }
        if {![dict exists $folders $corner]} {
            set reasons {}
            if {$corner in $listed_corners} {
                lappend reasons "values.csv lists its ring_noise rows"
            }
            if {[llength $ring_samples]} {
                lappend reasons "spec/ring holds samples [spans $ring_samples]"
            }
            problem "$corner: spec/ring_noise has no run folders, but [join $reasons { and }]"
            continue
        }
        set samples [lsort -integer [dict get $folders $corner]]
        set count   [llength $samples]
        incr runs $count

        # sample numbering
        set expected {}
        for {set sample 1} {$sample <= $count} {incr sample} {
            lappend expected $sample
        }
        if {$samples ne $expected} {
            problem "$corner: spec/ring_noise run folders are samples [join $samples {, }], not 1 to $count"
        }
        if {[dict size $ring_folders] && $samples ne $ring_samples} {
            problem "$corner: spec/ring_noise holds samples [spans $samples], but spec/ring holds [spans $ring_samples]"
        }

        # runs
        set found  [dict create]
        set unread 0
        foreach sample $samples {
            if {[catch {check_noise_run $rundir $corner $sample} run]} {
                problem $run
                incr unread
                continue
            }
            dict for {figure value} $run {
                dict lappend found $figure $value
            }
        }

        # values.csv means
        check_means $values $noise_means $corner $count $unread $found $listed spec/ring_noise

        # values.csv lines of each sample
        dict for {row figure} $noise_each {
            if {!$listed} {
                continue
            }
            set entries {}
            if {[dict exists $values $row $corner]} {
                set entries [dict get $values $row $corner]
            }
            set numbers [dict create]
            foreach entry $entries {
                lassign $entry sample value number
                dict lappend numbers $sample $number
            }

            # samples listed twice
            dict for {sample lines} $numbers {
                set times [llength $lines]
                if {$times > 1} {
                    problem "$corner: values.csv lists $row at sample $sample [expr {$times == 2 ? "twice" : "$times times"}],\
                        on lines [join $lines {, }]"
                }
            }

            # run folders without a line
            set absent {}
            foreach sample $samples {
                if {![dict exists $numbers $sample]} {
                    lappend absent $sample
                }
            }
            if {[llength $absent]} {
                problem "$corner: values.csv has no $row line for [expr {[llength $absent] == 1 ? "sample" : "samples"}]\
                    [spans $absent], which spec/ring_noise holds"
            }

            # lines without a run folder
            set strays {}
            foreach sample [lsort -dictionary [dict keys $numbers]] {
                if {$sample ni $samples} {
                    lappend strays $sample
                }
            }
            if {[llength $strays]} {
                problem "$corner: values.csv lists $row at [expr {[llength $strays] == 1 ? "sample" : "samples"}]\
                    [join $strays {, }], but spec/ring_noise has no run folder for [expr {[llength $strays] == 1 ? "it" : "them"}]"
            }
            if {![llength $entries]} {
                continue
            }
            if {$unread} {
                problem "$corner: $row in values.csv was not checked, because $unread of $count runs could not be read"
                continue
            }

            # Every run was read, so the figures are in sample order.
            set counted [dict create]
            foreach sample $samples value [dict get $found $figure] {
                dict set counted $sample $value
            }
            foreach entry $entries {
                lassign $entry sample value number
                if {![dict exists $counted $sample]} {
                    continue
                }
                set recounted [dict get $counted $sample]
                if {![agrees $recounted $value $listed_relative $listed_absolute]} {
                    problem "$corner: values.csv gives $row at sample $sample as [shown $value] %, but\
                        spec/ring_noise/${corner}_sample_$sample gives $figure as [shown $recounted] %"
                }
            }
        }
        if {$unread} {
            continue
        }

        # corner summary
        set entry [dict create runs $count]
        foreach figure {intra_noise_pct intra_noise_max_pct intra_ripple_pct intra_drop_settled_pct} {
            set list [dict get $found $figure]
            dict set entry $figure [list [mean $list] {*}[range $list]]
        }
        foreach {class limit sense} $latch_classes {
            set responses [tcl::mathop::+ {*}[dict get $found responses_$class]]
            set flips     [tcl::mathop::+ {*}[dict get $found pair_flips_$class]]
            set pooled    [expr {$responses ? 100.0 * $flips / ($pairs * $responses) : ""}]
            dict set entry $class [list $pooled $responses]
        }
        dict set summary $corner $entry
    }
    return [dict create runs $runs corners $summary problems $problems]
}

# ---- output ------------------------------------------------------

proc counter::table {summary} {
    set layout "%-8s %-10s %-24s %-24s %-11s %-11s %-15s %s"
    set lines  [list [format $layout corner instances "inter_hd % (min..max)" "hw % (min..max)" \
        "waveform %" "settled %" "monitor agrees" "all-pairs HD %"]]
    dict for {corner entry} $summary {
        set cells {}
        foreach figure {inter_hd_pct hw_pct} {
            lassign [dict get $entry $figure] mean least greatest
            lappend cells "[shown $mean] ([shown $least]..[shown $greatest])"
        }
        foreach figure {waveform_settled_pct settled_pct} {
            lappend cells [shown [lindex [dict get $entry $figure] 0]]
        }
        lappend lines [format $layout $corner [dict get $entry instances] {*}$cells \
            [dict get $entry agreeing]/[dict get $entry runs] [shown [dict get $entry pairs]]]
    }
    return $lines
}

proc counter::noise_table {summary} {
    variable latch_classes
    set layout "%-8s %-5s %-26s %-29s %-26s %-32s"
    set titles [list corner runs "intra_noise % (min..max)" "intra_noise_max % (greatest)" \
        "intra_ripple % (min..max)" "intra_drop_settled % (min..max)"]
    foreach {class limit sense} $latch_classes {
        append layout " %-18s"
        lappend titles "$class % (n)"
    }
    set layout [regsub { %-18s$} $layout { %s}]
    set lines  [list [format $layout {*}$titles]]
    dict for {corner entry} $summary {
        set cells {}
        foreach figure {intra_noise_pct intra_ripple_pct intra_drop_settled_pct} {
            lassign [dict get $entry $figure] mean least greatest
            lappend cells "[shown $mean] ([shown $least]..[shown $greatest])"
        }
        set cells [linsert $cells 1 [shown [lindex [dict get $entry intra_noise_max_pct] 2]]]
        foreach {class limit sense} $latch_classes {
            lassign [dict get $entry $class] pooled responses
            lappend cells [expr {$responses ? "[shown $pooled] ($responses)" : "none (0)"}]
        }
        lappend lines [format $layout $corner [dict get $entry runs] {*}$cells]
    }
    return $lines
}

# 1 when the sign-off run ran the ring_noise bench: spec/ring_noise is
# there, or values.csv lists one of its rows. A values.csv that cannot
# be read counts as run, so the noise count reports it.
proc counter::noise_ran {rundir} {
    variable noise_rows
    if {[file exists [file join $rundir spec ring_noise]]} {
        return 1
    }
    if {[catch {read_lines [file join $rundir spec values.csv]} lines]} {
        return 1
    }
    foreach line [lrange $lines 1 end] {
        if {[lindex [split $line ,] 0] in $noise_rows} {
            return 1
        }
    }
    return 0
}

proc counter::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh botari/counter.tcl RUNDIR"
        return 2
    }
    set rundir [lindex $arguments 0]
    set result [count $rundir]
    if {[noise_ran $rundir]} {
        set noise [count_noise $rundir]
    } else {
        set noise [dict create runs 0 corners {} problems {}]
        puts "counter: ring_noise was not run (no spec/ring_noise and no row of it in values.csv)"
    }
    if {[dict size [dict get $result corners]]} {
        puts [join [table [dict get $result corners]] \n]
    }
    if {[dict size [dict get $noise corners]]} {
        if {[dict size [dict get $result corners]]} {
            puts ""
        }
        puts [join [noise_table [dict get $noise corners]] \n]
    }

    # Both counts read report.json and values.csv, so a fault in either
    # file would otherwise be listed twice.
    set problems {}
    foreach message [concat [dict get $result problems] [dict get $noise problems]] {
        if {$message ni $problems} {
            lappend problems $message
        }
    }
    if {[llength $problems]} {
        foreach message $problems {
            puts stderr "counter: $message"
        }
        puts stderr "counter: [quantity [llength $problems] problem] in $rundir"
        return 1
    }
    puts "counter: [expr {[dict get $result runs] + [dict get $noise runs]}] runs agree"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [counter::main $argv]
}
