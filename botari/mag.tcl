# ------------------------------------------------------------------
# mag.tcl   reader of Magic cell views
# ------------------------------------------------------------------

# The ring generators place the cells as Magic last wrote them, so pin
# places and rails come from the built views, never from a second copy
# of the stage's floor plan.
namespace eval botari::mag {
    variable unit_nm 5
}

# ---- reader ------------------------------------------------------

# Returns a dict: bbox {x1 y1 x2 y2}, rects (layer -> list of boxes) and
# labels (name -> {layer x1 y1 x2 y2}), every length in nm. Only the
# sky130A technology at magscale 1 2 (5 nm a unit) is read.
proc botari::mag::read {path} {
    if {![file isfile $path]} {
        error "Magic view $path is missing"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set rects  [dict create]
    set labels [dict create]
    set layer  ""
    set tech   ""
    set scale  ""
    set number 0
    set left   ""
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        set where "$path:$number"
        switch -- [lindex $words 0] {
            magic     {}
            tech      { set tech [lindex $words 1] }
            magscale  { set scale [lrange $words 1 end] }
            timestamp {}
            <<        {
                if {[lindex $words end] ne ">>" || [llength $words] != 3} {
                    error "$where: unreadable section line '$line'"
                }
                set layer [lindex $words 1]
            }
            rect {
                if {$layer eq ""} {
                    error "$where: a rect before any layer"
                }
                set box [numbers $where [lrange $words 1 end] 4]
                if {$layer ni {checkpaint labels}} {
                    dict lappend rects $layer $box
                    set left [extend $left $box]
                }
            }
            rlabel - flabel {
                # A sticky label has an s before its box.
                set at [expr {[lindex $words 2] eq "s" ? 3 : 2}]
                if {[llength $words] < $at + 6} {
                    error "$where: unreadable label line '$line'"
                }
                set box  [numbers $where [lrange $words $at [expr {$at + 3}]] 4]
                set name [lindex $words end]
                if {[dict exists $labels $name]} {
                    error "$where: label $name appears twice"
                }
                dict set labels $name [list [lindex $words 1] {*}$box]
            }
            use - transform - box - port - properties - string - end {}
            default {
                if {[string match "<<*" [lindex $words 0]]} {
                    error "$where: unreadable section line '$line'"
                }
            }
        }
    }
    if {$tech ne "sky130A"} {
        error "$path: technology '$tech', expected sky130A"
    }
    if {$scale ne {1 2}} {
        error "$path: magscale '$scale', expected 1 2"
    }
    if {$left eq ""} {
        error "$path: no shapes"
    }
    return [dict create bbox $left rects $rects labels $labels]
}

proc botari::mag::numbers {where words count} {
    variable unit_nm
    if {[llength $words] != $count} {
        error "$where: expected $count numbers, got '$words'"
    }
    set values {}
    foreach word $words {
        if {![string is integer -strict $word]} {
            error "$where: '$word' is not a whole number of units"
        }
        lappend values [expr {$word * $unit_nm}]
    }
    return $values
}

proc botari::mag::extend {box other} {
    if {$box eq ""} {
        return $other
    }
    lassign $box x1 y1 x2 y2
    lassign $other a1 b1 a2 b2
    return [list [expr {min($x1, $a1)}] [expr {min($y1, $b1)}] [expr {max($x2, $a2)}] [expr {max($y2, $b2)}]]
}

# ---- queries -----------------------------------------------------

# centre of a label
proc botari::mag::pin {view name} {
    if {![dict exists $view labels $name]} {
        error "the view has no label $name"
    }
    lassign [dict get $view labels $name] layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

proc botari::mag::pin_layer {view name} {
    if {![dict exists $view labels $name]} {
        error "the view has no label $name"
    }
    return [lindex [dict get $view labels $name] 0]
}

# The one rect of the label's layer that holds the label's centre, so a
# rail or a track can be measured from its label.
proc botari::mag::shape_at {view name} {
    lassign [pin $view $name] x y
    set layer [pin_layer $view $name]
    set found {}
    if {[dict exists $view rects $layer]} {
        foreach box [dict get $view rects $layer] {
            lassign $box x1 y1 x2 y2
            if {$x1 <= $x && $x <= $x2 && $y1 <= $y && $y <= $y2} {
                set found [extend $found $box]
            }
        }
    }
    if {$found eq ""} {
        error "label $name lies on no $layer shape"
    }
    return $found
}

# y range of a layer's shapes
proc botari::mag::extent {view layer} {
    if {![dict exists $view rects $layer]} {
        error "the view has no $layer"
    }
    set box ""
    foreach other [dict get $view rects $layer] {
        set box [extend $box $other]
    }
    return $box
}
