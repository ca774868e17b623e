namespace eval ::aegra::capacitor {
    variable pins {top bottom}
}

proc ::aegra::capacitor {args} {
    set call [::aegra::options::capacitor $args]
    dict with call {}
    file mkdir $dir
    set pins $::aegra::capacitor::pins

    # LEAF
    set frame [::aegra::leaf::mim_frame $dev $w $l]
    set unit [::aegra::leaf::mim_cell $dev $w $l $dir]

    # LAYOUT
    ::aegra::array::fresh $name
    set old_units [lindex [units] 0]
    set old_snap [snap]
    units internal
    snap internal
    set width [dict get $frame width]
    for {set index 0} {$index < $units} {incr index} {
        set x [::aegra::leaf::internal [expr {$index * $width}]]
        box values $x 0 $x 0
        getcell $unit
    }
    ::aegra::capacitor::label_pins $frame
    snap $old_snap
    units $old_units
    ::aegra::save_cell $name $dir

    # SUBCIRCUIT
    ::aegra::spice::write $dir $name [::aegra::capacitor::subckt $name $dev $w $l $units \
        "aegra::capacitor -dev $dev -w $w -l $l -units $units -name $name"]

    return [concat $name $pins]
}

# Both pins sit on the left edge of the first unit, top on its metal-4 strap
# and bottom on the metal-3 plate below it. The label's metal is painted again
# in this cell, so the label has its own layer under it.
proc ::aegra::capacitor::label_pins {frame} {
    set size [dict get $frame margin]
    set strap_bottom [dict get $frame strap_bottom]
    set places [list top m4 $strap_bottom [dict get $frame strap_top] \
        bottom m3 0 $size]
    set index 0
    foreach {net layer bottom top} $places {
        ::aegra::leaf::rect 0 $bottom $size $top $layer
        label $net c $layer
        port make [incr index]
    }
}

# One kit device line for each unit, top plate first as Magic extracts it.
proc ::aegra::capacitor::subckt {name dev w l units comment} {
    variable pins
    set lines [list "* $comment" ".subckt $name [join $pins]"]
    for {set index 1} {$index <= $units} {incr index} {
        lappend lines [format "XC%d %s %s w=%s l=%s" $index [join $pins] \
            [::aegra::spice::model $dev] $w $l]
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}
