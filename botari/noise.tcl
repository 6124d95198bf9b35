# ------------------------------------------------------------------
# noise.tcl   ring-node noise density at the stage's trip point
# ------------------------------------------------------------------

namespace eval botari::noise {
    variable boltzmann   1.380649e-23
    variable gamma       1.0
    variable first_hz    1e6
    variable last_hz     1e11
    variable points      20
    variable record_ns   1000
    variable settle_ns   5
    variable sample_ps   {25 50 75 100 150 200 300 400}
    variable fine_share  0.25
    variable low_ratio   0.8
    variable high_ratio  1.25
    variable floor_band  {1e9 3e10}
    variable stage_seed  11
    variable bias_error  0.005
}

# ---- netlist -----------------------------------------------------

# The extracted stage when signoff has written it, else the schematic.
proc botari::noise::netlist {} {
    set extracted [botari::default_path build/extracted/brstage.spice]
    if {[file isfile $extracted]} {
        return $extracted
    }
    return [botari::default_path cells/brstage.spice]
}

# The NOR A input devices, the ones whose gate is ina, as ngspice names
# their inner MOSFETs under X1.
proc botari::noise::input_devices {path kit} {
    set found [dict create]
    foreach line [split [botari::ngspice::read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]] || [lindex $words 2] ne "ina"} {
            continue
        }
        foreach type {nfet pfet} {
            set model [botari::kit::get $kit $type]
            if {[lindex $words 5] eq $model} {
                if {[dict exists $found $type]} {
                    error "netlist $path has two $type devices with their gate on ina"
                }
                dict set found $type "@m.x1.[string tolower [lindex $words 0]].m$model\[gm\]"
            }
        }
    }
    foreach type {nfet pfet} {
        if {![dict exists $found $type]} {
            error "netlist $path has no $type device with its gate on ina"
        }
    }
    return $found
}

# ---- decks -------------------------------------------------------

# One stage with NOR A selected and its input held at the trip point by
# an ideal source. .noise gives the output voltage density, and a unit
# AC current into the output gives the output impedance.
proc botari::noise::stage_circuit {netlist input} {
    return [list \
        ".include \"$netlist\"" \
        "Vdd vdd 0 {vdd}" \
        "Vrst rst 0 0" \
        "Vc  c 0 {vdd}" \
        "Vcb cb 0 0" \
        "Vin in 0 $input" \
        "X1  in out rst c cb vdd 0 brstage"]
}

proc botari::noise::spectrum_job {corner header netlist devices} {
    variable first_hz
    variable last_hz
    variable points
    set circuit [stage_circuit $netlist "0 ac 1"]
    lappend circuit "Iac 0 out dc 0 ac 0"
    set control [list \
        "dc Vin 0 [dict get $corner vdd] 0.001" \
        "let difference = v(out) - v(in)" \
        "meas dc trip when difference=0" \
        "alter Vin dc = \$&trip" \
        "op" \
        "let trip_v = v(in)" \
        "let out_v = v(out)" \
        "let gm_n = [dict get $devices nfet]" \
        "let gm_p = [dict get $devices pfet]" \
        "noise v(out) Vin dec $points $first_hz $last_hz" \
        "setplot noise1" \
        "wrdata voltage.dat onoise_spectrum" \
        "alter Vin ac = 0" \
        "alter Iac ac = 1" \
        "ac dec $points $first_hz $last_hz" \
        "wrdata impedance.dat mag(v(out))" \
        "setplot op1"]
    set job [dict create tag noise corner $corner circuit $circuit control $control \
        results {trip_v out_v gm_n gm_p} tables {voltage impedance}]
    return [botari::bench::source_of $job $header]
}

# The stage driven by the noise source alone, since devices make no
# noise in a transient. The variance of the output over the record is
# the node noise that the source gives. The print step and the time
# step tolerance are the ring bench's, because they move the time
# points and the variance with them. The time step is held to SHARE of
# the sample time, by default the ring benches' share, and PHASE delays
# the samples by that part of the sample time.
proc botari::noise::transient_job {corner header netlist trip sigma sample_ps {share {}} {phase 0}} {
    variable record_ns
    variable settle_ns
    variable stage_seed
    variable step_share
    if {$share eq ""} {
        set share $step_share
    }
    set sample  [expr {$sample_ps * 1e-12}]
    set stop    [expr {($settle_ns + $record_ns) * 1e-9}]
    set path    [draw_file $stage_seed 0 1 $sample $stop]
    set circuit [stage_circuit $netlist $trip]
    lappend circuit {*}[source_lines {out} [list $sigma] [expr {$phase * $sample}]]
    set step    [format %.6g $botari::ring_bench::step]
    set control [list \
        "set xtrtol=7" \
        [link_line $path] \
        "tran $step [format %g $stop] 0 [format %.6g [expr {[checked_positive $share "step share"] * $sample}]]" \
        "meas tran mean avg v(out) from=${settle_ns}n to=[format %g $stop]" \
        "meas tran rms_v rms v(out) from=${settle_ns}n to=[format %g $stop]" \
        "let variance = rms_v^2 - mean^2"]
    set job [dict create tag noise-$sample_ps-$share-$phase corner $corner circuit $circuit control $control \
        results {mean rms_v variance}]
    return [botari::bench::source_of $job $header]
}

# The operating point must sit on the trip point, where the output
# equals the input, or the densities belong to another bias.
proc botari::noise::check_bias {values where} {
    variable bias_error
    set offset [expr {[dict get $values out_v] - [dict get $values trip_v]}]
    if {abs($offset) > $bias_error} {
        error "$where: the output sits [format %.4f $offset] V from the input, more than $bias_error V off the trip point"
    }
    return $values
}

# ---- spectra -----------------------------------------------------

# Integral of y over f on a log-spaced grid, trapezoids in ln f.
proc botari::noise::integral {points} {
    set total 0.0
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        lassign $left f1 y1
        lassign $right f2 y2
        if {$f1 <= 0.0 || $f2 <= $f1} {
            error "frequencies must rise from a positive start, got $f1 then $f2"
        }
        set total [expr {$total + 0.5 * ($y1 * $f1 + $y2 * $f2) * log($f2 / $f1)}]
    }
    return $total
}

# Output voltage density (V/rtHz) and impedance (ohm), point by point,
# to the node's variance, the current density over frequency, and the
# white density that gives the node the same variance.
proc botari::noise::spectra {voltage impedance} {
    if {[llength $voltage] != [llength $impedance] || [llength $voltage] < 2} {
        error "the .noise and AC sweeps have [llength $voltage] and [llength $impedance] points"
    }
    set power   {}
    set squared {}
    set current {}
    foreach pair $voltage other $impedance {
        lassign $pair f density
        lassign $other g magnitude
        if {abs($f - $g) > 1e-6 * $f} {
            error "the .noise and AC sweeps differ at $f Hz and $g Hz"
        }
        if {$magnitude <= 0.0} {
            error "the output impedance is $magnitude ohm at $f Hz"
        }
        lappend power   [list $f [expr {$density * $density}]]
        lappend squared [list $f [expr {$magnitude * $magnitude}]]
        lappend current [list $f [expr {$density * $density / ($magnitude * $magnitude)}]]
    }
    set variance [integral $power]
    set white    [expr {$variance / [integral $squared]}]
    return [dict create variance $variance current $current white $white impedance [lindex $impedance 0 1] \
        bandwidth [expr {[integral $squared] / [lindex $squared 0 1]}]]
}

# The drain-noise floor: the least current density in the floor band,
# above the frequencies where the inner nodes' noise still reaches out.
proc botari::noise::floor {current} {
    variable floor_band
    lassign $floor_band low high
    set least ""
    foreach pair $current {
        lassign $pair f density
        if {$f >= $low && $f <= $high && ($least eq "" || $density < [lindex $least 1])} {
            set least $pair
        }
    }
    if {$least eq ""} {
        error "the sweep has no point between $low and $high Hz"
    }
    return $least
}

# 4 k T gamma (gm_n + gm_p), with gamma 1 for these short devices
proc botari::noise::hand {temperature gm_n gm_p} {
    variable boltzmann
    variable gamma
    return [expr {4.0 * $boltzmann * ($temperature + 273.15) * $gamma * ($gm_n + $gm_p)}]
}

# density at a frequency, log-log between sweep points
proc botari::noise::at {points frequency} {
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        lassign $left f1 y1
        lassign $right f2 y2
        if {$frequency >= $f1 && $frequency <= $f2} {
            set share [expr {log($frequency / $f1) / log($f2 / $f1)}]
            return [expr {exp(log($y1) + $share * (log($y2) - log($y1)))}]
        }
    }
    error "$frequency Hz lies outside the sweep"
}

# ---- study -------------------------------------------------------

# Sigma of Gaussian samples T apart, linear between them, whose
# one-sided density at low frequency is 2 sigma^2 T, as for held samples.
proc botari::noise::sigma {white sample_ps} {
    return [expr {sqrt($white / (2.0 * $sample_ps * 1e-12))}]
}

proc botari::noise::measure {kit corners names} {
    variable sample_ps
    variable step_share
    variable fine_share
    set netlist [netlist]
    set devices [input_devices $netlist $kit]

    # spectra
    set jobs {}
    foreach name $names {
        set corner [dict get $corners $name]
        lappend jobs [spectrum_job $corner [dict create lines [botari::kit::header $kit $corner]] $netlist $devices]
    }
    set rows [dict create]
    foreach name $names result [botari::ngspice::batch $jobs] {
        set values  [check_bias [dict get $result values] "noise at $name"]
        set spectra [spectra [dict get $result tables voltage] [dict get $result tables impedance]]
        set corner  [dict get $corners $name]
        lassign [floor [dict get $spectra current]] floor_hz floor_density
        dict set rows $name [dict merge $values $spectra [dict create \
            floor_hz $floor_hz floor $floor_density \
            hand [hand [dict get $corner temp] [dict get $values gm_n] [dict get $values gm_p]] \
            core_seconds [dict get $result core_seconds]]]
    }

    # transients at each sample time: the benches' time step with the
    # samples on the step grid and half a sample off it, and a fine step
    set jobs {}
    set keys {}
    foreach name $names {
        set corner [dict get $corners $name]
        set row    [dict get $rows $name]
        foreach sample $sample_ps {
            foreach {kind share phase} [list ratio $step_share 0 offset $step_share 0.5 fine $fine_share 0] {
                lappend jobs [transient_job $corner [dict create lines [botari::kit::header $kit $corner]] $netlist \
                    [dict get $row trip_v] [sigma [dict get $row white] $sample] $sample $share $phase]
                lappend keys [list $name $sample $kind]
            }
        }
    }
    foreach key $keys result [botari::ngspice::batch $jobs] {
        lassign $key name sample kind
        set variance [dict get $result values variance]
        dict set rows $name $kind $sample [expr {$variance / [dict get $rows $name variance]}]
        dict set rows $name cost $sample $kind [dict get $result core_seconds]
    }
    return [dict create netlist $netlist rows $rows]
}

# The longest sample time whose ratios lie in the tolerance at every
# corner, and every shorter one too. Whether the benches' time points
# land on the source's corners depends on the circuit, and the variance
# moves with it, so the ratio must hold on the grid, half a sample off
# it and with a fine step.
proc botari::noise::choose {rows} {
    variable sample_ps
    variable low_ratio
    variable high_ratio
    if {![dict size $rows]} {
        error "no corner to choose a sample time from"
    }
    set chosen ""
    foreach sample [lsort -integer $sample_ps] {
        dict for {name row} $rows {
            foreach kind {ratio offset fine} {
                set ratio [dict get $row $kind $sample]
                if {!($ratio >= $low_ratio && $ratio <= $high_ratio)} {
                    return $chosen
                }
            }
        }
        set chosen $sample
    }
    return $chosen
}

# ---- table -------------------------------------------------------

namespace eval botari::noise {
    variable columns {trip_v density_a2hz bandwidth_mhz impedance_kohm node_uv floor_a2hz floor_ghz hand_a2hz sigma_na}
    variable decades {1e7 1e8 1e9 1e10}
}

proc botari::noise::table_lines {study command} {
    variable columns
    variable decades
    variable sample_ps
    variable low_ratio
    variable high_ratio
    variable step_share
    variable fine_share
    set rows   [dict get $study rows]
    set chosen [choose $rows]
    if {$chosen eq ""} {
        error "the transient misses .noise by more than $low_ratio to $high_ratio at every sample time"
    }
    set netlist [string map [list "$botari::root/" ""] [dict get $study netlist]]
    set lines [list \
        "# Generated by $command" \
        "# ------------------------------------------------------------------" \
        "# noise.table   ring-node noise current of one stage at its trip point" \
        "# ------------------------------------------------------------------" \
        "# $netlist with NOR A selected and its input held at the trip point." \
        "# density: .noise output power over |Z|^2, the white current that gives the node its variance" \
        "# bandwidth: noise bandwidth of |Z|^2; impedance: |Z| at 1 MHz; node: .noise rms of the output" \
        "# floor: least current density from 1 to 30 GHz; hand: 4 k T (gm_n + gm_p), gamma 1" \
        "# sigma: Gaussian samples one sample time apart, linear between them, density 2 sigma^2 T" \
        [format "# %-6s %s" corner [join $columns "  "]]]
    dict for {name row} $rows {
        lappend lines [format "%-8s %.4f  %.4e  %.1f  %.3f  %.1f  %.4e  %.2f  %.4e  %.1f" $name \
            [dict get $row trip_v] [dict get $row white] [expr {[dict get $row bandwidth] / 1e6}] \
            [expr {[dict get $row impedance] / 1e3}] [expr {sqrt([dict get $row variance]) * 1e6}] \
            [dict get $row floor] [expr {[dict get $row floor_hz] / 1e9}] [dict get $row hand] \
            [expr {[sigma [dict get $row white] $chosen] * 1e9}]]
    }
    lappend lines "# current density in A^2/Hz at [join $decades {, }] Hz"
    dict for {name row} $rows {
        set densities [lmap f $decades { format %.4e [at [dict get $row current] $f] }]
        lappend lines [format "spectrum %-4s %s" $name [join $densities "  "]]
    }
    lappend lines "# transient variance over .noise variance at [join $sample_ps {, }] ps: ratio and offset with" \
        "# the benches' time step of [format %g $step_share] sample time, offset with the samples half a sample late," \
        "# fine with a step of [format %g $fine_share] sample time"
    foreach kind {ratio offset fine} {
        dict for {name row} $rows {
            set ratios [lmap sample $sample_ps { format %.3f [dict get $row $kind $sample] }]
            lappend lines [format "%-8s %-4s %s" $kind $name [join $ratios "  "]]
        }
    }
    lappend lines "# The sample time is the longest at which the three ratios lie within $low_ratio to $high_ratio at every corner."
    lappend lines "sample_ps $chosen"
    return $lines
}

# a positive finite number, as the table writes them
proc botari::noise::finite {word} {
    return [expr {[string is double -strict $word] && [regexp {^[0-9.eE+-]+$} $word] && $word > 0 && $word < 1e300}]
}

# corner -> {trip_v density_a2hz ... sigma_na}, with sample_ps
proc botari::noise::load {path} {
    variable columns
    variable sample_ps
    if {![file isfile $path]} {
        error "noise table $path is missing: run 'tclsh botari/botari.tcl noise'"
    }
    set table  [dict create]
    set number 0
    foreach line [split [botari::ngspice::read_text $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match #* [lindex $words 0]]} {
            continue
        }
        set where "$path:$number"
        switch -- [lindex $words 0] {
            spectrum {}
            ratio - offset - fine {
                if {[llength $words] != [llength $sample_ps] + 2} {
                    error "$where: expected a corner and [llength $sample_ps] ratios, got '$line'"
                }
                foreach word [lrange $words 2 end] {
                    if {![finite $word]} {
                        error "$where: ratio '$word' is not a positive number"
                    }
                }
                if {[dict exists $table [lindex $words 0] [lindex $words 1]]} {
                    error "$where: a second [lindex $words 0] line of corner [lindex $words 1]"
                }
                dict set table [lindex $words 0] [lindex $words 1] [lrange $words 2 end]
            }
            sample_ps {
                if {[llength $words] != 2 || ![regexp {^[1-9][0-9]*$} [lindex $words 1]]} {
                    error "$where: unreadable sample time '$line'"
                }
                if {[lindex $words 1] ni $sample_ps} {
                    error "$where: sample time [lindex $words 1] ps is not one of the study's [join $sample_ps {, }] ps"
                }
                dict set table sample_ps [lindex $words 1]
            }
            default {
                if {[llength $words] != [llength $columns] + 1} {
                    error "$where: expected a corner and [llength $columns] values, got '$line'"
                }
                set row [dict create]
                foreach column $columns word [lrange $words 1 end] {
                    if {![finite $word]} {
                        error "$where: $column '$word' is not a positive number"
                    }
                    dict set row $column $word
                }
                if {[dict exists $table corners [lindex $words 0]]} {
                    error "$where: a second row of corner [lindex $words 0]"
                }
                dict set table corners [lindex $words 0] $row
            }
        }
    }
    if {![dict exists $table sample_ps] || ![dict exists $table corners]} {
        error "noise table $path has no sample time or no corner"
    }

    # every corner's ratios, the sample time they choose, and its sigma
    set rows [dict create]
    dict for {name row} [dict get $table corners] {
        foreach kind {ratio offset fine} {
            if {![dict exists $table $kind $name]} {
                error "noise table $path has no $kind line of corner $name"
            }
            foreach sample $sample_ps value [dict get $table $kind $name] {
                dict set rows $name $kind $sample $value
            }
        }
        set sigma [expr {[sigma [dict get $row density_a2hz] [dict get $table sample_ps]] * 1e9}]
        if {abs($sigma / [dict get $row sigma_na] - 1.0) > 0.001} {
            error "noise table $path: sigma [dict get $row sigma_na] nA of corner $name is not\
                [format %.1f $sigma] nA, which its density gives at [dict get $table sample_ps] ps"
        }
    }
    if {[choose $rows] ne [dict get $table sample_ps]} {
        error "noise table $path: its ratios choose [choose $rows] ps, not the [dict get $table sample_ps] ps it gives"
    }
    return $table
}

# ---- command -----------------------------------------------------

proc botari::noise::command {kit corners path command} {
    set study [measure $kit $corners [dict keys $corners]]
    botari::ngspice::write_lines $path [table_lines $study $command]
    return $study
}
