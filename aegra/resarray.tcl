namespace eval ::aegra::resarray {}

proc ::aegra::resarray {args} {
    set call [::aegra::options::resarray $args]
    dict with call {}
    file mkdir $dir

    set names [dict keys $units]
    set grid [::aegra::resarray::grid [dict values $units] $names $interdigitate $rows $dummies]
    set w [dict get [::aegra::leaf::device $dev] w]

    # LEAVES
    set frame [::aegra::leaf::frame $dev $w $l]
    set segment [::aegra::leaf::cell segment $dev $w $l $dir]
    set slot_map [dict create \
        T [list [::aegra::leaf::cell tap $dev $w $l $dir] {"" b ""}] \
        D [list $segment {b "" b}]]

    # CHAIN
    lassign [::aegra::resarray::chain $grid $units] placed links
    foreach {key nets} $links {
        dict set slot_map $key [list $segment $nets]
    }
    set pins {}
    foreach resistor $names {
        lappend pins ${resistor}_a ${resistor}_b
    }
    lappend pins b
    set tracks $pins
    foreach {key nets} $links {
        foreach net $nets {
            if {$net ne "" && $net ni $tracks} {
                lappend tracks $net
            }
        }
    }
    set matched {}
    if {($interdigitate || $rows > 1) && [llength $names] > 1} {
        set matched [lmap resistor $names {string cat $resistor _a}]
    }

    # LAYOUT
    ::aegra::array::build $name $dir $frame $placed $slot_map $tracks $pins $matched

    # SUBCIRCUIT
    set segments {}
    foreach slot [concat {*}$placed] {
        if {$slot ne "T"} {
            lassign [lindex [dict get $slot_map $slot] 1] from - to
            lappend segments [list $dev $from $to b $l]
        }
    }
    set flags [expr {$interdigitate ? " -interdigitate" : ""}]
    if {$rows > 1} {
        append flags " -rows $rows"
    }
    ::aegra::spice::write $dir $name [::aegra::spice::resistors $name $pins $segments \
        "aegra::resarray -dev $dev -l $l -units {$units}$flags -dummies $dummies -name $name"]

    return [concat $name $pins]
}

# PLACEMENT
# One row interleaves the resistors or stands them side by side. In more rows
# the rows are mirrored in pairs, interleaved as for device arrays or with
# each resistor's segments together, so that short series links stay short.
proc ::aegra::resarray::grid {counts names interdigitate rows dummies} {
    if {$rows == 1} {
        if {$interdigitate} {
            return [::aegra::place::ratio $counts $dummies $names]
        }
        return [::aegra::place::side_by_side $counts $dummies]
    }
    if {$interdigitate} {
        return [::aegra::place::devices $counts $rows $dummies $names]
    }
    return [::aegra::place::mirrored $counts $rows $dummies $names]
}

# CHAIN
# Each resistor's segments are joined in series from left to right and from the
# bottom row up: segment k runs from link k-1 to link k, the first from NAME_a
# and the last to NAME_b. Returns the rows with a key for every segment slot,
# and each key's {from "" to} nets.
proc ::aegra::resarray::chain {grid units} {
    set names [dict keys $units]
    set letters [::aegra::place::letters [llength $names]]
    set seen [dict create]
    set rows {}
    set links {}
    foreach slots $grid {
        set row {}
        foreach slot $slots {
            if {$slot in {T D}} {
                lappend row $slot
                continue
            }
            set resistor [lindex $names [lsearch -exact $letters $slot]]
            set count [dict get $units $resistor]
            dict incr seen $slot
            set index [dict get $seen $slot]
            set from [expr {$index == 1 ? "${resistor}_a" : "${resistor}_[expr {$index - 1}]"}]
            set to [expr {$index == $count ? "${resistor}_b" : "${resistor}_$index"}]
            lappend row $slot$index
            lappend links $slot$index [list $from "" $to]
        }
        lappend rows $row
    }
    return [list $rows $links]
}
