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

# Drops every cell from memory. The primitives and the reference share cell
# names (divider, bias_nmos, startup_stack), and Magic would reuse a loaded
# cell of the same name instead of reading the other folder's file.
proc forget {} {
    load aegra_checks_scratch -silent
    foreach cell [cellname list allcells] {
        if {$cell ni {aegra_checks_scratch (UNNAMED)}} {
            catch {cellname delete $cell -noprompt}
        }
    }
}

# Runs the checks on every generated cell of a folder and returns
# {failures rings}.
proc check_folder {dir} {
    forget
    set failed 0
    set ringed 0
    set cells [lmap path [lsort [glob -directory $dir {[a-z]*.mag}]] {
        set cell [file rootname [file tail $path]]
        if {[string match aegra_* $cell]} continue
        set cell
    }]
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
    return [list $failed $ringed]
}

# Magic ends a script that raised an error with status 0, so every error is caught here.
if {[catch {
    lappend auto_path $root
    package require aegra

    # GROUPS
    # All three unless CHECKS names some (make checks-prims).
    set groups {prims vref adc}
    if {[info exists ::env(CHECKS)] && [string trim $::env(CHECKS)] ne ""} {
        set groups $::env(CHECKS)
    }
    foreach group $groups {
        if {$group ni {prims vref adc}} {
            error "CHECKS names $group; the groups are prims, vref and adc"
        }
    }

    # PRIMITIVES
    if {"prims" in $groups} {
        lassign [check_folder [file join $root build prims]] count ringed
        incr failed $count
        if {!$ringed} {
            puts "ring: fail, no primitive in build/prims has a guard ring"
            incr failed
        }
    }

    # REFERENCE
    # The block's cells, then the block with its ring, its cells on the path.
    if {"vref" in $groups} {
        lassign [check_folder [file join $root build vref cells]] count -
        incr failed $count
        path search +[file join $root build vref cells]
        lassign [check_folder [file join $root build vref]] count ringed
        incr failed $count
        if {!$ringed} {
            puts "ring: fail, the reference in build/vref has no guard ring"
            incr failed
        }
    }

    # COMPARATOR
    # The comparator's cells, then every one of them that declares matched
    # groups through aegra::check, which adds DRC and LVS of the cell alone,
    # then the comparator with its cells on the path.
    if {"adc" in $groups} {
        set cells [file join $root build adc cells]
        lassign [check_folder $cells] count ringed
        incr failed $count
        if {!$ringed} {
            puts "ring: fail, no cell of the comparator in build/adc/cells has a guard ring"
            incr failed
        }
        set matched 0
        foreach path [lsort [glob -directory $cells {[a-z]*.mag}]] {
            set cell [file rootname [file tail $path]]
            forget
            ::aegra::check::load_cell $cell $cells
            if {[llength [property aegra_matched]] < 2} {
                continue
            }
            incr matched
            if {[dict get [aegra::check $cell -dir $cells] verdict] ne "pass"} {
                incr failed
            }
        }
        if {!$matched} {
            puts "checks: fail, no cell of the comparator declares matched groups"
            incr failed
        }
        forget
        path search +$cells
        lassign [check_folder [file join $root build adc]] count -
        incr failed $count
    }
} message]} {
    puts "checks: could not run: $message"
    exit 1
}
exit [expr {$failed > 0}]
