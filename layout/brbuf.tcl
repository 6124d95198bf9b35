# ------------------------------------------------------------------
# brbuf.tcl   painted ring-node buffer that abuts the stage
# ------------------------------------------------------------------

# ---- inputs ------------------------------------------------------

# The buffer takes the stage's height, rails, well edge and rst track
# from the stage view that Magic last wrote, so the two abut in a row.
source [file join [file dirname [file dirname [file normalize [info script]]]] botari botari.tcl]

set kit   [botari::project_kit]
set grid  [expr {round([botari::kit::get $kit grid] * 1000)}]
set stage [botari::mag::read [file join $build_dir mag brstage.mag]]

dict for {name value} [botari::ring::buffer_sizes $kit] {
    set size($name) [expr {round($value * 1000)}]
}
dict for {name value} [botari::rules::values] {
    set $name $value
}
set end_run  [botari::rules::strip_end]
set gate_gap [botari::rules::gate_gap]

# ---- floor plan --------------------------------------------------
# Lower-left origin. One strip each side: first drain, input gate,
# shared source, second gate, second drain.

set half 0
lassign [dict get $stage bbox] - - - height
lassign [botari::mag::extent $stage nwell] - well_bottom
lassign [botari::mag::shape_at $stage rst] - reset_low - reset_high
lassign [botari::mag::pin $stage out] - out_y

set margin    $well_margin
set gate_one  [expr {$margin + $end_run + $size(l_buf) / 2}]
set gate_two  [expr {$gate_one + $size(l_buf) + $gate_gap}]
set x_drain   [expr {$gate_two + $size(l_buf) / 2 + $contact_gate + $contact / 2}]
set shield_x1 [expr {$x_drain + $via_half + $metal_reach + $metal1_space}]
set shield_x2 [expr {$shield_x1 + $metal1_width}]
set width     [expr {max($gate_two + $size(l_buf) / 2 + $end_run + $margin, $shield_x2)}]
set width     [expr {($width + 2 * $grid - 1) / (2 * $grid) * 2 * $grid}]
set n_base    [expr {$out_y - $contact_rise}]
set p_base    [expr {$well_bottom + $well_margin}]
set input_y   [expr {$n_base + $size(wn_buf) + $npoly_contact + $contact / 2}]
set second_y  [expr {($input_y + $p_base) / 2 / $grid * $grid}]
set output_y  $second_y
set rail_via  [expr {$height - $rail_height / 2}]

source [file join [file dirname [file normalize [info script]]] paint.tcl]

# ---- cell --------------------------------------------------------

start_cell brbuf

# ---- rails, well and rst track -----------------------------------

rect metal1 0 0 $width $rail_height
rect metal1 0 [expr {$height - $rail_height}] $width $height
rect nwell  0 $well_bottom $width $height
rect metal2 0 $reset_low $width $reset_high

# ---- devices -----------------------------------------------------

set n_gates [list [list $gate_one $size(wn_buf) $size(l_buf)] [list $gate_two $size(wn_buf) $size(l_buf)]]
set p_gates [list [list $gate_one $size(wp_buf) $size(l_buf)] [list $gate_two $size(wp_buf) $size(l_buf)]]
set n_nodes [strip ndiff ndiffc $n_base $n_gates {mid vss y}]
set p_nodes [strip pdiff pdiffc $p_base $p_gates {mid vdd y}]

proc node_x {nodes index} { return [lindex [lindex $nodes [expr {2 * $index + 1}]] 0] }
proc node_y {nodes index} { return [lindex [lindex $nodes [expr {2 * $index + 1}]] 1] }

set x_mid    [node_x $n_nodes 0]
set x_source [node_x $n_nodes 1]
set x_out    [node_x $n_nodes 2]
set y_n      [node_y $n_nodes 0]
set y_p      [node_y $p_nodes 0]

# gates run from strip to strip
foreach x [list $gate_one $gate_two] {
    set half_length [expr {$size(l_buf) / 2}]
    rect poly [expr {$x - $half_length}] [expr {$n_base + $size(wn_buf)}] \
              [expr {$x + $half_length}] $p_base
}

# ---- wiring ------------------------------------------------------

set side       [expr {$contact / 2}]
set metal_half [expr {$side + $metal_reach}]
set metal_end  [expr {$side + $mcon_reach}]

# Sources to the rails. The li stops at the mcon, because the turned
# row's buffer meets this one across the shared vdd rail.
rect locali [expr {$x_source - $side}] [expr {$rail_height / 2 - $side}] \
            [expr {$x_source + $side}] $y_n
cut viali $x_source [expr {$rail_height / 2}]
rect locali [expr {$x_source - $side}] $y_p \
            [expr {$x_source + $side}] [expr {$rail_via + $side}]
cut viali $x_source $rail_via

# input: metal2 stub from the left, metal1 up past the strip, li to the gate
via_pad $x_source $out_y
rect metal2 0 [expr {$out_y - $via_half}] [expr {$x_source + $via_half + $metal_reach}] [expr {$out_y + $via_half}]
rect metal1 [expr {$x_source - $metal_half}] $out_y [expr {$x_source + $metal_half}] [expr {$input_y + $metal_end}]
poly_pad $gate_one $input_y x
rect locali [expr {$gate_one - $side}] [expr {$input_y - $side}] [expr {$x_source + $side}] [expr {$input_y + $side}]
cut viali $x_source $input_y

# mid: both first drains on metal1, over to the second gate on li
foreach y [list $y_n $y_p] {
    cut viali $x_mid $y
}
rect metal1 [expr {$x_mid - $metal_half}] [expr {$y_n - $metal_end}] \
            [expr {$x_mid + $metal_half}] [expr {$y_p + $metal_end}]
rect metal1 [expr {$x_mid - $metal_half}] [expr {$second_y - $metal_half}] \
            [expr {$x_source + $metal_end}] [expr {$second_y + $metal_half}]
cut viali $x_source $second_y
poly_pad $gate_two $second_y x
rect locali [expr {$x_source - $side}] [expr {$second_y - $side}] [expr {$gate_two + $side}] [expr {$second_y + $side}]

# output: both second drains on metal1, with a metal2 pin between
foreach y [list $y_n $y_p] {
    cut viali $x_out $y
}
rect metal1 [expr {$x_out - $metal_half}] [expr {$y_n - $metal_end}] \
            [expr {$x_out + $metal_half}] [expr {$y_p + $metal_end}]
via_pad $x_out $output_y

# ---- shield ------------------------------------------------------

# The output moves against the ring net of the stage on the right, so
# its coupling to that stage counts about twice, and at the row ends a
# dummy buffer stands there instead. A vss strip on metal1 at the right
# edge gives every stage the same static neighbour.
if {$x_out != $x_drain} {
    error "the output drain lies at x $x_out, the shield was placed for $x_drain"
}
rect metal1 $shield_x1 0 $shield_x2 [expr {$height - $rail_height - $metal1_space}]

# ---- contacts ----------------------------------------------------

place_cuts

# ---- labels and ports --------------------------------------------

set pins [list \
    a    metal2 $x_source $out_y \
    y    metal2 $x_out    $output_y \
    vdd  metal1 [expr {$width / 2}] $rail_via \
    vss  metal1 [expr {$width / 2}] [expr {$rail_height / 2}]]

make_ports $pins

# ---- output ------------------------------------------------------

write_views brbuf 0

# Standing alone the buffer has no well or substrate taps, which the
# stages beside it carry, so its rules are checked in the ring.
puts [format "brbuf %.3f x %.3f um" [expr {$width / 1000.0}] [expr {$height / 1000.0}]]
