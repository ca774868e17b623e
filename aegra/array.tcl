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

# ROWS
# Places the leaves of each slot row side by side, each row above the channel of
# the row below, and routes each row's channel. A slot maps to {leaf nets}, where
# nets gives the track of the s, g and d stubs ("" for a stub left unrouted).
proc ::aegra::array::build {name dir frame rows slot_map tracks pins} {
    fresh $name
    set width [dict get $frame width]
    set height [dict get $frame height]
    set columns [tcl::mathfunc::max {*}[lmap row $rows {llength $row}]]
    set right [expr {$columns * $width}]

    set old_units [lindex [units] 0]
    set old_snap [snap]
    units internal
    snap internal

    set y 0.0
    set track_y {}
    foreach row $rows {
        set stubs {}
        set x 0.0
        foreach slot $row {
            lassign [dict get $slot_map $slot] leaf nets
            box values [::aegra::leaf::internal $x] [::aegra::leaf::internal $y] \
                [::aegra::leaf::internal $x] [::aegra::leaf::internal $y]
            getcell $leaf
            foreach terminal {s g d} net $nets {
                if {$net ne ""} {
                    lappend stubs [expr {$x + [dict get $frame stubs $terminal]}] $net
                }
            }
            set x [expr {$x + $width}]
        }
        set plan [::aegra::route::channel [expr {$y + $height}] 0.0 $right $tracks $stubs]
        ::aegra::route::draw [dict get $plan shapes]
        if {$track_y eq ""} {
            set track_y [dict get $plan tracks]
        }
        set y [dict get $plan top]
    }
    ::aegra::route::pins 0.0 $track_y $pins

    snap $old_snap
    units $old_units
    select top cell
    ::aegra::save_cell $name $dir
}
