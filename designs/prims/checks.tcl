set root [file normalize [file join [file dirname [info script]] .. ..]]
set failed 0

proc report {check cell problems passed} {
    if {![llength $problems]} {
        puts "$check $cell: pass, $passed"
        return 0
    }
    foreach problem $problems {
        puts "$check $cell: fail, $problem"
    }
    return 1
}

# Magic ends a script that raised an error with status 0, so every error is caught here.
if {[catch {
    lappend auto_path $root
    package require aegra
    set dir [file join $root build prims]
    set cells [lmap path [lsort [glob -directory $dir {[a-z]*.mag}]] {
        set cell [file rootname [file tail $path]]
        if {[string match aegra_* $cell]} continue
        set cell
    }]
    set ringed 0
    foreach cell $cells {
        # CENTROID
        ::aegra::check::load_cell $cell $dir
        set declared [property aegra_matched]
        set ring [property aegra_ring]
        if {[llength $declared] < 2} {
            puts "centroid $cell: none, the cell declares fewer than two matched groups"
        } else {
            set result [aegra::centroid $cell -dir $dir]
            set places {}
            dict for {net point} [dict get $result centroids] {
                lassign $point x y
                lappend places "$net at ($x, $y)"
            }
            incr failed [report centroid $cell [dict get $result problems] [join $places {, }]]
        }

        # RING
        set layout [::aegra::check::flat $cell $dir save]
        if {$ring ne ""} {
            incr ringed
            set problems [::aegra::check::ring_closure $layout [lindex $ring 0] [lrange $ring 1 4]]
            incr failed [report ring $cell $problems "the [lindex $ring 0] ring is closed"]
        }

        # WELLS
        incr failed [report well $cell [::aegra::check::well_ties $layout] "every pfet well is tied"]
    }
    if {!$ringed} {
        puts "ring: fail, no primitive in $dir has a guard ring"
        incr failed
    }
} message]} {
    puts "checks: could not run: $message"
    exit 1
}
exit [expr {$failed > 0}]
