namespace eval ::aegra::devices {}

proc ::aegra::devices {args} {
    set call [::aegra::options::devices $args]
    dict with call {}
    file mkdir $dir

    set names [lmap {group nets count} $groups {set group}]
    set counts [lmap {group nets count} $groups {set count}]
    if {$match eq "centroid"} {
        set grid [::aegra::place::devices $counts $rows $dummies $names]
        set matched [::aegra::devices::matched $groups]
    } else {
        set grid [::aegra::place::in_order $counts $rows $dummies]
        set matched {}
    }
    set pins [::aegra::devices::pins $groups]

    # LEAVES
    set frame [::aegra::leaf::mos_frame $dev $w $l]
    set unit [::aegra::leaf::cell unit $dev $w $l $dir]
    set slot_map [dict create \
        D [list [::aegra::leaf::cell dummy $dev $w $l $dir] {"" b ""}] \
        T [list [::aegra::leaf::cell tap $dev $w $l $dir] {"" b ""}]]
    foreach letter [::aegra::place::letters [llength $names]] {group nets count} $groups {
        lassign $nets drain gate source
        dict set slot_map $letter [list $unit [list $source $gate $drain]]
    }

    # LAYOUT
    ::aegra::array::build $name $dir $frame $grid $slot_map $pins $pins $matched

    # SUBCIRCUIT
    # The groups are retyped as one line, because a call may spread them over several.
    set devices [::aegra::spice::devices $grid $slot_map $dev $w $l]
    ::aegra::spice::write $dir $name [::aegra::spice::subckt $name $pins $devices \
        "aegra::devices -dev $dev -w $w -l $l -groups {[list {*}$groups]} -rows $rows -dummies $dummies -match $match -name $name"]

    return [concat $name $pins]
}

# Distinct nets of the groups in order of first appearance, then the body.
proc ::aegra::devices::pins {groups} {
    set pins {}
    foreach {group nets count} $groups {
        foreach net $nets {
            if {$net ni $pins} {
                lappend pins $net
            }
        }
    }
    return [concat $pins b]
}

# MATCHED NETS
# The centroid check puts a unit in the group of any declared net on either of
# its diffusions. A group stacked on another (its source is another group's
# drain, as a cascode) would join two groups, so only the drains of the groups
# that are not stacked are declared, less any drain that a stacked group also
# drives. Groups on one drain are one group.
proc ::aegra::devices::matched {groups} {
    set drains [lmap {group nets count} $groups {lindex $nets 0}]
    set free {}
    set stacked {}
    set index 0
    foreach {group nets count} $groups {
        lassign $nets drain gate source
        if {$source in [lreplace $drains $index $index]} {
            lappend stacked $drain
        } elseif {$drain ni $free} {
            lappend free $drain
        }
        incr index
    }
    return [lmap drain $free {
        if {$drain in $stacked} continue
        set drain
    }]
}
