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

# Current of a stack of two devices, one switching (gate at gate) and one
# fully on, all voltages taken as magnitudes from the rail. The order is
# {switching on} for the switching device at the output, or {on switching}
# for the on device there. The device at the output sees the drop across
# the one at the rail as its source-bulk bias. The stack is treated as
# quasi-static: the middle node holds no charge and sits where both
# currents are equal, found by regula falsi (Illinois). The parallel rst
# device is off and left out.
proc botari::equations::stack {device order switching on gate out} {
    variable steps
    if {$out <= 0.0 || $gate <= [dict get $device vt]} {
        return 0.0
    }
    set vdd [dict get $device vdd]
    switch -- $order {
        "switching on" {
            lassign [list $switching $gate $on $vdd] upper upper_gate lower lower_gate
        }
        "on switching" {
            lassign [list $on $vdd $switching $gate] upper upper_gate lower lower_gate
        }
        default {
            error "stack order '$order' is neither {switching on} nor {on switching}"
        }
    }

    # drop across the rail device
    set low  0.0
    set high $out
    set value_low  [expr {-[botari::fit::current $device $upper_gate $out $upper]}]
    set value_high [botari::fit::current $device $lower_gate $out $lower]
    set side 0
    for {set step 0} {$step < $steps && $high - $low > 1e-9} {incr step} {
        set drop  [expr {($low * $value_high - $high * $value_low) / ($value_high - $value_low)}]
        set current [botari::fit::current $device [expr {$upper_gate - $drop}] [expr {$out - $drop}] $upper $drop]
        set value [expr {[botari::fit::current $device $lower_gate $drop $lower] - $current}]
        if {$value == 0.0} {
            return $current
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
    return [botari::fit::current $device [expr {$upper_gate - $drop}] [expr {$out - $drop}] $upper $drop]
}

# ---- trip point --------------------------------------------------

# NOR A networks, rst low: the footer sits at the output so that it
# isolates the unselected NOR, and the reset pfet sits at vdd
proc botari::equations::pull_up {fit sizes vin vout} {
    set pfet   [dict get $fit pfet]
    set vdd    [dict get $pfet vdd]
    set length [dict get $sizes l_p]
    return [stack $pfet {switching on} [expr {[dict get $sizes wp_in] / $length}] \
        [expr {[dict get $sizes wp_rst] / $length}] [expr {$vdd - $vin}] [expr {$vdd - $vout}]]
}

proc botari::equations::pull_down {fit sizes vin vout} {
    set nfet   [dict get $fit nfet]
    set length [dict get $sizes l_n]
    return [stack $nfet {on switching} [expr {[dict get $sizes wn_in] / $length}] \
        [expr {[dict get $sizes wn_foot] / $length}] $vin $vout]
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
# drain. The output carries the pull-up and footer drains of both NORs and
# the next stage's input: both transmission gates, and behind the on one
# its NOR gates and hold drain, lumped because that gate's resistance only
# delays them. The unselected footer is off and hides its stack. Node fa
# behind the on footer follows out up to a threshold below vdd, so its
# charge (footer channel, reset and input drains) is lumped with out while
# the stack current stays quasi-static. Without it the delays come out
# 20 to 30 % short. Diffusion is shared between gates except at the strip
# ends that the netlist writer names: the pull-up drains at out, the nfet
# pass drains at ina and inb, and the input nfet drains at fa and fb.
proc botari::equations::nodes {table sizes} {
    dict with table {}
    dict with sizes {}
    set pass_end [expr {($end_n - $diffusion_n) * $wn_tg}]
    set ina [expr {$gate_p * $wp_in + $gate_n * $wn_in + ($channel_n * $wn_tg + $channel_p * $wp_tg) / 2.0
        + $diffusion_p * $wp_hold + $pass_end}]
    set own [expr {2.0 * $end_p * $wp_in + ($diffusion_n + $channel_n) * $wn_foot + $diffusion_n * $wn_rst
        + $end_n * $wn_in}]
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
    set down [pull_down $fit $sizes $ina $out]
    set up   [pull_up $fit $sizes $ina $out]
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
