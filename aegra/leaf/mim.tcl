namespace eval ::aegra::leaf {
    # Sides from the kit's device generator; capm.1 alone would allow 1 um.
    variable capacitors {
        cap_mim_m3_1 {min_side 2 max_side 30}
    }
    variable strap_width 1.0
}

proc ::aegra::leaf::capacitor {dev} {
    variable capacitors
    if {![dict exists $capacitors $dev]} {
        error "no capacitor named $dev"
    }
    return [dict get $capacitors $dev]
}

# FRAME
# The MIM layer is centred in a tile of metal 3 that is the bottom plate.
# Each side keeps the plate's enclosure plus half the space between bottom
# plates, so abutted units keep the kit's plate space even where their metal 3
# merges. The metal-4 strap crosses the tile at mid-height and joins the top
# plates of a row.
proc ::aegra::leaf::mim_frame {dev w l} {
    variable strap_width
    set limits [capacitor $dev]
    foreach name {w l} value [list $w $l] {
        if {$value < [dict get $limits min_side] - 1e-9 || $value > [dict get $limits max_side] + 1e-9} {
            error "mim_frame: $name $value um of $dev is outside the kit's [dict get $limits min_side] to [dict get $limits max_side] um"
        }
        if {abs($value / 0.01 - round($value / 0.01)) > 1e-6} {
            error "mim_frame: $name $value um of $dev is not a multiple of 0.01 um"
        }
    }

    set margin [expr {[rule m3_mim_enclosure] + [rule mim_plate_space] / 2.0}]
    set width [snap_up [expr {$w + 2 * $margin}]]
    set height [snap_up [expr {$l + 2 * $margin}]]
    set contact [rule mim_mimcc_enclosure]
    set plate [expr {$contact - [rule m4_mimcc_enclosure]}]
    set center [expr {$height / 2.0}]
    return [dict create dev $dev w $w l $l width $width height $height margin $margin \
        contact $contact plate $plate \
        strap_bottom [on_grid [expr {$center - $strap_width / 2.0}]] \
        strap_top [on_grid [expr {$center + $strap_width / 2.0}]]]
}

# DRAWING
# Magic writes the mimcc area as via-3 cuts on the top plate, with its own
# border, so the contact is one rectangle.
proc ::aegra::leaf::draw_mim {frame} {
    dict with frame {}
    set left $margin
    set right [expr {$margin + $w}]
    set bottom $margin
    set top [expr {$margin + $l}]

    rect 0 0 $width $height m3
    rect $left $bottom $right $top mimcap
    rect [expr {$left + $plate}] [expr {$bottom + $plate}] \
        [expr {$right - $plate}] [expr {$top - $plate}] m4
    rect 0 $strap_bottom $width $strap_top m4
    rect [expr {$left + $contact}] [expr {$bottom + $contact}] \
        [expr {$right - $contact}] [expr {$top - $contact}] mimcc
}

# CELLS
proc ::aegra::leaf::mim_cell {dev w l dir} {
    set name [format "aegra_%s_unit_w%s_l%s" $dev [tag $w] [tag $l]]
    return [make $name draw_mim [mim_frame $dev $w $l] $dir]
}
