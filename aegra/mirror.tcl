proc ::aegra::mirror {args} {
    set call [::aegra::options::mirror $args]
    dict with call {}
    file mkdir $dir

    set row [lindex [::aegra::place::ratio $ratio $dummies] 0]
    set groups [::aegra::place::letters [llength $ratio]]
    set outputs {}
    for {set index 1} {$index < [llength $groups]} {incr index} {
        lappend outputs out$index
    }
    set pins [concat in $outputs s b]

    # LEAVES
    set frame [::aegra::leaf::mos_frame $dev $w $l]
    set unit [::aegra::leaf::cell unit $dev $w $l $dir]
    set slot_map [dict create \
        D [list [::aegra::leaf::cell dummy $dev $w $l $dir] {"" b ""}] \
        T [list [::aegra::leaf::cell tap $dev $w $l $dir] {"" b ""}] \
        A [list $unit {s in in}]]
    foreach letter [lrange $groups 1 end] net $outputs {
        dict set slot_map $letter [list $unit [list s in $net]]
    }

    # LAYOUT
    ::aegra::array::build $name $dir $frame $row $slot_map $pins

    # SUBCIRCUIT
    set devices {}
    foreach slot $row {
        switch -- $slot {
            T {}
            D {lappend devices [list $dev b b b b $w $l]}
            default {
                lassign [lindex [dict get $slot_map $slot] 1] source gate drain
                lappend devices [list $dev $drain $gate $source b $w $l]
            }
        }
    }
    set text [::aegra::spice::subckt $name $pins $devices \
        "aegra::mirror -dev $dev -w $w -l $l -ratio {$ratio} -dummies $dummies -name $name"]
    set channel [open [file join $dir $name.spice] w]
    puts -nonewline $channel $text
    close $channel

    return [concat $name $pins]
}
