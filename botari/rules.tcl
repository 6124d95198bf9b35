# ------------------------------------------------------------------
# rules.tcl   layout rules shared by generators and netlists
# ------------------------------------------------------------------

# Lengths in nm: the kit's spacing and enclosure rules as the painted
# cells use them, with their margins, and a few drawing parameters.
# signoff's DRC judges what is drawn.
namespace eval botari::rules {
    variable table {
        contact       170     "licon and mcon side"
        contact_rise  210     "diffusion edge to the first contact's centre"
        contact_gate   80     "contact to gate inside a strip"
        diff_reach     60     "diffusion past a contact, one axis"
        contact_step  340     "contact pitch in a tall region"
        notch_space    75     "tall diffusion to a short gate's poly"
        field_space    75     "poly on field to diffusion"
        endcap        130     "poly past diffusion"
        pad_half_x    135     "poly pad around a poly contact, half width"
        pad_half_y    165     "poly pad around a poly contact, half height"
        li_reach       80     "li past a contact, one axis"
        li_space      170     "li to li"
        poly_space    210     "poly to poly"
        diff_space    270     "diffusion to diffusion"
        npoly_contact 190     "poly contact to n diffusion"
        ppoly_contact 235     "poly contact to p diffusion"
        well_margin   180     "nwell past p diffusion"
        rail_height   480     "supply rail height"
        tap_height    250     "substrate tap strip height"
        via_half      130     "via1 as Magic draws it, half side"
        metal_reach    30     "metal past a via, one axis"
        mcon_reach     60     "metal1 past an mcon, one axis"
        metal1_width  140     "narrowest metal1"
        metal1_space  140     "metal1 to metal1"
        metal4_width  300     "narrowest metal4"
        via2_half     140     "via2 as Magic draws it, half side"
        via3_half     160     "via3 as Magic draws it, half side"
        via2_reach     60     "metal2 past a via2 along its pad"
        wire_width    400     "ring wire on metal3 and metal4"
        wire_space    300     "metal3 or metal4 to the same layer"
        ring_width    290     "guard-ring tap width"
        ring_pitch    510     "contact pitch along the guard ring"
        nwell_tap     130     "nwell to a p tap"
    }
}

# ---- lookup ------------------------------------------------------

proc botari::rules::get {name} {
    variable table
    foreach {key value description} $table {
        if {$key eq $name} {
            return $value
        }
    }
    error "no layout rule named '$name'"
}

# every rule as name and value
proc botari::rules::values {} {
    variable table
    set values [dict create]
    foreach {key value description} $table {
        dict set values $key $value
    }
    return $values
}

# ---- diffusion strips --------------------------------------------

# A strip end runs from the gate past one contact column. Two gates in a
# strip are one contact column apart, with the gap shared by both devices.
proc botari::rules::strip_end {} {
    return [expr {[get contact_gate] + [get contact] + [get diff_reach]}]
}

proc botari::rules::gate_gap {} {
    return [expr {2 * [get contact_gate] + [get contact]}]
}
