# RING CLOSURE
# The ring's tap outside the inner box must be one piece that shuts the box off
# from the outside. The plane is cut along every rectangle edge into cells, and
# the outside is flooded through cells that hold no tap.
proc ::aegra::check::ring_closure {layout kind inner} {
    lassign $layout unit layers
    set layer_names [dict get {ptap {psubdiff psubdiffcont} ntap {nsubdiff nsubdiffcont}} $kind]
    lassign $inner i1 j1 i2 j2
    set ring {}
    foreach rect [rects $layers $layer_names] {
        lassign $rect x1 y1 x2 y2
        if {$x2 <= $i1 || $x1 >= $i2 || $y2 <= $j1 || $y1 >= $j2} {
            lappend ring $rect
        }
    }
    if {![llength $ring]} {
        return [list "no $kind lies outside the inner cell [format_box $inner $unit]"]
    }
    set problems {}
    set pieces [llength [islands $ring]]
    if {$pieces > 1} {
        lappend problems "the $kind ring is in $pieces pieces"
    }

    lassign [bounds [concat $ring [list $inner]]] x1 y1 x2 y2
    set xs [list [expr {$x1 - 1}] [expr {$x2 + 1}] $i1 $i2]
    set ys [list [expr {$y1 - 1}] [expr {$y2 + 1}] $j1 $j2]
    foreach rect $ring {
        lassign $rect u1 v1 u2 v2
        lappend xs $u1 $u2
        lappend ys $v1 $v2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    set filled [dict create]
    foreach rect $ring {
        lassign $rect u1 v1 u2 v2
        for {set column [lsearch -exact $xs $u1]} {[lindex $xs $column] < $u2} {incr column} {
            for {set row [lsearch -exact $ys $v1]} {[lindex $ys $row] < $v2} {incr row} {
                dict set filled $column,$row 1
            }
        }
    }

    set reached [dict create]
    set queue {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend queue $column,0 $column,[expr {$rows - 1}]
    }
    for {set row 0} {$row < $rows} {incr row} {
        lappend queue 0,$row [expr {$columns - 1}],$row
    }
    while {[llength $queue]} {
        set queue [lassign $queue cell]
        if {[dict exists $reached $cell] || [dict exists $filled $cell]} {
            continue
        }
        dict set reached $cell 1
        lassign [split $cell ,] column row
        foreach {dx dy} {1 0 -1 0 0 1 0 -1} {
            set next_column [expr {$column + $dx}]
            set next_row [expr {$row + $dy}]
            if {$next_column >= 0 && $next_column < $columns && $next_row >= 0 && $next_row < $rows} {
                lappend queue $next_column,$next_row
            }
        }
    }

    # The gap is where the flood crosses the ring's outline.
    set outline [bounds $ring]
    lassign $outline o1 p1 o2 p2
    set leaks 0
    set gap {}
    foreach cell [dict keys $reached] {
        lassign [split $cell ,] column row
        set box [list [lindex $xs $column] [lindex $ys $row] \
            [lindex $xs [expr {$column + 1}]] [lindex $ys [expr {$row + 1}]]]
        if {[overlap $box $inner]} {
            incr leaks
        }
        lassign $box u1 v1 u2 v2
        if {[overlap $box $outline] && ($u1 == $o1 || $u2 == $o2 || $v1 == $p1 || $v2 == $p2)} {
            lappend gap $box
        }
    }
    if {$leaks} {
        set where [expr {[llength $gap] ? [bounds $gap] : $inner}]
        lappend problems "the $kind ring is open: the outside reaches the inner cell through [format_box $where $unit]"
    }
    return $problems
}
