# ------------------------------------------------------------------
# brstage.tcl   painted layout of the ring stage
# ------------------------------------------------------------------

# ---- inputs ------------------------------------------------------

# Sizes come through Botari's record reader, so a record that the netlist
# writer refuses is refused here with the same message. BRSTAGE_SIZING
# overrides the record, and run.tcl sets build_dir.
source [file join [file dirname [file dirname [file normalize [info script]]]] botari botari.tcl]

set sizing_file [botari::default_path cells/brstage.sizing]
if {[info exists env(BRSTAGE_SIZING)]} { set sizing_file $env(BRSTAGE_SIZING) }

set kit  [botari::project_kit]
set grid [expr {round([botari::kit::get $kit grid] * 1000)}]

# Every length below is in nm, and x is measured from the cell's centre.
proc nanometres {value} {
    global grid
    set length [expr {round($value * 1000.0)}]
    if {$length % $grid != 0} { error "$value um is off the $grid nm grid" }
    return $length
}

dict for {name value} [botari::sizes $sizing_file] {
    set size($name) [nanometres $value]
}

# ---- rules -------------------------------------------------------

dict for {name value} [botari::rules::values] {
    set $name $value
}
set gate_gap [botari::rules::gate_gap]
set end_run  [botari::rules::strip_end]
set pitch    [expr {max($size(l_p), $size(l_n)) + $gate_gap}]

# ---- floor plan --------------------------------------------------
# Rows from the bottom: vss rail, NMOS core, NMOS transmission pair,
# poly crossings and pads, PMOS strip, vdd rail.

set n_core_width [expr {max($size(wn_in), $size(wn_rst), $size(wn_foot))}]
set p_width      [expr {max($size(wp_in), $size(wp_rst), $size(wp_hold), $size(wp_tg))}]

# The p-tap and the gate poly stay half a spacing clear of the rail
# edges, so that copies flipped about either rail abut cleanly.
set tap_bottom   [expr {$diff_space / 2}]
set tap_top      [expr {$tap_bottom + $tap_height}]
set top_margin   [expr {max($well_margin, $endcap + $poly_space / 2)}]
set core_base    [expr {$tap_top + $diff_space}]
set core_top     [expr {$core_base + $n_core_width}]
# The NMOS input gates jog out under the PMOS reset pad, and the rst
# track runs just above the NMOS reset pads.
set input_pad_y  [expr {$core_top + $contact / 2 + $npoly_contact}]
set reset_y      [expr {$input_pad_y + 50}]
set jog_low      [expr {$core_top + $field_space}]
set jog_high     [expr {$jog_low + $size(l_n)}]
set reset_pad_y  [expr {$jog_high + $poly_space + $pad_half_y}]
set pass_base    [expr {$input_pad_y + $contact / 2 + $npoly_contact}]
set pass_top     [expr {$pass_base + $size(wn_tg)}]
set bar_low      [expr {$pass_top + $endcap}]
set bar_high     [expr {$bar_low + $size(l_p) + $poly_space}]
set pad_low_y    [expr {$bar_high + $size(l_p) + $poly_space + $pad_half_y}]
set pad_high_y   [expr {$pad_low_y + $pad_half_y + $contact + $contact / 2}]
set p_base       [expr {$pad_high_y + $contact / 2 + $ppoly_contact}]
set p_top        [expr {$p_base + $p_width}]
set in_pin_y     [expr {($bar_low + $bar_high + $size(l_p)) / 2}]
set x_pin        1000   ;# c and cb pins

set height [expr {max($p_top + $top_margin,
                      $p_base + $size(wp_tg) + $diff_space + $tap_top - $tap_bottom + $well_margin)}]
set strip_end [expr {3.5 * $pitch + $size(l_p) / 2 + $end_run}]
set half      [expr {int($strip_end) + $well_margin}]
set width     [expr {2 * $half}]

# ---- painting ----------------------------------------------------

source [file join [file dirname [file normalize [info script]]] paint.tcl]

# ---- cell --------------------------------------------------------

start_cell brstage

# ---- rails and taps ----------------------------------------------

set top_rail [expr {$height - $rail_height}]

rect metal1 -$half 0 $half $rail_height
rect metal1 -$half $top_rail $half $height
rect nwell  -$half [expr {$p_base - $well_margin}] $half $height

set tap_half_x [expr {$contact / 2 + 120}]
set tap_half_y [expr {($tap_top - $tap_bottom) / 2}]
set li_half_y  [expr {$contact / 2 + $li_reach}]
set ptap_y     [expr {$tap_bottom + $tap_half_y}]
set ntap_y     [expr {$height - $well_margin - $tap_half_y}]

rect psubdiff -$tap_half_x $tap_bottom $tap_half_x $tap_top
rect locali   -85 [expr {$ptap_y - $li_half_y}] 85 [expr {$ptap_y + $li_half_y}]
cut psubdiffcont 0 $ptap_y
cut viali        0 $ptap_y

rect nsubdiff -$tap_half_x [expr {$ntap_y - $tap_half_y}] $tap_half_x [expr {$ntap_y + $tap_half_y}]
rect locali   -85 [expr {$ntap_y - $li_half_y}] 85 [expr {$ntap_y + $li_half_y}]
cut nsubdiffcont 0 $ntap_y
cut viali        0 $ntap_y

# ---- devices -----------------------------------------------------

proc gate_x {position} {
    global pitch
    return [expr {int($position * $pitch)}]
}

set p_gates {}
foreach {position class} {-3.5 wp_in -2.5 wp_rst -1.5 wp_hold -0.5 wp_tg
                           0.5 wp_tg 1.5 wp_hold 2.5 wp_rst 3.5 wp_in} {
    lappend p_gates [list [gate_x $position] $size($class) $size(l_p)]
}
set p_nodes [strip pdiff pdiffc $p_base $p_gates {out - vdd ina in inb vdd - out}]

set core_gates {}
foreach {position class} {-2.5 wn_in -1.5 wn_rst -0.5 wn_foot
                           0.5 wn_foot 1.5 wn_rst 2.5 wn_in} {
    lappend core_gates [list [gate_x $position] $size($class) $size(l_n)]
}
set core_nodes [strip ndiff ndiffc $core_base $core_gates {fa vss fa out fb vss fb}]

set pass_gates [list [list [gate_x -0.5] $size(wn_tg) $size(l_n)] \
                     [list [gate_x 0.5]  $size(wn_tg) $size(l_n)]]
set pass_nodes [strip ndiff ndiffc $pass_base $pass_gates {ina in inb}]

proc node_x {nodes index} { return [lindex [lindex $nodes [expr {2 * $index + 1}]] 0] }
proc node_y {nodes index} { return [lindex [lindex $nodes [expr {2 * $index + 1}]] 1] }

# ---- gate poly ---------------------------------------------------

set p_half_length [expr {$size(l_p) / 2}]
set n_half_length [expr {$size(l_n) / 2}]
set x_tg          [gate_x 0.5]
set x_hold        [gate_x 1.5]
set x_reset       [gate_x 2.5]
set x_input       [gate_x 3.5]
set x_core_reset  $x_hold
set x_core_input  $x_reset

# NMOS input gates jog out and up to the PMOS input gates and their pads
twin poly [expr {$x_core_input - $n_half_length}] $core_base [expr {$x_core_input + $n_half_length}] $jog_high
twin poly [expr {$x_core_input - $n_half_length}] $jog_low [expr {$x_input + $p_half_length}] $jog_high
twin poly [expr {$x_input - $p_half_length}] $jog_low [expr {$x_input + $p_half_length}] $p_base
poly_pad -$x_input $pad_high_y x
poly_pad  $x_input $pad_high_y x

# PMOS reset gates down to their pads above the jogs
twin poly [expr {$x_reset - $p_half_length}] $reset_pad_y [expr {$x_reset + $p_half_length}] $p_base
poly_pad -$x_reset $reset_pad_y y
poly_pad  $x_reset $reset_pad_y y

# NMOS reset gates up to their pads above the core
twin poly [expr {$x_core_reset - $n_half_length}] $core_base [expr {$x_core_reset + $n_half_length}] $input_pad_y
poly_pad -$x_core_reset $input_pad_y x
poly_pad  $x_core_reset $input_pad_y x

# c joins PA_HOLD and PB_TG on the upper bar, which feeds NA_TG and NA_FOOT
rect poly [expr {-$x_hold - $p_half_length}] $bar_high [expr {$x_tg + $p_half_length}] [expr {$bar_high + $size(l_p)}]
rect poly [expr {-$x_hold - $p_half_length}] $bar_high [expr {-$x_hold + $p_half_length}] $p_base
rect poly [expr {$x_tg - $p_half_length}]    $bar_high [expr {$x_tg + $p_half_length}]    $p_base
rect poly [expr {-$x_tg - $n_half_length}] $core_base [expr {-$x_tg + $n_half_length}] [expr {$bar_high + $size(l_p)}]
poly_pad -$x_hold $pad_low_y x

# cb drops from PB_HOLD to the lower bar, which feeds NB_TG and NB_FOOT.
# PA_TG reaches it over li from its own pad, because the two bars cross.
rect poly [expr {$x_tg - $n_half_length}] $bar_low [expr {$x_hold + $p_half_length}] [expr {$bar_low + $size(l_p)}]
rect poly [expr {$x_hold - $p_half_length}] $bar_low [expr {$x_hold + $p_half_length}] $p_base
rect poly [expr {$x_tg - $n_half_length}] $core_base [expr {$x_tg + $n_half_length}] [expr {$bar_low + $size(l_p)}]
rect poly [expr {-$x_tg - $p_half_length}] $pad_low_y [expr {-$x_tg + $p_half_length}] $p_base
poly_pad -$x_tg   $pad_low_y y
poly_pad  $x_hold $pad_low_y x

# ---- local wiring ------------------------------------------------

set side    [expr {$contact / 2}]
set x_inner [node_x $pass_nodes 0]

# PMOS drains of ina and inb to the PMOS input pads
twin locali [expr {-$x_input - $side - $li_reach}] [expr {$pad_high_y - $side}] \
            [expr {$x_inner + $side}] [expr {$pad_high_y + $side}]
twin locali [expr {$x_inner - $side}] [expr {$pad_high_y - $side}] \
            [expr {$x_inner + $side}] [expr {[node_y $p_nodes 3] + $side}]

# NMOS reset pads to the PMOS reset pads
twin locali [expr {$x_core_reset - $side - $li_reach}] [expr {$input_pad_y - $side}] \
            [expr {$x_reset + $side}] [expr {$input_pad_y + $side}]
twin locali [expr {$x_reset - $side}] [expr {$input_pad_y - $side}] \
            [expr {$x_reset + $side}] $reset_pad_y

# c and cb pads on the lower pad row
rect locali [expr {-$x_pin - $side}] [expr {$pad_low_y - $side}] \
            [expr {-$x_hold + $side + $li_reach}] [expr {$pad_low_y + $side}]
rect locali [expr {-$x_tg - $side}] [expr {$pad_low_y - $side}] \
            [expr {$x_pin + $side}] [expr {$pad_low_y + $side}]

# vss sources down to the rail
set x_core_source [node_x $core_nodes 5]
set y_core        [node_y $core_nodes 5]
twin locali [expr {$x_core_source - $side}] [expr {$ptap_y - $li_half_y}] \
            [expr {$x_core_source + $side}] $y_core
cut viali -$x_core_source $ptap_y
cut viali  $x_core_source $ptap_y

# vdd sources up to the rail
set x_source [node_x $p_nodes 6]
set rail_via [expr {$height - $rail_height / 2}]
twin locali [expr {$x_source - $side}] [node_y $p_nodes 2] \
            [expr {$x_source + $side}] [expr {$rail_via + $side}]
cut viali -$x_source $rail_via
cut viali  $x_source $rail_via

# ---- metal wiring ------------------------------------------------

set metal_half [expr {$side + $metal_reach}]
set metal_end  [expr {$side + $mcon_reach}]

# in, ina and inb straight down from the PMOS strip to the pass pair
foreach index {0 1 2} {
    set x [node_x $pass_nodes $index]
    set y_low  [node_y $pass_nodes $index]
    set y_high [node_y $p_nodes [expr {$index + 3}]]
    set x_half [expr {$index == 1 ? $via_half : $metal_half}]
    rect metal1 [expr {$x - $x_half}] [expr {$y_low - $metal_end}] [expr {$x + $x_half}] [expr {$y_high + $metal_end}]
    cut viali $x $y_low
    cut viali $x $y_high
}

# fa and fb across their reset and input devices
set x_foot_outer [node_x $core_nodes 6]
set x_foot_inner [node_x $core_nodes 4]
twin metal1 [expr {$x_foot_inner - $metal_end}] [expr {$y_core - $metal_half}] \
            [expr {$x_foot_outer + $metal_end}] [expr {$y_core + $metal_half}]
foreach x [list $x_foot_inner $x_foot_outer] {
    cut viali -$x $y_core
    cut viali  $x $y_core
}

# out down both sides, then across the core on metal2 over fa and fb
set x_out_p   [node_x $p_nodes 8]
set y_out_p   [node_y $p_nodes 8]
set y_out_n   [node_y $core_nodes 3]
set out_reach [expr {$via_half + $metal_reach}]
twin metal1 [expr {$x_out_p - $metal_half}] [expr {$y_out_n - $via_half}] \
            [expr {$x_out_p + $metal_half}] [expr {$y_out_p + $metal_end}]
rect metal2 [expr {-$x_out_p - $out_reach}] [expr {$y_out_n - $via_half}] \
            [expr {$x_out_p + $out_reach}] [expr {$y_out_n + $via_half}]
cut viali 0 $y_out_n
foreach x [list -$x_out_p $x_out_p] {
    cut viali $x $y_out_p
    via_pad $x $y_out_n
}

# rst track across the full width
rect metal2 -$half [expr {$reset_y - $via_half}] $half [expr {$reset_y + $via_half}]
foreach x [list -$x_reset $x_reset] {
    cut viali $x $reset_y
    via_pad $x $reset_y
}

# pins for the ring
via_pad 0 $in_pin_y
via_pad 0 $y_out_n
foreach x [list -$x_pin $x_pin] {
    cut viali $x $pad_low_y
    via_pad $x $pad_low_y
}

# ---- contacts ----------------------------------------------------

place_cuts

# ---- labels and ports --------------------------------------------

set pins [list \
    in   metal2 0                    $in_pin_y \
    out  metal2 0                    $y_out_n \
    rst  metal2 0                    $reset_y \
    c    metal2 -$x_pin              $pad_low_y \
    cb   metal2 $x_pin               $pad_low_y \
    vdd  metal1 0                    $rail_via \
    vss  metal1 0                    [expr {$rail_height / 2}]]

make_ports $pins

# ---- output ------------------------------------------------------

write_views brstage 1

drc style drc(full)
drc on
drc check
drc catchup
puts [format "brstage %.3f x %.3f um, %.2f um2, DRC %s" \
          [expr {$width / 1000.0}] [expr {$height / 1000.0}] \
          [expr {$width * $height / 1.0e6}] [drc listall count total]]
