namespace eval ::aegra::array {}

# CELL
# A cell made earlier in the session is dropped, so a second call starts clean.
proc ::aegra::array::fresh {name} {
    if {[cellname list exists $name] ne "0"} {
        cellname create aegra_scratch
        load aegra_scratch -silent
        cellname delete $name
    }
    cellname create $name
    load $name -silent
}

proc ::aegra::array::indices {items} {
    set result {}
    for {set index 0} {$index < [llength $items]} {incr index} {
        lappend result $index
    }
    return $result
}

# ROWS
# Places the leaves of each slot row side by side, bottom row first, and routes
# a channel above every row. A slot maps to {leaf nets}, where nets names the
# tracks of the s, g and d stubs ("" leaves a stub unrouted); tracks gives the
# order that breaks ties between nets. A net in more than one channel gets a
# metal-1 spine on the left that joins its tracks. Pins and spined nets run on
# to the left edge, and each pin is labelled on its lowest track.
proc ::aegra::array::build {name dir frame rows slot_map tracks pins matched} {
    fresh $name
    set width [dict get $frame width]
    set height [dict get $frame height]
    set well [dict get [::aegra::leaf::device [dict get $frame dev]] well]

    # STUBS
    set row_stubs {}
    set seen [dict create]
    foreach row $rows index [::aegra::array::indices $rows] {
        set stubs {}
        set x 0.0
        foreach slot $row {
            lassign [dict get $slot_map $slot] leaf nets
            foreach terminal {s g d} net $nets {
                if {$net ne ""} {
                    lappend stubs [expr {$x + [dict get $frame stubs $terminal]}] $net
                    dict set seen $net $index 1
                }
            }
            set x [expr {$x + $width}]
        }
        lappend row_stubs $stubs
    }
    set spined {}
    foreach net $tracks {
        if {[dict exists $seen $net] && [dict size [dict get $seen $net]] > 1} {
            lappend spined $net
        }
    }
    set reach [lsort -unique [concat $pins $spined]]

    set left 0.0
    set spines {}
    if {[llength $spined]} {
        set spines [::aegra::route::spine_columns $spined]
        set left [dict get $spines width]
    }
    set row_stubs [lmap stubs $row_stubs {
        set shifted {}
        foreach {position net} $stubs {
            lappend shifted [expr {$position + $left}] $net
        }
        set shifted
    }]

    # Every channel is as tall as the tallest, so the rows stay evenly spaced
    # and a group shared over three or more rows keeps its centroid.
    set floor 1
    foreach stubs $row_stubs {
        set plan [::aegra::route::channel 0.0 0.0 $tracks $stubs $reach]
        set floor [expr {max($floor, [dict get $plan levels])}]
    }

    set old_units [lindex [units] 0]
    set old_snap [snap]
    units internal
    snap internal

    # LEAVES AND CHANNELS
    set y 0.0
    set channels {}
    set last [expr {[llength $rows] - 1}]
    foreach row $rows stubs $row_stubs index [::aegra::array::indices $rows] {
        set x $left
        foreach slot $row {
            box values [::aegra::leaf::internal $x] [::aegra::leaf::internal $y] \
                [::aegra::leaf::internal $x] [::aegra::leaf::internal $y]
            getcell [lindex [dict get $slot_map $slot] 0]
            set x [expr {$x + $width}]
        }
        set plan [::aegra::route::channel [expr {$y + $height}] 0.0 $tracks $stubs $reach $floor]
        ::aegra::route::draw [dict get $plan shapes]
        lappend channels [dict get $plan tracks]

        set next [dict get $plan top]
        if {$well ne "" && $index < $last} {
            ::aegra::leaf::rect $left [expr {$y + $height}] $x $next $well
        }
        set y $next
    }
    if {[llength $spines]} {
        ::aegra::route::draw [::aegra::route::spines $spines $channels]
    }
    ::aegra::route::pins 0.0 $channels $pins

    snap $old_snap
    units $old_units
    select top cell
    property aegra_matched $matched
    property aegra_bulk [expr {$well eq "" ? "substrate" : $well}]
    ::aegra::save_cell $name $dir
}
