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

# ROW
# Places the leaves of one slot row side by side and routes the channel above it.
# A slot maps to {leaf nets}, where nets names the tracks of the s, g and d stubs
# ("" leaves a stub unrouted). Every track is a pin, labelled in track order.
proc ::aegra::array::build {name dir frame row slot_map tracks} {
    fresh $name
    set width [dict get $frame width]

    set old_units [lindex [units] 0]
    set old_snap [snap]
    units internal
    snap internal

    set stubs {}
    set x 0.0
    foreach slot $row {
        lassign [dict get $slot_map $slot] leaf nets
        box values [::aegra::leaf::internal $x] 0 [::aegra::leaf::internal $x] 0
        getcell $leaf
        foreach terminal {s g d} net $nets {
            if {$net ne ""} {
                lappend stubs [expr {$x + [dict get $frame stubs $terminal]}] $net
            }
        }
        set x [expr {$x + $width}]
    }
    set plan [::aegra::route::channel [dict get $frame height] 0.0 $x $tracks $stubs]
    ::aegra::route::draw [dict get $plan shapes]
    ::aegra::route::pins 0.0 [dict get $plan tracks] $tracks

    snap $old_snap
    units $old_units
    select top cell
    ::aegra::save_cell $name $dir
}
