# ------------------------------------------------------------------
# paint.tcl   painting procedures shared by the generators
# ------------------------------------------------------------------

# Every length is in nm. x is measured from the global half, which a
# generator sets to its cell's centre offset (0 for lower-left origin),
# and every edge must lie on the global grid.

# Magic's internal unit is 5 nm in the sky130A technology.
proc rect {layer x1 y1 x2 y2} {
    global half grid
    set unit 5
    foreach value [list $x1 $y1 $x2 $y2] {
        if {$value != int($value) || int($value) % $grid != 0} { error "$layer edge $value is off grid" }
    }
    set left   [expr {(int(min($x1, $x2)) + $half) / $unit}]
    set right  [expr {(int(max($x1, $x2)) + $half) / $unit}]
    set bottom [expr {int(min($y1, $y2)) / $unit}]
    set top    [expr {int(max($y1, $y2)) / $unit}]
    box values ${left}i ${bottom}i ${right}i ${top}i
    paint $layer
}

# a shape and its mirror image about the centre line
proc twin {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc square {layer x y half_side} {
    rect $layer [expr {$x - $half_side}] [expr {$y - $half_side}] \
                [expr {$x + $half_side}] [expr {$y + $half_side}]
}

# Contacts go on last, so the layers they join are already there.
set cuts {}
proc cut {layer x y} {
    global cuts
    lappend cuts [list $layer $x $y]
}

proc poly_pad {x y li_axis} {
    global pad_half_x pad_half_y contact li_reach
    rect poly [expr {$x - $pad_half_x}] [expr {$y - $pad_half_y}] \
              [expr {$x + $pad_half_x}] [expr {$y + $pad_half_y}]
    set side [expr {$contact / 2}]
    set long [expr {$side + $li_reach}]
    if {$li_axis eq "x"} {
        rect locali [expr {$x - $long}] [expr {$y - $side}] [expr {$x + $long}] [expr {$y + $side}]
    } else {
        rect locali [expr {$x - $side}] [expr {$y - $long}] [expr {$x + $side}] [expr {$y + $long}]
    }
    cut polycont $x $y
}

proc via_pad {x y} {
    global via_half metal_reach
    set long [expr {$via_half + $metal_reach}]
    rect metal1 [expr {$x - $long}] [expr {$y - $via_half}] [expr {$x + $long}] [expr {$y + $via_half}]
    rect metal2 [expr {$x - $long}] [expr {$y - $via_half}] [expr {$x + $long}] [expr {$y + $via_half}]
    cut via1 $x $y
}

# A diffusion strip with its bottom edge at base. Gates are {x width
# length}; nodes name each diffusion region, "-" for one left bare.
# Returns the x and the lowest contact y of every node.
proc strip {diffusion contact_layer base gates nodes} {
    global contact contact_rise contact_gate end_run contact_step notch_space endcap li_reach
    set places {}
    set count [llength $gates]
    for {set index 0} {$index <= $count} {incr index} {
        set node [lindex $nodes $index]
        if {$index == 0} {
            lassign [lindex $gates 0] x w l
            set right [expr {$x - $l / 2}]
            set left  [expr {$right - $end_run}]
            set full  $w
            set x_contact [expr {$right - $contact_gate - $contact / 2}]
            rect $diffusion $left $base $right [expr {$base + $w}]
        } elseif {$index == $count} {
            lassign [lindex $gates end] x w l
            set left  [expr {$x + $l / 2}]
            set right [expr {$left + $end_run}]
            set full  $w
            set x_contact [expr {$left + $contact_gate + $contact / 2}]
            rect $diffusion $left $base $right [expr {$base + $w}]
        } else {
            lassign [lindex $gates [expr {$index - 1}]] x_left w_left l_left
            lassign [lindex $gates $index] x_right w_right l_right
            set left  [expr {$x_left + $l_left / 2}]
            set right [expr {$x_right - $l_right / 2}]
            set full  [expr {min($w_left, $w_right)}]
            set x_contact [expr {($left + $right) / 2}]
            rect $diffusion $left $base $right [expr {$base + $full}]
            if {$w_left > $w_right} {
                rect $diffusion $left $base [expr {$right - $notch_space}] [expr {$base + $w_left}]
            } elseif {$w_right > $w_left} {
                rect $diffusion [expr {$left + $notch_space}] $base $right [expr {$base + $w_right}]
            }
        }
        set y_first [expr {$base + $contact_rise}]
        lappend places $node [list $x_contact $y_first]
        if {$node eq "-"} { continue }

        set y $y_first
        while {$y <= $base + $full - $contact_rise} {
            cut $contact_layer $x_contact $y
            set y_last $y
            incr y $contact_step
        }
        set side [expr {$contact / 2}]
        rect locali [expr {$x_contact - $side}] [expr {$y_first - $side - $li_reach}] \
                    [expr {$x_contact + $side}] [expr {$y_last + $side + $li_reach}]
    }

    foreach gate $gates {
        lassign $gate x w l
        rect $diffusion [expr {$x - $l / 2}] $base [expr {$x + $l / 2}] [expr {$base + $w}]
        rect poly [expr {$x - $l / 2}] [expr {$base - $endcap}] \
                  [expr {$x + $l / 2}] [expr {$base + $w + $endcap}]
    }
    return $places
}

# ---- cells -------------------------------------------------------

# an empty cell of this name, loaded for painting
proc start_cell {cell} {
    drc off
    load $cell
    box values -100000i -100000i 100000i 100000i
    erase *
    erase labels
    select clear
}

proc place_cuts {} {
    global cuts contact via_half
    foreach item $cuts {
        lassign $item layer x y
        square $layer $x $y [expr {$layer eq "via1" ? $via_half : $contact / 2}]
    }
}

# ---- ports and views ---------------------------------------------

# Pins are {name layer x y} in port order. Each gets a small square of
# its layer, so the label sits on a shape of the cell itself.
proc make_ports {pins} {
    set index 1
    foreach {name layer x y} $pins {
        square $layer $x $y 50
        label $name c $layer
        port make $index
        if {$name eq "vdd"} { port use power;  port class bidirectional }
        if {$name eq "vss"} { port use ground; port class bidirectional }
        incr index
    }
}

# The .mag and the GDS, and with_lef also the LEF view, whose first
# line then names its generator.
proc write_views {cell with_lef} {
    global build_dir
    select clear
    file mkdir $build_dir/gds $build_dir/mag
    cellname filepath $cell $build_dir/mag
    writeall force $cell
    gds write $build_dir/gds/$cell.gds
    if {$with_lef} {
        file mkdir $build_dir/lef
        lef write $build_dir/lef/$cell.lef
        botari::mark_generated $build_dir/lef/$cell.lef "magic layout/run.tcl layout/$cell.tcl"
    }
}

