namespace eval ::aegra::check {
    variable tolerance 0.01
}

# GROUPS
# A transistor belongs to the matched net on one of its diffusion terminals, and a
# resistor segment to the matched net of the series chain that holds it.
proc ::aegra::check::centroids {devices matched} {
    set chains [chains $devices]
    set sums [dict create]
    foreach net $matched {
        dict set sums $net {0.0 0.0 0}
    }
    set problems {}
    foreach device $devices {
        lassign $device model x y role terminals
        if {$role eq "chain"} {
            set terminals [dict get $chains [lindex $terminals 0]]
        }
        set nets [lsort -unique [lmap net $terminals {
            if {$net ni $matched} continue
            set net
        }]]
        if {[llength $nets] == 0} {
            continue
        }
        if {[llength $nets] > 1} {
            lappend problems [format "device at (%.3f, %.3f) joins %s" $x $y [join $nets " and "]]
            continue
        }
        lassign [dict get $sums $nets] sum_x sum_y count
        dict set sums $nets [list [expr {$sum_x + $x}] [expr {$sum_y + $y}] [incr count]]
    }
    set result [dict create]
    dict for {net sum} $sums {
        lassign $sum sum_x sum_y count
        if {$count == 0} {
            lappend problems "no device belongs to $net"
            continue
        }
        dict set result $net [list [format %.3f [expr {$sum_x / $count}]] \
            [format %.3f [expr {$sum_y / $count}]] $count]
    }
    return [list $result $problems]
}

# Maps every net on a resistor end to all nets of its series chain.
proc ::aegra::check::chains {devices} {
    set parent [dict create]
    foreach device $devices {
        lassign $device - - - role nets
        if {$role ne "chain"} {
            continue
        }
        foreach net $nets {
            if {![dict exists $parent $net]} {
                dict set parent $net $net
            }
        }
        set first [root $parent [lindex $nets 0]]
        set second [root $parent [lindex $nets 1]]
        if {$first ne $second} {
            dict set parent $second $first
        }
    }
    set members [dict create]
    foreach net [dict keys $parent] {
        dict lappend members [root $parent $net] $net
    }
    set chains [dict create]
    foreach net [dict keys $parent] {
        dict set chains $net [dict get $members [root $parent $net]]
    }
    return $chains
}

# VERDICT
# Every group against every other, in x and in y.
proc ::aegra::check::compare {centroids tolerance} {
    set problems {}
    set nets [dict keys $centroids]
    foreach first $nets {
        foreach second [lrange $nets [expr {[lsearch -exact $nets $first] + 1}] end] {
            lassign [dict get $centroids $first] x1 y1
            lassign [dict get $centroids $second] x2 y2
            foreach axis {x y} difference [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]] {
                if {abs($difference) > $tolerance + 1e-9} {
                    lappend problems [format "centroid of %s at (%.3f, %.3f) and of %s at (%.3f, %.3f) differ by %.3f um in %s" \
                        $first $x1 $y1 $second $x2 $y2 [expr {abs($difference)}] $axis]
                }
            }
        }
    }
    return $problems
}

proc ::aegra::check::judge {devices matched tolerance} {
    lassign [centroids $devices $matched] result problems
    if {![llength $problems]} {
        set problems [compare $result $tolerance]
    }
    set verdict [expr {[llength $problems] ? "fail" : "pass"}]
    return [dict create verdict $verdict centroids $result problems $problems]
}

# The groups default to the nets that the generator declared matched.
proc ::aegra::check::matched {cell} {
    load $cell -silent
    set declared [property aegra_matched]
    if {$declared eq ""} {
        error "centroid: $cell declares no matched groups (property aegra_matched)"
    }
    return $declared
}

# COMMAND
proc ::aegra::centroid {cell args} {
    set options [::aegra::options::parse centroid {dir . groups ""} {} $args]
    set dir [dict get $options dir]
    set groups [dict get $options groups]
    set devices [::aegra::check::extract_flat $cell $dir]
    if {$groups eq ""} {
        set groups [::aegra::check::matched $cell]
    }
    if {[llength $groups] < 2} {
        error "aegra::centroid: $cell needs at least two matched groups, not {$groups}"
    }
    return [::aegra::check::judge $devices $groups $::aegra::check::tolerance]
}
