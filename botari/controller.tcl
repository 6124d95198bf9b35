# ------------------------------------------------------------------
# controller.tcl   brctl in the ring deck through d_cosim
# ------------------------------------------------------------------

namespace eval botari::controller {
    variable folder build/rtl
}

# ---- library -----------------------------------------------------

proc botari::controller::library {} {
    variable folder
    set path [botari::default_path $folder/brctl.so]
    if {![file isfile $path]} {
        error "controller library $path is missing: run 'make rtl'"
    }
    return $path
}

# Ports in the order that Verilator's class declares them, which is the
# order d_cosim takes its inputs and outputs in: a list of name, msb, lsb.
proc botari::controller::ports {kind} {
    variable folder
    set path [botari::default_path $folder/brctl_obj_dir/$kind.h]
    if {![file isfile $path]} {
        error "controller port list $path is missing: run 'make rtl'"
    }
    set ports {}
    foreach line [split [botari::ngspice::read_text $path] \n] {
        if {[string match /* [string trim $line]] || [string trim $line] eq ""} {
            continue
        }
        if {![regexp {^VL_DATA\((\d+),(\w+),(\d+),(\d+)\)$} [string trim $line] -> size name msb lsb]} {
            error "$path: unreadable port line '$line'"
        }
        # Verilator renames a port that is a C++ word (reference)
        lappend ports [list [regsub {^__SYM__} $name {}] $msb $lsb]
    }
    if {![llength $ports]} {
        error "$path lists no port"
    }
    return $ports
}

# digital node names, most significant bit first as d_cosim counts them
proc botari::controller::bits {ports} {
    set nodes {}
    foreach port $ports {
        lassign $port name msb lsb
        if {$msb == 0 && $lsb == 0} {
            lappend nodes d_$name
            continue
        }
        for {set bit $msb} {$bit >= $lsb} {incr bit -1} {
            lappend nodes d_$name$bit
        }
    }
    return $nodes
}

# ---- deck --------------------------------------------------------

# Lines that put brctl in the deck. It drives rsta, rstb, c0..c7 and
# cb0..cb7 through DAC bridges and watches respa, respb and the
# reference through ADC bridges with the architecture's 1 ns delay. The
# clock's rising edges fall at 0.5 ns past each nanosecond, and run rises
# before the first, so cycle count 0 starts at 0.5 ns. d_cosim does not
# step the model at the operating point, so its outputs are all low
# there and reach c and cb at the first time step, about 1 ps in.
proc botari::controller::lines {vdd} {
    set bridge $botari::timing::bridge_delay
    set edge   $botari::timing::dac_edge
    set inputs  [ports inputs]
    set outputs [ports outputs]
    set half    [format %.6g [expr {$vdd / 2.0}]]
    set high    [format %.6g $vdd]
    set frequency [format %.6g [expr {1.0 / $botari::timing::clock_period}]]
    set needed  {clk run first hold resp_a resp_b reference rst c cb settled_a settled_b settled_ref valid}
    foreach name $needed {
        if {$name ni [lmap port [concat $inputs $outputs] {lindex $port 0}]} {
            error "brctl has no port $name"
        }
    }

    set lines [list \
        "Vrun run_v 0 PWL(0 0 0.05n 0 0.06n $high)" \
        "Vhold hold_v 0 0" \
        "Vreference reference_v 0 PWL(0 0 1 0)" \
        "Vfirst3 first3_v 0 0" "Vfirst2 first2_v 0 0" "Vfirst1 first1_v 0 0" "Vfirst0 first0_v 0 0" \
        "Vclock clock_v 0 0.5" \
        "Aclock clock_v d_clk brctl_clock" \
        ".model brctl_clock d_osc(cntl_array=\[0 1\] freq_array=\[$frequency $frequency\] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)" \
        "Acontrols \[run_v hold_v first3_v first2_v first1_v first0_v\] \[d_run d_hold d_first3 d_first2 d_first1 d_first0\] brctl_direct" \
        ".model brctl_direct adc_bridge(in_low=$half in_high=$half rise_delay=1e-12 fall_delay=1e-12)" \
        "Awatch \[respa respb reference_v\] \[d_resp_a d_resp_b d_reference\] brctl_watch" \
        ".model brctl_watch adc_bridge(in_low=$half in_high=$half rise_delay=[format %.6g $bridge] fall_delay=[format %.6g $bridge])" \
        "Abrctl \[[join [bits $inputs]]\] \[[join [bits $outputs]]\] brctl" \
        ".model brctl d_cosim(simulation=\"[library]\" delay=1e-12)"]

    # DAC bridges to the rings and the flag probes. A digital node given
    # twice in one bridge's list scrambles its outputs, so ring B's reset
    # has a bridge of its own.
    set digital {d_rst}
    set analog  {rsta}
    for {set stage 0} {$stage < 8} {incr stage} {
        lappend digital d_c$stage d_cb$stage
        lappend analog c$stage cb$stage
    }
    foreach name {settled_a settled_b settled_ref valid} {
        lappend digital d_$name
        lappend analog $name
    }
    lappend lines "Adrive \[[join $digital]\] \[[join $analog]\] brctl_drive" "Adrive_b \[d_rst\] \[rstb\] brctl_drive" \
        ".model brctl_drive dac_bridge(out_low=0 out_high=$high out_undef=$half t_rise=[format %.6g $edge] t_fall=[format %.6g $edge])"
    foreach name {settled_a settled_b settled_ref valid} {
        lappend lines "Rprobe_$name $name 0 1meg"
    }
    return $lines
}

# Control lines of the known-answer cycles: three cycles of brctl with
# no ring, whose reference edges fall 900, 930 and 980 ns into cycles
# 1, 2 and 3.
proc botari::controller::reference_lines {vdd start} {
    set references [botari::timing::reference_times]
    set cycle      [botari::timing::cycle_length]
    set high [format %.6g $vdd]
    set points {0 0}
    set level  0
    set index  0
    foreach time $references {
        set at    [expr {$start + $index * $cycle + $time}]
        set other [expr {1 - $level}]
        lappend points [format %.6g $at] [expr {$level ? $high : 0}] \
            [format %.6g [expr {$at + 20e-12}]] [expr {$other ? $high : 0}]
        set level $other
        incr index
    }
    set lines [list "alter vhold dc = $high" "alter @vreference\[pwl\] = \[ [join $points] \]"]
    set end [format %.6g [expr {$start + 3 * $cycle + 0.5e-9}]]
    lappend lines "tran 50p $end 0 1n" \
        "wrdata reference.dat v(reference_v) v(settled_ref) v(valid) v(rsta) v(rstb)" \
        "alter vhold dc = 0" "alter @vreference\[pwl\] = \[ 0 0 1 0 \]"
    return $lines
}

# Flags of the known-answer cycles from reference.dat: a list of dicts
# with the reference level, the waveform's flag, the last edge in ps
# into the cycle and the monitor's flag.
proc botari::controller::reference_results {waveform vdd start} {
    set cycle  [botari::timing::cycle_length]
    set bridge $botari::timing::bridge_delay
    set half [expr {$vdd / 2.0}]
    set names [dict get $waveform names]
    foreach vector {v(reference_v) v(settled_ref) v(valid) v(rsta) v(rstb)} {
        if {[lsearch -exact $names $vector] < 0} {
            error "reference.dat has no vector $vector"
        }
    }
    set reference [lsearch -exact $names v(reference_v)]
    set flag      [lsearch -exact $names v(settled_ref)]
    set valid     [lsearch -exact $names v(valid)]
    set resets    [list [lsearch -exact $names v(rsta)] [lsearch -exact $names v(rstb)]]
    set rows      [dict get $waveform rows]

    set results {}
    for {set index 0} {$index < 3} {incr index} {
        set begin [expr {$start + $index * $cycle}]
        set open  [expr {$begin + $cycle - [botari::timing::window_length]}]
        set end   [expr {$begin + $cycle}]
        set last  {}
        set crossed 0
        set previous {}
        set sample {}
        foreach row $rows {
            set time [lindex $row 0]
            if {$time > $begin + 1e-9 && $time < $end} {
                foreach column $resets {
                    if {[lindex $row $column] < $half} {
                        error "the rings left reset at [format %.4g [expr {$time * 1e9}]] ns of the known-answer cycles"
                    }
                }
            }
            set above [expr {[lindex $row $reference] > $half}]
            if {$previous ne "" && $above != $previous && $time > $begin && $time <= $end} {
                set last $time
                if {$time > $open - $bridge && $time <= $end - $bridge} {
                    set crossed 1
                }
            }
            set previous $above
            if {$time <= $end + 0.9e-9} {
                set sample $row
            }
        }
        if {$sample eq "" || [lindex $sample 0] < $end + 0.1e-9} {
            error "reference.dat ends before the flags of cycle [expr {$index + 1}]"
        }
        if {[lindex $sample $valid] < $half} {
            error "brctl raised no valid flag after known-answer cycle [expr {$index + 1}]"
        }
        lappend results [dict create response [expr {[lindex $sample $reference] > $half}] \
            settled [expr {!$crossed}] \
            settle_ps [expr {$last eq "" ? 0 : round(($last - $begin) * 1e12)}] \
            monitor [expr {[lindex $sample $flag] > $half}]]
    }
    return $results
}
