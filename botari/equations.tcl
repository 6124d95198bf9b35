# ------------------------------------------------------------------
# equations.tcl   trip point and delay of the stage
# ------------------------------------------------------------------

namespace eval botari::equations {
    variable steps      60
    variable step_time  1e-12
    variable step_limit 20000
    variable passes     3
}

# ---- bisection ---------------------------------------------------

# root of rising function
proc botari::equations::bisect {function low high} {
    variable steps
    set value_low  [{*}$function $low]
    set value_high [{*}$function $high]
    if {$value_low > 0.0 || $value_high < 0.0} {
        error "no root of $function between $low and $high ($value_low, $value_high)"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$function $middle] < 0.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# ---- stacks ------------------------------------------------------

# Current of a stack of two devices: the switching device (gate at gate,
# drain at out) above a fully-on device at the rail, all voltages taken as
# magnitudes from the rail. The stack is treated as quasi-static: the
# middle node holds no charge and sits where both currents are equal,
# found by regula falsi (Illinois). The drop across the rail device is the
# source-bulk bias of the switching device. The parallel rst device is off
# and left out.
proc botari::equations::stack {device switching rail gate out} {
    variable steps
    if {$out <= 0.0 || $gate <= [dict get $device vt]} {
        return 0.0
    }
    set vdd   [dict get $device vdd]
    set low   0.0
    set high  $out
    set value_low  [expr {-[botari::fit::current $device $gate $out $switching]}]
    set value_high [botari::fit::current $device $vdd $out $rail]
    set side  0
    for {set step 0} {$step < $steps && $high - $low > 1e-9} {incr step} {
        set drop  [expr {($low * $value_high - $high * $value_low) / ($value_high - $value_low)}]
        set upper [botari::fit::current $device [expr {$gate - $drop}] [expr {$out - $drop}] $switching $drop]
        set value [expr {[botari::fit::current $device $vdd $drop $rail] - $upper}]
        if {$value == 0.0} {
            return $upper
        }
        if {$value < 0.0} {
            set low  $drop
            set value_low $value
            if {$side == -1} {
                set value_high [expr {$value_high / 2.0}]
            }
            set side -1
        } else {
            set high  $drop
            set value_high $value
            if {$side == 1} {
                set value_low [expr {$value_low / 2.0}]
            }
            set side 1
        }
    }
    set drop [expr {($low + $high) / 2.0}]
    return [botari::fit::current $device [expr {$gate - $drop}] [expr {$out - $drop}] $switching $drop]
}

# ---- trip point --------------------------------------------------

# NOR A networks, rst low
proc botari::equations::pull_up {fit sizes vin vout} {
    set pfet [dict get $fit pfet]
    set vdd  [dict get $pfet vdd]
    set length [dict get $sizes l_p]
    return [stack $pfet [expr {[dict get $sizes wp_in] / $length}] [expr {[dict get $sizes wp_rst] / $length}] \
        [expr {$vdd - $vin}] [expr {$vdd - $vout}]]
}

proc botari::equations::pull_down {fit sizes vin vout} {
    set nfet [dict get $fit nfet]
    set length [dict get $sizes l_n]
    return [stack $nfet [expr {[dict get $sizes wn_in] / $length}] [expr {[dict get $sizes wn_foot] / $length}] \
        $vin $vout]
}

proc botari::equations::trip_balance {fit sizes voltage} {
    return [expr {[pull_down $fit $sizes $voltage $voltage] - [pull_up $fit $sizes $voltage $voltage]}]
}

proc botari::equations::trip {fit sizes} {
    set vdd [dict get $fit nfet vdd]
    return [bisect [list botari::equations::trip_balance $fit $sizes] 0.0 $vdd]
}

# ---- capacitance -------------------------------------------------

# Node capacitances from the per-um table. The input node ina holds the
# NOR gates, half the channel of the on transmission gate and the hold
# drain. The output carries its own drains, the B side's pull-down that
# stays on and follows it (XMNB_IN with node fb), and the next stage's
# input: both transmission gates, and behind the on one its NOR gates and
# hold drain, lumped because that gate's resistance only delays them.
# Diffusion is shared between gates except at the strip ends that the
# netlist writer names: the pull-up drains at out, the nfet pass drains at
# ina and inb, and the reset sources at fa and fb.
proc botari::equations::nodes {table sizes} {
    dict with table {}
    dict with sizes {}
    set pass_end [expr {($end_n - $diffusion_n) * $wn_tg}]
    set ina [expr {$gate_p * $wp_in + $gate_n * $wn_in + ($channel_n * $wn_tg + $channel_p * $wp_tg) / 2.0
        + $diffusion_p * $wp_hold + $pass_end}]
    set own [expr {2.0 * $end_p * $wp_in + $diffusion_n * ($wn_in + 2.0 * $wn_rst + $wn_foot) + $end_n * $wn_rst
        + $channel_n * $wn_in}]
    set next [expr {$channel_n * $wn_tg + $channel_p * $wp_tg + $diffusion_n * $wn_tg + $diffusion_p * $wp_tg
        + $gate_p * $wp_in + $gate_n * $wn_in + $diffusion_p * $wp_hold + $pass_end}]
    return [dict create ina [expr {$ina * 1e-15}] out [expr {($own + $next) * 1e-15}]]
}

# ---- transient ---------------------------------------------------

# Transition of one stage with NOR A selected and rst low: a ramp of
# ramp seconds at in, through the transmission gate onto ina, and the NOR
# onto out. C dV/dt = I for both nodes, with the currents of the fitted
# device law, is integrated by fourth-order Runge-Kutta in fixed steps.
# Returns the delay from in to out at vdd/2 and the output transition as
# a full-swing ramp, (t80 - t20) / 0.6.
proc botari::equations::edge {fit table sizes direction ramp} {
    variable step_time
    variable step_limit
    set vdd   [dict get $fit nfet vdd]
    set nodes [nodes $table $sizes]
    set model [list $fit $sizes $nodes $direction $ramp $vdd]

    if {$direction eq "fall"} {
        set state [list 0.0 $vdd]
        set sign  -1.0
    } else {
        set state [list $vdd 0.0]
        set sign  1.0
    }

    # integration
    set time    0.0
    set samples [list [list 0.0 {*}$state]]
    set end     [expr {$vdd / 2.0 + $sign * 0.3 * $vdd}]
    for {set count 0} {$count < $step_limit} {incr count} {
        set state [runge_kutta $model $time $state $step_time]
        set time  [expr {$time + $step_time}]
        lappend samples [list $time {*}$state]
        set out [lindex $state 1]
        if {$time > $ramp && $sign * ($out - $end) > 0.0} {
            break
        }
    }
    if {$count >= $step_limit} {
        error "the output did not complete its $direction in $step_limit steps"
    }

    # crossings
    set middle [crossing $samples 2 [expr {$vdd / 2.0}]]
    set low    [crossing $samples 2 [expr {0.2 * $vdd}]]
    set high   [crossing $samples 2 [expr {0.8 * $vdd}]]
    return [dict create delay [expr {$middle - $ramp / 2.0}] ramp [expr {abs($high - $low) / 0.6}]]
}

proc botari::equations::runge_kutta {model time state step} {
    set half [expr {$step / 2.0}]
    set one  [slopes $model $time $state]
    set two  [slopes $model [expr {$time + $half}] [advance $state $one $half]]
    set three [slopes $model [expr {$time + $half}] [advance $state $two $half]]
    set four [slopes $model [expr {$time + $step}] [advance $state $three $step]]
    set next {}
    foreach value $state a $one b $two c $three d $four {
        lappend next [expr {$value + $step / 6.0 * ($a + 2.0 * $b + 2.0 * $c + $d)}]
    }
    return $next
}

proc botari::equations::advance {state slopes step} {
    set next {}
    foreach value $state slope $slopes {
        lappend next [expr {$value + $step * $slope}]
    }
    return $next
}

proc botari::equations::slopes {model time state} {
    lassign $model fit sizes nodes direction ramp vdd
    lassign $state ina out
    set nfet [dict get $fit nfet]
    set pfet [dict get $fit pfet]
    dict with sizes {}

    # input ramp
    set fraction [expr {$ramp > 0.0 ? min(max($time / $ramp, 0.0), 1.0) : 1.0}]
    if {$direction eq "fall"} {
        set in [expr {$vdd * $fraction}]
    } else {
        set in [expr {$vdd * (1.0 - $fraction)}]
    }

    # transmission gate
    set high [expr {max($in, $ina)}]
    set low  [expr {min($in, $ina)}]
    set pass [expr {[botari::fit::current $nfet [expr {$vdd - $low}] [expr {$high - $low}] [expr {$wn_tg / $l_n}] $low]
        + [botari::fit::current $pfet $high [expr {$high - $low}] [expr {$wp_tg / $l_p}] [expr {$vdd - $high}]]}]
    if {$in < $ina} {
        set pass [expr {-$pass}]
    }

    # NOR output
    set down [stack $nfet [expr {$wn_in / $l_n}] [expr {$wn_foot / $l_n}] $ina $out]
    set up   [stack $pfet [expr {$wp_in / $l_p}] [expr {$wp_rst / $l_p}] [expr {$vdd - $ina}] [expr {$vdd - $out}]]
    return [list [expr {$pass / [dict get $nodes ina]}] [expr {($up - $down) / [dict get $nodes out]}]]
}

proc botari::equations::crossing {samples index level} {
    set previous [lindex $samples 0]
    foreach sample [lrange $samples 1 end] {
        set before [lindex $previous $index]
        set after  [lindex $sample $index]
        if {($before - $level) * ($after - $level) <= 0.0 && $before != $after} {
            set time [lindex $previous 0]
            return [expr {$time + ($level - $before) / ($after - $before) * ([lindex $sample 0] - $time)}]
        }
        set previous $sample
    }
    error "the waveform never crosses $level V"
}

# ---- delay -------------------------------------------------------

# Rise and fall delay of a stage in a chain of like stages: each edge is
# driven by the output ramp of the other edge, from a step, for a fixed
# number of passes.
proc botari::equations::delays {fit table sizes} {
    variable passes
    set rising  0.0
    set falling 0.0
    for {set pass 0} {$pass < $passes} {incr pass} {
        set fall [edge $fit $table $sizes fall $rising]
        set rise [edge $fit $table $sizes rise $falling]
        set rising  [dict get $rise ramp]
        set falling [dict get $fall ramp]
    }
    return [dict create rise [dict get $rise delay] fall [dict get $fall delay] \
        rise_ramp $rising fall_ramp $falling]
}
