namespace eval ::aegra::place {}

# Units of each group spread evenly over one half row, nearest the centre first.
proc ::aegra::place::half_row {halves} {
    set order {}
    foreach half $halves letter [letters [llength $halves]] {
        for {set unit 0} {$unit < $half} {incr unit} {
            lappend order [list [expr {($unit + 0.5) / $half}] $letter]
        }
    }
    set slots {}
    foreach entry [lsort -real -index 0 [lsort -index 1 $order]] {
        lappend slots [lindex $entry 1]
    }
    return $slots
}

proc ::aegra::place::letters {count} {
    set all {A B C E F G H J K M N P Q R S U V W X Y Z}
    if {$count > [llength $all]} {
        error "at most [llength $all] groups can be placed"
    }
    return [lrange $all 0 [expr {$count - 1}]]
}

# Letters and names of the groups with odd counts.
proc ::aegra::place::odd_groups {counts letters names} {
    set odd {}
    set odd_names {}
    foreach count $counts letter $letters name $names {
        if {$count % 2} {
            lappend odd $letter
            lappend odd_names $name
        }
    }
    return [list $odd $odd_names]
}

# RATIO ROW
# Dummy slots are D and tap columns T. One odd group may take the centre slot.
# Names only label the groups in the refusal.
proc ::aegra::place::ratio {counts dummies {names {}}} {
    set letters [letters [llength $counts]]
    if {![llength $names]} {
        set names $letters
    }
    lassign [odd_groups $counts $letters $names] odd odd_names
    set halves [lmap count $counts {expr {$count / 2}}]
    if {[llength $odd] > 1} {
        error "groups [join [lrange $odd_names 0 end-1] {, }] and [lindex $odd_names end] have odd counts, and only one can take the centre of a row"
    }
    set right [half_row $halves]
    set row [concat T [lrepeat $dummies D] [lreverse $right] $odd $right [lrepeat $dummies D] T]
    return [list $row]
}

# Groups one after another, for arrays that need no common centroid.
proc ::aegra::place::side_by_side {counts dummies} {
    set row [concat T [lrepeat $dummies D]]
    foreach count $counts letter [letters [llength $counts]] {
        lappend row {*}[lrepeat $count $letter]
    }
    return [list [concat $row [lrepeat $dummies D] T]]
}

# CENTROID
# Mean slot position of one letter, x along the row and y down the rows, in slots.
proc ::aegra::place::centroid {rows letter} {
    set sum_x 0.0
    set sum_y 0.0
    set count 0
    set y 0
    foreach row $rows {
        set x 0
        foreach slot $row {
            if {$slot eq $letter} {
                set sum_x [expr {$sum_x + $x}]
                set sum_y [expr {$sum_y + $y}]
                incr count
            }
            incr x
        }
        incr y
    }
    if {$count == 0} {
        error "no slot holds $letter"
    }
    return [list [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
}

# PAIR ROWS
# Odd rows take the pattern with A and B swapped.
proc ::aegra::place::pair_rows {pattern rows} {
    set result {}
    for {set index 0} {$index < $rows} {incr index} {
        set row [split $pattern ""]
        if {$index % 2} {
            set row [split [string map {A B B A} $pattern] ""]
        }
        lappend result $row
    }
    return $result
}

proc ::aegra::place::pair {pattern rows dummies} {
    set result {}
    foreach row [pair_rows $pattern $rows] {
        lappend result [concat T [lrepeat $dummies D] $row [lrepeat $dummies D] T]
    }
    return $result
}

# DEVICE ROWS
# Rows i and R-1-i hold equal counts of every group and the second is the first
# reversed, so each group's centroid lies on the array centre in x and in y. With
# R odd the middle row takes the rest and is symmetric by itself, so at most one
# group may have an odd count. Names only label the groups in a refusal.
proc ::aegra::place::devices {counts rows dummies {names {}}} {
    set letters [letters [llength $counts]]
    if {![llength $names]} {
        set names $letters
    }
    set total [::tcl::mathop::+ {*}$counts]
    if {$total < $rows} {
        error "[units $total] cannot fill $rows rows"
    }
    lassign [odd_groups $counts $letters $names] odd odd_names
    if {$rows % 2 == 0 && [llength $odd]} {
        error "[plural $odd_names {has an odd count} {have odd counts}], and in $rows rows each unit needs a partner in the mirrored row"
    }
    if {[llength $odd] > 1} {
        error "[plural $odd_names {has an odd count} {have odd counts}], and only one can take the centre of the middle row"
    }

    # SHARES
    set pairs [expr {$rows / 2}]
    set shares [share $counts $rows]
    set bodies {}
    for {set pair 0} {$pair < $pairs} {incr pair} {
        lappend bodies [half_row [lmap share $shares {lindex $share $pair}]]
    }
    set length 0
    foreach body $bodies {
        set length [expr {max($length, [llength $body])}]
    }

    # MIDDLE ROW
    # It must stay symmetric, so an odd shortfall against the pair rows takes
    # its centre slot as a dummy, or widens every row when an odd group holds it.
    if {$rows % 2} {
        set right [half_row [lmap share $shares {expr {[lindex $share end] / 2}}]]
        set centre $odd
        set size [expr {2 * [llength $right] + [llength $centre]}]
        set length [expr {max($length, $size)}]
        if {($length - $size) % 2} {
            if {[llength $centre]} {
                incr length
            } else {
                set centre D
            }
        }
        lappend bodies [concat [lreverse $right] $centre $right]
    }

    # PADDING
    set padded {}
    foreach body $bodies {
        set short [expr {$length - [llength $body]}]
        set left [expr {$short / 2}]
        lappend padded [concat [lrepeat $left D] $body [lrepeat [expr {$short - $left}] D]]
    }

    # ROWS
    set ends [lrepeat $dummies D]
    set ordered $padded
    for {set pair [expr {$pairs - 1}]} {$pair >= 0} {incr pair -1} {
        lappend ordered [lreverse [lindex $padded $pair]]
    }
    set result {}
    foreach body $ordered {
        lappend result [concat T $ends $body $ends T]
    }
    return $result
}

# Units are dealt two at a time to the row that holds fewest, where two units
# add one to each row of a pair or two to the middle row, and an odd unit goes
# to the middle. Ties go to a pair row, the lowest first. Returns for each group
# its units in one row of each pair, then in the middle row when R is odd.
proc ::aegra::place::share {counts rows} {
    set pairs [expr {$rows / 2}]
    set places [expr {$pairs + $rows % 2}]
    set filled [lrepeat $places 0]
    set shares {}
    foreach count $counts {
        set share [lrepeat $places 0]
        if {$count % 2} {
            lset share end 1
            lset filled end [expr {[lindex $filled end] + 1}]
        }
        for {set two 0} {$two < $count / 2} {incr two} {
            set best ""
            for {set place 0} {$place < $places} {incr place} {
                set step [expr {$place < $pairs ? 1 : 2}]
                set score [expr {3 * [lindex $filled $place] + $step}]
                if {$best eq "" || $score < $best} {
                    set best $score
                    set chosen $place
                    set chosen_step $step
                }
            }
            lset share $chosen [expr {[lindex $share $chosen] + $chosen_step}]
            lset filled $chosen [expr {[lindex $filled $chosen] + $chosen_step}]
        }
        lappend shares $share
    }
    return $shares
}

# MIRRORED ROWS
# Each group's units stand together, in the order given, and row R-1-i is row i
# reversed, so every group's centroid lies on the array centre in x and in y
# while its units stay neighbours. Every row takes the same share of a group.
proc ::aegra::place::mirrored {counts rows dummies {names {}}} {
    set letters [letters [llength $counts]]
    if {![llength $names]} {
        set names $letters
    }
    if {$rows < 2 || $rows % 2} {
        error "$rows rows cannot be mirrored in pairs"
    }
    set uneven {}
    foreach count $counts name $names {
        if {$count % $rows} {
            lappend uneven $name
        }
    }
    if {[llength $uneven]} {
        error "[plural $uneven {has a count} {have counts}] that $rows rows do not share evenly"
    }
    set body {}
    foreach count $counts letter $letters {
        lappend body {*}[lrepeat [expr {$count / $rows}] $letter]
    }
    set ends [lrepeat $dummies D]
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        set order [expr {$row < $rows / 2 ? $body : [lreverse $body]}]
        lappend result [concat T $ends $order $ends T]
    }
    return $result
}

# Units in the order given, filling the rows bottom first; where the rows do not
# divide the units evenly the first rows take one more and the rest end in a dummy.
proc ::aegra::place::in_order {counts rows dummies} {
    set units {}
    foreach count $counts letter [letters [llength $counts]] {
        lappend units {*}[lrepeat $count $letter]
    }
    set total [llength $units]
    if {$total < $rows} {
        error "[units $total] cannot fill $rows rows"
    }
    set base [expr {$total / $rows}]
    set extra [expr {$total % $rows}]
    set ends [lrepeat $dummies D]
    set result {}
    set first 0
    for {set row 0} {$row < $rows} {incr row} {
        set size [expr {$base + ($row < $extra)}]
        set body [lrange $units $first [expr {$first + $size - 1}]]
        if {$extra && $row >= $extra} {
            lappend body D
        }
        lappend result [concat T $ends $body $ends T]
        incr first $size
    }
    return $result
}

proc ::aegra::place::units {count} {
    return [expr {$count == 1 ? "1 unit" : "$count units"}]
}

proc ::aegra::place::plural {names singular plural} {
    if {[llength $names] == 1} {
        return "group [lindex $names 0] $singular"
    }
    return "groups [join [lrange $names 0 end-1] {, }] and [lindex $names end] $plural"
}
