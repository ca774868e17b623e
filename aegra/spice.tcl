namespace eval ::aegra::spice {}

proc ::aegra::spice::model {dev} {
    return sky130_fd_pr__$dev
}

# One kit device line for each unit and each dummy, never an m= on our own subcircuit.
proc ::aegra::spice::subckt {name pins devices comment} {
    set lines [list "* $comment" ".subckt $name [join $pins]"]
    set index 0
    foreach device $devices {
        lassign $device dev d g s b w l
        lappend lines [format "XM%d %s %s %s %s %s w=%s l=%s" \
            [incr index] $d $g $s $b [model $dev] $w $l]
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}
