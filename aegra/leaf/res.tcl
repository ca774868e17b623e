# DEVICE
# Magic extracts l as the drawn body plus length_offset (its l=l+0.16), so the
# body is drawn that much shorter than the l of the netlist.
dict set ::aegra::leaf::devices res_xhigh_po_0p69 {
    frame res_frame body xres head xpc tap psd tapcontact psc well {}
    w 0.69 min_w 0.69 max_w 0.69 min_l 0.5 length_offset 0.16
}

# In Magic's sky130 types xres is the 2 kOhm/sq res_xhigh_po and ppres the
# 300 Ohm/sq res_high_po; both have the same heads and the same length offset.
dict set ::aegra::leaf::devices res_high_po_0p69 {
    frame res_frame body ppres head xpc tap psd tapcontact psc well {}
    w 0.69 min_w 0.69 max_w 0.69 min_l 0.5 length_offset 0.16
}

# FRAME
# From the bottom: substrate tap strip, bottom head, body, top head, then the
# tile edge. The body is centred, and the band beside it on each side is as
# wide as keeps a tap column's diffusion, inset by the strip margin, clear of
# the bodies next to it. The source stub rises in the left band.
proc ::aegra::leaf::res_frame {dev w l} {
    set kind [device $dev]
    if {abs($w - [dict get $kind w]) > 1e-9} {
        error "res_frame: $dev is drawn [dict get $kind w] um wide, not $w um"
    }
    if {$l < [dict get $kind min_l] - 1e-9} {
        error "res_frame: l $l um of $dev is below the kit's minimum of [dict get $kind min_l] um"
    }
    if {abs($l / 0.01 - round($l / 0.01)) > 1e-6} {
        error "res_frame: l $l um of $dev is not a multiple of 0.01 um"
    }
    # Magic applies the resistor's width rule along the body too, so the kit's
    # shortest segment, with a 0.34 um body, fails its DRC.
    set body [expr {$l - [dict get $kind length_offset]}]
    if {$body < [rule res_width] - 1e-9} {
        error "res_frame: l $l um of $dev draws a [format %.2f $body] um body, shorter than the [rule res_width] um minimum width that Magic checks along it"
    }

    set stub [expr {2 * [rule m1_via_enclosure] + [rule via_size]}]
    set margin [expr {max([rule nwell_pdiff_enclosure], [rule diff_space] / 2.0)}]
    set side [expr {[rule res_diff_space] - $margin}]
    if {$side < $stub} {
        error "res_frame: the $side um band beside the body cannot hold a $stub um stub"
    }
    set width [snap_up [expr {$w + 2 * $side}]]
    set center [expr {$width / 2.0}]

    set strip_bottom $margin
    set strip_top [expr {$strip_bottom + [rule licon_size] + 2 * [rule tap_licon_end]}]
    set head_bottom [expr {$strip_top + [rule res_diff_space]}]
    set body_bottom [expr {$head_bottom + [rule res_head_length]}]
    set body_top [expr {$body_bottom + $body}]
    set head_top [expr {$body_top + [rule res_head_length]}]
    set height [snap_up [expr {$head_top + [rule res_diff_space] - $margin}]]

    # The tap leaf is draw_tap of mos.tcl, whose contact column runs from
    # diff_bottom to diff_top; here it spans the two heads.
    return [dict create dev $dev w $w l $l width $width height $height \
        center $center side $side stub $stub margin $margin \
        strip_bottom $strip_bottom strip_top $strip_top \
        head_bottom $head_bottom body_bottom $body_bottom body_top $body_top head_top $head_top \
        diff_bottom $head_bottom diff_top $head_top \
        stubs [dict create s [on_grid [expr {$side / 2.0}]] g [on_grid $center] \
            d [on_grid $center]]]
}

# DRAWING
# Each head is one contact region, which Magic writes as a single licon slot.
# The bottom head's metal runs left to the source stub, so no metal crosses the body.
proc ::aegra::leaf::draw_segment {frame} {
    strip $frame
    dict with frame {}
    set kind [device $dev]

    set left [expr {$center - $w / 2.0}]
    set right [expr {$center + $w / 2.0}]
    rect $left $head_bottom $right $body_bottom [dict get $kind head]
    rect $left $body_bottom $right $body_top [dict get $kind body]
    rect $left $body_top $right $head_top [dict get $kind head]

    set half [expr {[rule mcon_size] / 2.0}]
    set end [rule m1_mcon_end]
    foreach bottom [list $head_bottom $body_top] top [list $body_bottom $head_top] {
        rect [expr {$center - $half}] [expr {$bottom + $end}] \
            [expr {$center + $half}] [expr {$top - $end}] mcon
    }

    set source [dict get $stubs s]
    rect [expr {$source - $stub / 2.0}] $head_bottom [expr {$center + $stub / 2.0}] $body_bottom m1
    rect [expr {$source - $stub / 2.0}] $head_bottom [expr {$source + $stub / 2.0}] $height m1
    rect [expr {$center - $stub / 2.0}] $body_top [expr {$center + $stub / 2.0}] $height m1
}
