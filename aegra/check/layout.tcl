# LAYOUT FILE
# Returns the unit in um and a dict of layer to rectangles {x1 y1 x2 y2} in units.
# The unit is sky130A's 0.01 um lambda divided by the magscale line.
proc ::aegra::check::read_mag {path} {
    set lines [lines $path "check: layout file $path is missing"]
    if {[lindex $lines 0] ne "magic"} {
        error "check: [file tail $path] is not a Magic layout"
    }
    set unit 0.01
    set layer ""
    set layers [dict create]
    set number 0
    foreach line $lines {
        incr number
        set where "check: line $number of [file tail $path]"
        if {[regexp {^<< (\S+) >>$} $line - layer]} {
            continue
        }
        switch -- [lindex [split $line] 0] {
            magscale {
                lassign $line - up down
                if {![string is integer -strict $up] || ![string is integer -strict $down] || $up <= 0 || $down <= 0} {
                    error "$where: cannot read the magscale line"
                }
                set unit [expr {0.01 * $up / $down}]
            }
            rect {
                if {[llength $line] != 5 || [llength [lmap value [lrange $line 1 end] {
                        if {![string is integer -strict $value]} continue
                        set value
                    }]] != 4} {
                    error "$where: cannot read the rectangle"
                }
                if {$layer eq ""} {
                    error "$where: rectangle before any layer"
                }
                dict lappend layers $layer [lrange $line 1 end]
            }
        }
    }
    return [list $unit $layers]
}

# RECTANGLES
proc ::aegra::check::rects {layers names} {
    set result {}
    foreach name $names {
        if {[dict exists $layers $name]} {
            lappend result {*}[dict get $layers $name]
        }
    }
    return $result
}

proc ::aegra::check::touch {first second} {
    lassign $first x1 y1 x2 y2
    lassign $second u1 v1 u2 v2
    set across [expr {min($x2, $u2) - max($x1, $u1)}]
    set along [expr {min($y2, $v2) - max($y1, $v1)}]
    return [expr {($across > 0 && $along >= 0) || ($across >= 0 && $along > 0)}]
}

proc ::aegra::check::overlap {first second} {
    lassign $first x1 y1 x2 y2
    lassign $second u1 v1 u2 v2
    return [expr {min($x2, $u2) > max($x1, $u1) && min($y2, $v2) > max($y1, $v1)}]
}

proc ::aegra::check::bounds {rects} {
    set box [lindex $rects 0]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lassign $box u1 v1 u2 v2
        set box [list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] \
            [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]]
    }
    return $box
}

proc ::aegra::check::format_box {box unit} {
    lassign $box x1 y1 x2 y2
    return [format "(%.3f, %.3f)-(%.3f, %.3f)" [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
        [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
}

# Groups of rectangles that touch along an edge or overlap.
proc ::aegra::check::islands {rects} {
    set parent [dict create]
    for {set index 0} {$index < [llength $rects]} {incr index} {
        dict set parent $index $index
    }
    for {set first 0} {$first < [llength $rects]} {incr first} {
        for {set second [expr {$first + 1}]} {$second < [llength $rects]} {incr second} {
            if {[touch [lindex $rects $first] [lindex $rects $second]]} {
                set a [root $parent $first]
                set b [root $parent $second]
                if {$a ne $b} {
                    dict set parent $b $a
                }
            }
        }
    }
    set groups [dict create]
    for {set index 0} {$index < [llength $rects]} {incr index} {
        dict lappend groups [root $parent $index] [lindex $rects $index]
    }
    return [dict values $groups]
}
