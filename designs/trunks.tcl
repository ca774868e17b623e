namespace eval ::trunks {
    # Wiring sizes in um
    variable trunk_width 0.5
    variable trunk_pitch 1.0
    variable stub_width 0.3
    variable strap_width 0.4
    variable strap_pitch 1.0
    variable cell_gap 2.0
    variable bundle_margin 1.0
    variable via2 0.28
    variable via3 0.32
    variable via2_end 0.06
    variable via3_end 0.05

    variable cells {}
    variable instances {}
    variable vias {}
}

# SHARING
# Gives a block's layout namespace these procs and variables by name.
proc ::trunks::share {target} {
    namespace eval $target [list namespace path ::trunks]
    foreach name [info vars ::trunks::*] {
        set name [namespace tail $name]
        namespace eval $target [list namespace upvar ::trunks $name $name]
    }
}

# CELL READERS
# Box and port labels of a cell, in um
proc ::trunks::read_cell {name} {
    variable cells
    load $name -silent
    select top cell
    set box [lmap value [box values] {expr {$value * $::aegra::leaf::grid}}]
    select clear
    set channel [open [file join $cells $name.mag]]
    set lines [split [read $channel] \n]
    close $channel
    # Magic writes a file in 0.01 um units unless a magscale line says otherwise.
    set scale 0.01
    set pins [dict create]
    foreach line $lines next [lrange $lines 1 end] {
        if {[regexp {^magscale (\d+) (\d+)$} $line - numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        }
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line - layer x1 y1 x2 y2 net]
                && [string match "port *" $next]} {
            dict set pins $net [list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {
                expr {$value * $scale}
            }]]
        }
    }
    return [dict create box $box pins $pins]
}

# PLACEMENT
# getcell puts the lower left of the instance's box on the lower left of the
# edit box, flipped or not. A cell placed more than once needs a key for each.
proc ::trunks::place {name cell x y flip {key ""}} {
    variable instances
    if {$key eq ""} {
        set key $name
    }
    set x [::aegra::leaf::on_grid $x]
    set y [::aegra::leaf::on_grid $y]
    box values [::aegra::leaf::internal $x] [::aegra::leaf::internal $y] \
        [::aegra::leaf::internal $x] [::aegra::leaf::internal $y]
    if {$flip} {
        getcell $name h
    } else {
        getcell $name
    }
    lassign [dict get $cell box] x1 y1 x2 y2
    dict set cell x $x
    dict set cell y $y
    dict set cell flip $flip
    dict set cell outline [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]]
    dict set instances $key $cell
    return [dict get $cell outline]
}

# Pin in top-cell coordinates
proc ::trunks::pin {name net} {
    variable instances
    set cell [dict get $instances $name]
    lassign [dict get $cell box] bx1 by1 bx2 by2
    lassign [dict get $cell pins $net] layer x1 y1 x2 y2
    set x [dict get $cell x]
    set y [dict get $cell y]
    if {[dict get $cell flip]} {
        lassign [list [expr {$x + $bx2 - $x2}] [expr {$x + $bx2 - $x1}]] x1 x2
    } else {
        lassign [list [expr {$x + $x1 - $bx1}] [expr {$x + $x2 - $bx1}]] x1 x2
    }
    return [list $layer $x1 [expr {$y + $y1 - $by1}] $x2 [expr {$y + $y2 - $by1}]]
}

# DRAWING
proc ::trunks::rect {x1 y1 x2 y2 layer} {
    ::aegra::leaf::rect [::aegra::leaf::on_grid $x1] [::aegra::leaf::on_grid $y1] \
        [::aegra::leaf::on_grid $x2] [::aegra::leaf::on_grid $y2] $layer
}

proc ::trunks::square {x y size layer} {
    set half [expr {$size / 2.0}]
    rect [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $layer
}

# Metal-2 stub with its via2
proc ::trunks::stub {pin trunk net} {
    variable stub_width
    variable via2
    variable via2_end
    variable vias
    lassign $pin layer x1 y1 x2 y2
    set y [::aegra::leaf::on_grid [expr {($y1 + $y2) / 2.0}]]
    set reach [expr {$via2 / 2.0 + $via2_end}]
    if {$trunk > $x2} {
        set from $x1
        set to [expr {$trunk + $reach}]
    } else {
        set from [expr {$trunk - $reach}]
        set to $x2
    }
    rect $from [expr {$y - $stub_width / 2.0}] $to [expr {$y + $stub_width / 2.0}] m2
    square $trunk $y $via2 via2
    dict lappend vias $net $y
}

# Metal-4 line with its via3
proc ::trunks::link {x y1 y2 trunk net} {
    variable via3
    variable via3_end
    variable vias
    set reach [expr {$via3 / 2.0 + $via3_end}]
    set y [::aegra::leaf::on_grid [expr {($y1 + $y2) / 2.0}]]
    if {$trunk > $x} {
        rect $x $y1 [expr {$trunk + $reach}] $y2 m4
    } else {
        rect [expr {$trunk - $reach}] $y1 $x $y2 m4
    }
    square $trunk $y $via3 via3
    dict lappend vias $net $y
}

# CAPACITOR PLATES
# The top plate's strap runs on in metal 4 to its trunk. The bottom plate is
# reached by a via3 in the corner of its metal 3 nearest the trunks, outside
# the MIM layer, under a metal-4 line kept low so that it clears the top plate
# by the widespacing of met4.5b.
proc ::trunks::plates {name top_trunk top_net bottom_trunk bottom_net} {
    variable instances
    variable via3
    set inset 0.05
    set cover 0.01
    set overlap 0.5
    lassign [dict get $instances $name outline] x1 y1 x2 y2
    lassign [pin $name top] layer - top_low - top_high
    set half [expr {$via3 / 2.0 + $cover}]
    if {$top_trunk > $x2} {
        link [expr {$x2 - $overlap}] $top_low $top_high $top_trunk $top_net
        set x [expr {$x2 - $inset - $via3 / 2.0}]
        set from [expr {$x - $half}]
    } else {
        link [expr {$x1 + $overlap}] $top_low $top_high $top_trunk $top_net
        set x [expr {$x1 + $inset + $via3 / 2.0}]
        set from [expr {$x + $half}]
    }

    set y [expr {$y1 + $inset + $via3 / 2.0}]
    square $x $y $via3 via3
    link $from [expr {$y - $half}] [expr {$y + $half}] $bottom_trunk $bottom_net
    return [list [expr {($top_low + $top_high) / 2.0}] $y]
}

# Lowest free height from start
proc ::trunks::free_height {start busy pitch} {
    set height [::aegra::leaf::on_grid $start]
    set clear 0
    while {!$clear} {
        set clear 1
        foreach used $busy {
            if {abs($used - $height) < $pitch - 1e-9} {
                set clear 0
                set height [::aegra::leaf::on_grid [expr {$height + $pitch / 2.0}]]
                break
            }
        }
    }
    return $height
}

# TRUNKS
# One trunk per net and bundle
proc ::trunks::trunks {columns} {
    variable trunk_width
    variable vias
    set ends 0.3
    dict for {net x} $columns {
        set heights [lsort -real [dict get $vias $net]]
        set low [expr {[lindex $heights 0] - $ends}]
        set high [expr {max([lindex $heights end] + $ends, $low + 1.0)}]
        rect [expr {$x - $trunk_width / 2.0}] $low [expr {$x + $trunk_width / 2.0}] $high m3
        dict set vias $net [list $low $high]
    }
}

proc ::trunks::bundle {left nets} {
    variable trunk_pitch
    set columns [dict create]
    set x [expr {$left + $trunk_pitch / 2.0}]
    foreach net $nets {
        dict set columns $net [::aegra::leaf::on_grid $x]
        set x [expr {$x + $trunk_pitch}]
    }
    return $columns
}

# COLUMNS
# Places two columns of cells with a bundle of trunks between them, one bundle
# a column. The left column is flipped so that its pins face the trunks, and
# stubs from the two sides never meet. Returns {left_trunks right_trunks}.
proc ::trunks::columns {read left_column right_column left_nets right_nets} {
    variable bundle_margin
    variable trunk_pitch
    variable cell_gap
    set left_width 0.0
    foreach name $left_column {
        lassign [dict get $read $name box] x1 y1 x2 y2
        set left_width [expr {max($left_width, $x2 - $x1)}]
    }
    set left_edge [::aegra::leaf::snap_up $left_width]
    set left_trunks [bundle [expr {$left_edge + $bundle_margin}] $left_nets]
    set right_start [expr {$left_edge + 2 * $bundle_margin + [llength $left_nets] * $trunk_pitch}]
    set right_trunks [bundle $right_start $right_nets]
    set right_edge [::aegra::leaf::snap_up \
        [expr {$right_start + [llength $right_nets] * $trunk_pitch + $bundle_margin}]]

    set y 0.0
    foreach name $left_column {
        lassign [dict get $read $name box] x1 y1 x2 y2
        set outline [place $name [dict get $read $name] [expr {$left_edge - ($x2 - $x1)}] $y 1]
        set y [expr {[lindex $outline 3] + $cell_gap}]
    }
    set y 0.0
    foreach name $right_column {
        set outline [place $name [dict get $read $name] $right_edge $y 0]
        set y [expr {[lindex $outline 3] + $cell_gap}]
    }
    return [list $left_trunks $right_trunks]
}

# STRAPS
# A net in both bundles is joined where its two trunks already overlap, or as
# near as can be. A strap keeps a pitch from every via on its trunks and from
# every height in taken, the other metal-4 lines.
proc ::trunks::straps {left_trunks right_trunks taken} {
    variable vias
    variable strap_pitch
    variable strap_width
    variable via3
    variable via3_end
    foreach net [dict keys $left_trunks] {
        if {![dict exists $right_trunks $net]} {
            continue
        }
        set left_heights [dict get $vias left/$net]
        set right_heights [dict get $vias right/$net]
        set start [expr {max([tcl::mathfunc::min {*}$left_heights], [tcl::mathfunc::min {*}$right_heights])}]
        set height [free_height $start [concat $left_heights $right_heights $taken] $strap_pitch]
        lappend taken $height
        set x [dict get $left_trunks $net]
        link [expr {$x - $via3 / 2.0 - $via3_end}] [expr {$height - $strap_width / 2.0}] \
            [expr {$height + $strap_width / 2.0}] [dict get $right_trunks $net] right/$net
        square $x $height $via3 via3
        dict lappend vias left/$net $height
    }

    set columns [dict create]
    dict for {net x} $left_trunks {
        dict set columns left/$net $x
    }
    dict for {net x} $right_trunks {
        dict set columns right/$net $x
    }
    trunks $columns
}

# LABELS
# Each net at the top of its trunk in the right bundle, or in the left one
# where only the left column has it. The nets in directions are ports, in the
# order given.
proc ::trunks::labels {nets directions left_trunks right_trunks} {
    variable vias
    variable trunk_width
    set index 0
    foreach net $nets {
        set side [expr {[dict exists $right_trunks $net] ? "right" : "left"}]
        set x [dict get [set ${side}_trunks] $net]
        lassign [dict get $vias $side/$net] low high
        rect [expr {$x - $trunk_width / 2.0}] [expr {$high - 0.5}] [expr {$x + $trunk_width / 2.0}] $high m3
        label $net c m3
        if {[dict exists $directions $net]} {
            port make [incr index]
            lassign [dict get $directions $net] class use
            port class $class
            port use $use
        }
    }
}
