namespace eval ::aegra::route {
    variable track_width 0.30
    variable track_pitch 0.50
    variable track_gap 0.20
}

# CHANNEL PLAN
# Metal-2 tracks above the row and a metal-1 stub from each terminal up to its
# net's track. A track spans only its own stubs, and a net in reach runs on to
# the left edge. Nets whose spans stay a gap apart share a height, taken by
# left edge first, so the channel is as tall as its densest point, or as
# tall as floor heights. Order only breaks ties. Returns rectangles
# {layer x1 y1 x2 y2 net}, the top, the height of each net's track and the
# heights used.
proc ::aegra::route::channel {bottom left order stubs {reach {}} {floor 1}} {
    variable track_width
    variable track_pitch
    variable track_gap
    set stub [expr {2 * [::aegra::leaf::rule m1_via_enclosure] + [::aegra::leaf::rule via_size]}]
    # Magic's via1 type is the metal overlap around the cut, one stub wide.
    set via_half [expr {$stub / 2.0}]
    set end [expr {[::aegra::leaf::rule m1_via_end] - [::aegra::leaf::rule m1_via_enclosure]}]
    set track_end [expr {$via_half + [::aegra::leaf::rule m2_via_end] - [::aegra::leaf::rule m2_via_enclosure]}]

    # SPANS
    set rank [dict create]
    foreach net $order {
        if {[dict exists $rank $net]} {
            error "net $net has two tracks"
        }
        dict set rank $net [dict size $rank]
    }
    set spans [dict create]
    foreach {x net} $stubs {
        if {![dict exists $rank $net]} {
            error "stub at x $x names net $net, which has no track"
        }
        set from [expr {$x - $track_end}]
        set to [expr {$x + $track_end}]
        if {$net in $reach} {
            set from $left
        }
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            set from [expr {min($from, $low)}]
            set to [expr {max($to, $high)}]
        }
        dict set spans $net [list [::aegra::leaf::on_grid $from] [::aegra::leaf::on_grid $to]]
    }

    # LEFT EDGE
    set queue {}
    dict for {net span} $spans {
        lappend queue [list [lindex $span 0] [dict get $rank $net] $net]
    }
    set ends {}
    set height [dict create]
    foreach entry [lsort -real -index 0 [lsort -integer -index 1 $queue]] {
        set net [lindex $entry 2]
        lassign [dict get $spans $net] from to
        set level 0
        while {$level < [llength $ends] && [lindex $ends $level] + $track_gap > $from + 1e-9} {
            incr level
        }
        if {$level == [llength $ends]} {
            lappend ends $to
        } else {
            lset ends $level $to
        }
        dict set height $net $level
    }

    # TRACKS
    set first [expr {$bottom + $track_gap + $track_width / 2.0}]
    set shapes {}
    set track_y [dict create]
    foreach net $order {
        if {![dict exists $height $net]} {
            continue
        }
        set y [::aegra::leaf::on_grid [expr {$first + [dict get $height $net] * $track_pitch}]]
        dict set track_y $net $y
        lassign [dict get $spans $net] from to
        lappend shapes [list m2 $from [expr {$y - $track_width / 2.0}] \
            $to [expr {$y + $track_width / 2.0}] $net]
    }
    set levels [expr {max([llength $ends], $floor)}]
    set top [expr {$first + ($levels - 1) * $track_pitch + $track_width / 2.0 + $track_gap}]

    foreach {x net} $stubs {
        set y [dict get $track_y $net]
        lappend shapes [list m1 [expr {$x - $stub / 2.0}] $bottom \
            [expr {$x + $stub / 2.0}] [expr {$y + $via_half + $end}] $net]
        lappend shapes [list via1 [expr {$x - $via_half}] [expr {$y - $via_half}] \
            [expr {$x + $via_half}] [expr {$y + $via_half}] $net]
    }
    return [dict create shapes $shapes top $top tracks $track_y levels [llength $ends]]
}

# DRAWING
proc ::aegra::route::draw {shapes} {
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        ::aegra::leaf::rect $x1 $y1 $x2 $y2 $layer
    }
}

# Each pin is a port label on the left end of its lowest track, numbered in pin order.
proc ::aegra::route::pins {left channels pins} {
    variable track_width
    set index 0
    foreach net $pins {
        set y ""
        foreach channel $channels {
            if {[dict exists $channel $net]} {
                set y [dict get $channel $net]
                break
            }
        }
        if {$y eq ""} {
            error "pin $net has no track"
        }
        box values [::aegra::leaf::internal $left] \
            [::aegra::leaf::internal [expr {$y - $track_width / 2.0}]] \
            [::aegra::leaf::internal [expr {$left + $track_width}]] \
            [::aegra::leaf::internal [expr {$y + $track_width / 2.0}]]
        label $net c m2
        port make [incr index]
    }
}

# SPINES
# One metal-1 column per net left of the rows, in the order given, joining
# that net's tracks in the channels that hold one through a via.
proc ::aegra::route::spine_columns {tracks} {
    variable track_pitch
    variable track_gap
    set stub [expr {2 * [::aegra::leaf::rule m1_via_enclosure] + [::aegra::leaf::rule via_size]}]
    set x [expr {$track_gap + $stub / 2.0}]
    set columns [dict create]
    foreach net $tracks {
        dict set columns $net [::aegra::leaf::on_grid $x]
        set x [expr {$x + $track_pitch}]
    }
    set width [::aegra::leaf::snap_up [expr {$x - $track_pitch + $stub / 2.0 + $track_gap}]]
    return [dict create columns $columns width $width stub $stub]
}

proc ::aegra::route::spines {plan channels} {
    set stub [dict get $plan stub]
    set via_half [expr {$stub / 2.0}]
    set end [expr {[::aegra::leaf::rule m1_via_end] - [::aegra::leaf::rule m1_via_enclosure]}]
    set shapes {}
    dict for {net x} [dict get $plan columns] {
        set heights {}
        foreach channel $channels {
            if {![dict exists $channel $net]} {
                continue
            }
            set y [dict get $channel $net]
            lappend heights $y
            lappend shapes [list via1 [expr {$x - $via_half}] [expr {$y - $via_half}] \
                [expr {$x + $via_half}] [expr {$y + $via_half}] $net]
        }
        if {[llength $heights] < 2} {
            error "spine $net joins fewer than two channels"
        }
        set heights [lsort -real $heights]
        lappend shapes [list m1 [expr {$x - $stub / 2.0}] [expr {[lindex $heights 0] - $via_half - $end}] \
            [expr {$x + $stub / 2.0}] [expr {[lindex $heights end] + $via_half + $end}] $net]
    }
    return $shapes
}
