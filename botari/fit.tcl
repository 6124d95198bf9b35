# ------------------------------------------------------------------
# fit.tcl   alpha-power device fit from dc sweeps
# ------------------------------------------------------------------

namespace eval botari::fit {
    variable length   0.15
    variable step     0.01
    variable width    1.0
    variable window   0.03
}

# ---- sweep deck --------------------------------------------------

# Both devices sit at one reference size, 1 um by 0.15 um. The gate, drain
# and bulk sources of the pfet hang from vdd, so every sweep runs over a
# magnitude from 0 to vdd.
proc botari::fit::job {kit corner} {
    variable width
    variable length
    variable step
    set vdd   [dict get $corner vdd]
    set half  [expr {$vdd / 2.0}]
    set nfet  [botari::kit::get $kit nfet]
    set pfet  [botari::kit::get $kit pfet]
    set size  "w=$width l=$length"

    set circuit [list \
        "Vdd  vdd 0   $vdd" \
        "XMN  dn  gn  0   0   $nfet $size" \
        "Vgn  gn  0   $vdd" \
        "Vdn  dn  0   $vdd" \
        "XMNB db  gb  0   bn  $nfet $size" \
        "Vgb  gb  0   $vdd" \
        "Vdb  db  0   $vdd" \
        "Vbn  0   bn  $half" \
        "XMP  dp  gp  vdd vdd $pfet $size" \
        "Vgp  vdd gp  $vdd" \
        "Vdp  vdd dp  $vdd" \
        "XMPB dq  gq  vdd bp  $pfet $size" \
        "Vgq  vdd gq  $vdd" \
        "Vdq  vdd dq  $vdd" \
        "Vbp  bp  vdd $half"]

    set control [list \
        "dc Vgn 0 $vdd $step" \
        "wrdata n_gate.dat abs(i(Vdn))" \
        "dc Vdn 0 $vdd $step" \
        "wrdata n_drain.dat abs(i(Vdn))" \
        "dc Vgb 0 $vdd $step" \
        "wrdata n_body.dat abs(i(Vdb))" \
        "dc Vgp 0 $vdd $step" \
        "wrdata p_gate.dat abs(i(Vdp))" \
        "dc Vdp 0 $vdd $step" \
        "wrdata p_drain.dat abs(i(Vdp))" \
        "dc Vgq 0 $vdd $step" \
        "wrdata p_body.dat abs(i(Vdq))"]

    return [dict create tag fit corner $corner \
        header [botari::kit::header $kit $corner] circuit $circuit control $control \
        tables {n_gate n_drain n_body p_gate p_drain p_body}]
}

# ---- alpha-power fit ---------------------------------------------

# Fit of I = K (W/L) (Vgs - Vt)^alpha to a sweep of Vgs at |Vds| = vdd.
# Points below window x the largest current are left out, so the fit
# holds from just above threshold to full drive. For each trial Vt, alpha
# and K follow from a least-squares line of ln I against ln(Vgs - Vt);
# Vt is the one of least residual, by a 10 mV scan and golden-section
# refinement. The points are sorted first, so the sums are taken in one
# order whatever order the sweep arrives in.
proc botari::fit::alpha_power {sweep {ratio 1.0}} {
    variable window

    # fit window
    set points [sorted $sweep]
    set largest [peak $points]
    if {$largest <= 0.0} {
        error "sweep carries no current"
    }
    set used {}
    foreach point $points {
        if {[lindex $point 1] >= $window * $largest} {
            lappend used $point
        }
    }
    if {[llength $used] < 5} {
        error "sweep has [llength $used] points above threshold, fewer than the 5 a fit needs"
    }

    # threshold scan
    set lowest [lindex $used 0 0]
    set bottom [expr {max(0.0, $lowest - 1.0)}]
    set top    [expr {$lowest - 0.001}]
    if {$top <= $bottom} {
        error "sweep starts its current at $lowest V, too low to place a threshold"
    }

    set best   $bottom
    set least  [lindex [regression $used $bottom] 2]
    set trials [expr {int(ceil(($top - $bottom) / 0.01))}]
    for {set index 1} {$index <= $trials} {incr index} {
        set threshold [expr {min($top, $bottom + $index * 0.01)}]
        set residual  [lindex [regression $used $threshold] 2]
        if {$residual < $least} {
            set least $residual
            set best  $threshold
        }
    }

    set threshold [golden [list botari::fit::residual $used] \
        [expr {max($bottom, $best - 0.01)}] [expr {min($top, $best + 0.01)}] 1e-7]
    lassign [regression $used $threshold] alpha scale
    return [dict create vt $threshold alpha $alpha k [expr {$scale / $ratio}] points [llength $used]]
}

# largest current
proc botari::fit::peak {points} {
    set largest 0.0
    foreach point $points {
        set largest [expr {max($largest, [lindex $point 1])}]
    }
    return $largest
}

proc botari::fit::sorted {sweep} {
    set number "^$botari::ngspice::number\$"
    foreach point $sweep {
        if {[llength $point] != 2 || ![regexp $number [lindex $point 0]] || ![regexp $number [lindex $point 1]]} {
            error "sweep point '$point' is not a voltage and a current"
        }
    }
    set points [lsort -real -index 0 [lsort -real -index 1 $sweep]]
    set previous {}
    foreach point $points {
        if {$previous ne "" && [lindex $point 0] == [lindex $previous 0]} {
            error "sweep holds voltage [lindex $point 0] twice"
        }
        set previous $point
    }
    return $points
}

# log-log least squares
proc botari::fit::regression {points threshold} {
    set count 0
    set sx    0.0
    set sy    0.0
    set sxx   0.0
    set sxy   0.0
    foreach point $points {
        lassign $point voltage current
        set x [expr {log($voltage - $threshold)}]
        set y [expr {log($current)}]
        incr count
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set alpha     [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    set intercept [expr {($sy - $alpha * $sx) / $count}]

    set residual 0.0
    foreach point $points {
        lassign $point voltage current
        set error_term [expr {log($current) - $intercept - $alpha * log($voltage - $threshold)}]
        set residual   [expr {$residual + $error_term * $error_term}]
    }
    return [list $alpha [expr {exp($intercept)}] $residual]
}

proc botari::fit::residual {points threshold} {
    return [lindex [regression $points $threshold] 2]
}

proc botari::fit::golden {function low high tolerance} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set left  [expr {$high - $ratio * ($high - $low)}]
    set right [expr {$low + $ratio * ($high - $low)}]
    set value_left  [{*}$function $left]
    set value_right [{*}$function $right]
    while {$high - $low > $tolerance} {
        if {$value_left <= $value_right} {
            set high   $right
            set right  $left
            set value_right $value_left
            set left   [expr {$high - $ratio * ($high - $low)}]
            set value_left  [{*}$function $left]
        } else {
            set low    $left
            set left   $right
            set value_left  $value_right
            set right  [expr {$low + $ratio * ($high - $low)}]
            set value_right [{*}$function $right]
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# ---- drain sweep -------------------------------------------------

# Below saturation the current is Isat x (2 - u) u with u = Vds / Vdsat
# (Sakurai-Newton), and at every Vds it carries a length-modulation factor
# 1 + lambda (Vds - vdd), which is 1 where the gate sweep was taken.
# Vdsat at full drive and lambda are fitted together to a sweep of Vds at
# |Vgs| = vdd, by least squares of the relative error: golden section on
# lambda over golden section on Vdsat.
proc botari::fit::drain {sweep device ratio} {
    set vdd    [dict get $device vdd]
    set points {}
    foreach point [sorted $sweep] {
        if {[lindex $point 0] > 0.0 && [lindex $point 1] > 0.0} {
            lappend points $point
        }
    }
    if {[llength $points] < 5} {
        error "drain sweep has [llength $points] points with current, fewer than the 5 a fit needs"
    }

    set full   [expr {[dict get $device k] * $ratio * pow($vdd - [dict get $device vt], [dict get $device alpha])}]
    set lambda [golden [list botari::fit::drain_best $points $full $vdd] 0.0 [expr {0.9 / $vdd}] 1e-5]
    set vdsat  [golden [list botari::fit::drain_residual $points $full $vdd $lambda] 0.05 [expr {3.0 * $vdd}] 1e-5]
    return [list $vdsat $lambda]
}

proc botari::fit::drain_best {points full vdd lambda} {
    set vdsat [golden [list botari::fit::drain_residual $points $full $vdd $lambda] 0.05 [expr {3.0 * $vdd}] 1e-5]
    return [drain_residual $points $full $vdd $lambda $vdsat]
}

proc botari::fit::drain_residual {points full vdd lambda vdsat} {
    set residual 0.0
    foreach point $points {
        lassign $point voltage current
        set u          [expr {min($voltage / $vdsat, 1.0)}]
        set model      [expr {$full * (2.0 - $u) * $u * (1.0 + $lambda * ($voltage - $vdd))}]
        set error_term [expr {$model / $current - 1.0}]
        set residual   [expr {$residual + $error_term * $error_term}]
    }
    return $residual
}

# ---- device current ----------------------------------------------

# Drain current magnitude of a device of W/L ratio at |Vgs|, |Vds| and
# source-bulk reverse bias vsb, with Vdsat scaled as (Vgs - Vt)^(alpha/2)
# from its value at full drive.
proc botari::fit::current {device vgs vds ratio {vsb 0.0}} {
    dict with device {}
    set drive [expr {$vgs - $vt - $eta * $vsb}]
    if {$drive <= 0.0 || $vds <= 0.0} {
        return 0.0
    }
    set saturation [expr {$vdsat * pow($drive / ($vdd - $vt), $alpha / 2.0)}]
    set u          [expr {min($vds / $saturation, 1.0)}]
    return [expr {$k * $ratio * pow($drive, $alpha) * (2.0 - $u) * $u * (1.0 + $lambda * ($vds - $vdd))}]
}

# ---- corners -----------------------------------------------------

# One device from its three sweeps, each a list of {|V| |I|} points: the
# gate sweep gives Vt, K and alpha, the drain sweep Vdsat and lambda, and
# the gate sweep at |Vsb| = vdd/2 the body coefficient eta, the rise of
# Vt per volt of Vsb.
proc botari::fit::device {gate drain body vdd} {
    variable width
    variable length
    set ratio  [expr {$width / $length}]
    set device [alpha_power $gate $ratio]
    dict unset device points
    dict set device vdd $vdd
    lassign [drain $drain $device $ratio] vdsat lambda
    dict set device vdsat  $vdsat
    dict set device lambda $lambda
    set biased [alpha_power $body $ratio]
    dict set device eta [expr {([dict get $biased vt] - [dict get $device vt]) / ($vdd / 2.0)}]
    return $device
}

# both devices per corner
proc botari::fit::corners {kit corners} {
    set jobs {}
    foreach corner $corners {
        lappend jobs [job $kit $corner]
    }
    set fits  [dict create]
    foreach corner $corners result [botari::ngspice::batch $jobs] {
        set vdd    [dict get $corner vdd]
        set tables [dict get $result tables]
        set name   [dict get $corner name]
        foreach type {nfet pfet} prefix {n p} {
            dict set fits $name $type [device [dict get $tables ${prefix}_gate] \
                [dict get $tables ${prefix}_drain] [dict get $tables ${prefix}_body] $vdd]
        }
    }
    return $fits
}
