# ------------------------------------------------------------------
# brring8.tcl   folded 8-stage ring with dummies and guard ring
# ------------------------------------------------------------------

# ---- inputs ------------------------------------------------------

# Cells are placed as Magic last wrote them, and every pin place comes
# from those views.
source [file join [file dirname [file dirname [file normalize [info script]]]] botari botari.tcl]

set kit  [botari::project_kit]
set grid [expr {round([botari::kit::get $kit grid] * 1000)}]

dict for {name value} [botari::rules::values] {
    set $name $value
}

set views [dict create]
proc view {cell} {
    global views build_dir
    if {![dict exists $views $cell]} {
        dict set views $cell [botari::mag::read [file join $build_dir mag $cell.mag]]
    }
    return [dict get $views $cell]
}

# ---- placement ---------------------------------------------------
# Two rows that share the vdd rail. Row B is row A turned by 180
# degrees, so ring net k and ring net k+4 are drawn alike. Each stage
# has its buffer on its right (row A) or left (row B), and a stage
# dummy or a buffer dummy closes each row end.

set rows {
    A {XDS0 brstage XDB0 brbuf XS0 brstage XB0 brbuf XS1 brstage XB1 brbuf
       XS2 brstage XB2 brbuf XS3 brstage XB3 brbuf XDS1 brstage}
    B {XDS3 brstage XB7 brbuf XS7 brstage XB6 brbuf XS6 brstage XB5 brbuf
       XS5 brstage XB4 brbuf XS4 brstage XDB1 brbuf XDS2 brstage}
}

# buffer, its stage
set pairs {
    XB0 XS0  XB1 XS1  XB2 XS2  XB3 XS3  XB4 XS4  XB5 XS5  XB6 XS6  XB7 XS7
    XDB0 XDS0  XDB1 XDS2
}
set dummies {XDS0 XDS1 XDS2 XDS3}

lassign [dict get [view brstage] bbox] - - stage_width height
set instances [dict create]
set row_width ""
foreach {row cells} $rows {
    set left 0
    foreach {name cell} $cells {
        lassign [dict get [view $cell] bbox] x1 y1 x2 y2
        if {$x1 != 0 || $y1 != 0 || $y2 != $height} {
            error "$cell spans $x1 $y1 $x2 $y2, not a row cell of height $height"
        }
        dict set instances $name [dict create cell $cell row $row left $left width $x2]
        incr left $x2
    }
    if {$row_width ne "" && $row_width != $left} {
        error "row $row is $left nm wide, row A $row_width nm"
    }
    set row_width $left
}

# A cell's own point as placed. Row B lies above row A, turned.
proc place_point {name x y} {
    global instances height
    set instance [dict get $instances $name]
    set left  [dict get $instance left]
    set width [dict get $instance width]
    if {[dict get $instance row] eq "A"} {
        return [list [expr {$left + $x}] $y]
    }
    return [list [expr {$left + $width - $x}] [expr {2 * $height - $y}]]
}

proc pin_point {name pin} {
    global instances
    set cell [dict get $instances $name cell]
    return [place_point $name {*}[botari::mag::pin [view $cell] $pin]]
}

# ---- stage pins --------------------------------------------------

set stage [view brstage]
lassign [botari::mag::pin $stage out] stage_centre out_y
lassign [botari::mag::pin $stage in] - in_y
lassign [botari::mag::pin $stage c] c_x
lassign [botari::mag::pin $stage rst] - reset_y

# The ring wire leaves each stage over the out bar's outer via1, which
# lies past the c/cb wires by a wire and a space.
set out_x ""
foreach box [dict get $stage rects via1] {
    lassign $box x1 y1 x2 y2
    if {$y1 <= $out_y && $out_y <= $y2 && ($out_x eq "" || $x2 > $out_x)} {
        set out_x $x2
    }
}
set out_x [expr {$out_x - $via_half}]
set out_offset [expr {$out_x - $stage_centre}]
set pad_offset [expr {$stage_centre - $c_x}]
if {$out_offset - $pad_offset < $wire_width + $wire_space} {
    error "the out via lies [expr {$out_offset - $pad_offset}] nm from the c/cb pads"
}
lassign [botari::mag::pin [view brbuf] a] - buffer_in_y
if {$buffer_in_y != $out_y} {
    error "the buffer input lies at y $buffer_in_y, the stage output at $out_y"
}

# ---- ring tracks -------------------------------------------------

# A net between neighbours in a row runs up from the out via to its
# row's metal4 track and down to the next input. A net that changes rows
# rises to its own row's track, crosses the shared rail on metal4 to the
# other row's track at 2H - track, and drops to the input there, so its
# length is (H - out) + offset + (H - in) wherever the tracks lie. The
# row track is placed so that both kinds have one length:
# (track - out) + (pitch - offset) + (track - in) = (H - out) + offset + (H - in).
lassign [pin_point XS0 in] x0
lassign [pin_point XS1 in] x1
set pitch [expr {$x1 - $x0}]
set track [expr {$height + $out_offset - $pitch / 2}]
set track [expr {$track / $grid * $grid}]
if {2 * ($height - $track) < $wire_width + $wire_space} {
    error "the row tracks at $track and [expr {2 * $height - $track}] nm are closer than a wire and a space"
}

# ---- painting ----------------------------------------------------

set half 0
source [file join [file dirname [file normalize [info script]]] paint.tcl]

start_cell brring8
addpath $build_dir/mag

# ---- cells -------------------------------------------------------

foreach {row cells} $rows {
    foreach {name cell} $cells {
        set instance [dict get $instances $name]
        set unit 5
        set x [expr {[dict get $instance left] / $unit}]
        set y [expr {$row eq "A" ? 0 : $height / $unit}]
        box values ${x}i ${y}i ${x}i ${y}i
        if {$row eq "A"} {
            getcell $cell
        } else {
            getcell $cell 180
        }
        identify $name
        select clear
    }
}

# ---- wiring procedures -------------------------------------------

set wire_half [expr {$wire_width / 2}]

proc wire {layer x1 y1 x2 y2} {
    global wire_half
    rect $layer [expr {min($x1, $x2) - $wire_half}] [expr {min($y1, $y2) - $wire_half}] \
                [expr {max($x1, $x2) + $wire_half}] [expr {max($y1, $y2) + $wire_half}]
}

# via2 onto a metal2 pad, with the metal2 that via2 needs along x
proc via2_pad {x y} {
    global via2_half via2_reach
    set long [expr {$via2_half + $via2_reach}]
    rect metal2 [expr {$x - $long}] [expr {$y - $via2_half}] [expr {$x + $long}] [expr {$y + $via2_half}]
    square via2 $x $y $via2_half
}

proc via3_pad {x y} {
    global via3_half
    square via3 $x $y $via3_half
}

# centre-line length of every ring wire, kept to print at the end
set lengths [dict create]

# Metal3 rises from the out via to the source row's track, metal4 runs
# along the tracks (up across the rail first for a net that changes
# rows), and metal3 drops to the next input.
proc ring_net {net from to source_y sink_y} {
    global lengths
    lassign $from x1 y1
    lassign $to x2 y2
    via2_pad $x1 $y1
    via2_pad $x2 $y2
    wire metal3 $x1 $y1 $x1 $source_y
    wire metal3 $x2 $y2 $x2 $sink_y
    wire metal4 $x1 $source_y $x1 $sink_y
    wire metal4 $x1 $sink_y $x2 $sink_y
    via3_pad $x1 $source_y
    via3_pad $x2 $sink_y
    set label_x [expr {($x1 + $x2) / 2 / 5}]
    set label_y [expr {$sink_y / 5}]
    box values ${label_x}i ${label_y}i ${label_x}i ${label_y}i
    label $net c metal4
    dict set lengths $net [expr {abs($y1 - $source_y) + abs($sink_y - $source_y) + abs($x2 - $x1) + abs($y2 - $sink_y)}]
}

# a pin held at a rail, through a metal3 drop and stacked vias
proc tie {name pin rail_y} {
    lassign [pin_point $name $pin] x y
    lassign [place_point $name 0 $rail_y] - rail
    via2_pad $x $y
    wire metal3 $x $y $x $rail
    via2_pad $x $rail
    square via1 $x $rail [botari::rules::get via_half]
}

# ---- ring --------------------------------------------------------

set stages {XS0 XS1 XS2 XS3 XS4 XS5 XS6 XS7}
for {set k 0} {$k < 8} {incr k} {
    set source [lindex $stages $k]
    set sink   [lindex $stages [expr {($k + 1) % 8}]]
    set from   [place_point $source [expr {$stage_centre + $out_offset}] $out_y]
    set to     [pin_point $sink in]
    set tracks [lmap name [list $source $sink] {
        expr {[dict get $instances $name row] eq "A" ? $track : 2 * $height - $track}
    }]
    ring_net ring$k $from $to {*}$tracks
}

# ---- track shield ------------------------------------------------

# A ring net on one row's track runs opposite a ring net on the other
# row's track that moves with it, while the two crossing nets have no
# such neighbour and couple to the rails instead. Segments of a vdd
# strip on metal4 along the shared rail stand in for that neighbour.
# They repeat with the stage pitch about the centre of the turned rows,
# so every track sees the same length of strip, and they end a wire
# space short of the crossing nets' drops. The segment length was set
# with the balance bench (doc/design_review.rst, Sec. 10): longer
# segments overshoot the balance and spread the extracted capacitance
# past the row ring_cap_match.
set shield_length 2400
set shield_half   [expr {$metal4_width / 2}]
set shield_pad    [expr {$via3_half + 40}]
lassign [pin_point XS0 in] shield_x1
lassign [pin_point XS4 in] shield_x2
set shield_x1 [expr {$shield_x1 + $wire_half + $wire_space}]
set shield_x2 [expr {$shield_x2 - $wire_half - $wire_space}]
lassign [pin_point XS1 in] centre_a
lassign [pin_point XS5 in] centre_b
set ring_centre [expr {($centre_a + $centre_b) / 2}]
set segments 0
for {set centre [expr {$ring_centre - 2 * $pitch}]} {$centre <= $ring_centre + 2 * $pitch} {incr centre $pitch} {
    set x1 [expr {$centre - $shield_length / 2}]
    set x2 [expr {$centre + $shield_length / 2}]
    if {$x1 < $shield_x1 || $x2 > $shield_x2} {
        continue
    }

    # strip, then a stack down to the rail at its middle
    rect metal4 $x1 [expr {$height - $shield_half}] $x2 [expr {$height + $shield_half}]
    square metal4 $centre $height $shield_pad
    rect metal3 [expr {$centre - $wire_width}] [expr {$height - $wire_half}] \
                [expr {$centre + $wire_width}] [expr {$height + $wire_half}]
    square via3 $centre $height $via3_half
    via2_pad $centre $height
    square via1 $centre $height [botari::rules::get via_half]
    incr segments
}
if {$segments != 3} {
    error "the track shield has $segments segments, not one for each of the three tracks a row"
}

# ---- buffers -----------------------------------------------------

# The stage's out bar stops short of its edge, so metal2 joins it to
# the buffer's input stub.
set bar_half [botari::rules::get via_half]
foreach {buffer name} $pairs {
    lassign [place_point $name [expr {$stage_centre + $out_offset}] $out_y] x1 y
    lassign [place_point $name $stage_width $out_y] x2
    rect metal2 $x1 [expr {$y - $bar_half}] $x2 [expr {$y + $bar_half}]
}

# ---- dummies -----------------------------------------------------

set vss_y [expr {$rail_height / 2}]
set vdd_y [expr {$height - $rail_height / 2}]
foreach name $dummies {
    tie $name in $vss_y
    tie $name cb $vss_y
    tie $name c  $vdd_y
}

# ---- guard ring --------------------------------------------------

# A p-tap ring, half a diffusion space below and above the rows, whose
# stage taps sit half a space inside, and a full space beside the row
# ends where the well reaches the cell edge.
set inner_x1 [expr {-$diff_space}]
set inner_x2 [expr {$row_width + $diff_space}]
set inner_y1 [expr {-$diff_space / 2}]
set inner_y2 [expr {2 * $height + $diff_space / 2}]
set outer_x1 [expr {$inner_x1 - $ring_width}]
set outer_x2 [expr {$inner_x2 + $ring_width}]
set outer_y1 [expr {$inner_y1 - $ring_width}]
set outer_y2 [expr {$inner_y2 + $ring_width}]
if {$diff_space < $nwell_tap} {
    error "the guard ring would lie within $nwell_tap nm of the well"
}

set sides [list \
    [list $outer_x1 $outer_y1 $outer_x2 $inner_y1] \
    [list $outer_x1 $inner_y2 $outer_x2 $outer_y2] \
    [list $outer_x1 $outer_y1 $inner_x1 $outer_y2] \
    [list $inner_x2 $outer_y1 $outer_x2 $outer_y2]]
foreach side $sides {
    foreach layer {psubdiff locali metal1} {
        rect $layer {*}$side
    }
}

set ring_centre [expr {$ring_width / 2}]
for {set x [expr {$outer_x1 + $ring_pitch}]} {$x <= $outer_x2 - $ring_pitch} {incr x $ring_pitch} {
    foreach y [list [expr {$outer_y1 + $ring_centre}] [expr {$outer_y2 - $ring_centre}]] {
        cut psubdiffcont $x $y
        cut viali $x $y
    }
}
for {set y [expr {$outer_y1 + $ring_pitch}]} {$y <= $outer_y2 - $ring_pitch} {incr y $ring_pitch} {
    foreach x [list [expr {$outer_x1 + $ring_centre}] [expr {$outer_x2 - $ring_centre}]] {
        cut psubdiffcont $x $y
        cut viali $x $y
    }
}

# The ring's metal1 joins both vss rails along their length, because
# the gap between them is under the metal1 space.
rect metal1 $outer_x1 $inner_y1 $outer_x2 0
rect metal1 $outer_x1 [expr {2 * $height}] $outer_x2 $inner_y2
foreach y [list 0 [expr {2 * $height - $rail_height}]] {
    rect metal1 $inner_x1 $y 0 [expr {$y + $rail_height}]
    rect metal1 $row_width $y $inner_x2 [expr {$y + $rail_height}]
}

# ---- ports -------------------------------------------------------

set ports {}

# c and cb drop to the edge of their row
foreach name $stages {
    set k [string range $name 2 end]
    foreach pin {c cb} {
        lassign [pin_point $name $pin] x y
        set edge [expr {[dict get $instances $name row] eq "A" ? $outer_y1 + $wire_half : $outer_y2 - $wire_half}]
        via2_pad $x $y
        wire metal3 $x $y $x $edge
        lappend ports $pin$k metal3 $x $edge
    }
}

# rst joins both rows' tracks at the outer end of each end dummy, so
# the two crossing nets see the same rst wire at the same distance.
foreach {lower upper sense} {XDS0 XDS3 -1 XDS1 XDS2 1} {
    lassign [place_point $lower [expr {$stage_centre + $sense * $out_offset}] $reset_y] x y1
    lassign [place_point $upper [expr {$stage_centre - $sense * $out_offset}] $reset_y] x2 y2
    if {$x2 != $x} {
        error "the rst wire ends at x $x and $x2"
    }
    via2_pad $x $y1
    via2_pad $x $y2
    wire metal3 $x $y1 $x $y2
    if {$lower eq "XDS0"} {
        lappend ports rst metal3 $x $height
    }
}

# Every buffer output drops to the edge of its row, so each ring node
# sees the same wire beside it. Only XB0's is the response port.
foreach {buffer name} $pairs {
    lassign [pin_point $buffer y] x y
    set edge [expr {[dict get $instances $buffer row] eq "A" ? $outer_y1 + $wire_half : $outer_y2 - $wire_half}]
    via2_pad $x $y
    wire metal3 $x $y $x $edge
    if {$buffer eq "XB0"} {
        lappend ports resp metal3 $x $edge
    }
}

lappend ports vdd metal1 [expr {$stage_width / 2}] $height
lappend ports vss metal1 [expr {$row_width / 2}] [expr {($outer_y1 + $inner_y1) / 2}]

# ---- contacts ----------------------------------------------------

place_cuts

# ---- labels and ports --------------------------------------------

set pins {}
foreach port $botari::ring::ports {
    set at [lsearch -exact $ports $port]
    if {$at < 0 || $at % 4 != 0} {
        error "port $port was not drawn"
    }
    lappend pins {*}[lrange $ports $at [expr {$at + 3}]]
}
make_ports $pins

# ---- output ------------------------------------------------------

write_views brring8 1

set width       [expr {$outer_x2 - $outer_x1}]
set full_height [expr {$outer_y2 - $outer_y1}]
dict for {net length} $lengths {
    puts [format "brring8 %s %.3f um" $net [expr {$length / 1000.0}]]
}
drc style drc(full)
drc on
drc check
drc catchup
puts [format "brring8 %.3f x %.3f um, %.2f um2, DRC %s" \
          [expr {$width / 1000.0}] [expr {$full_height / 1000.0}] \
          [expr {$width * $full_height / 1.0e6}] [drc listall count total]]
