namespace eval ::floorplan {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable pixels 3.0
    variable colours {metal3 #3aa35a metal4 #c0504d}
}

# LAYOUT
# Returns a dict: unit (um), uses {instance cell {x1 y1 x2 y2}} placed in the
# top cell's units, and rects {layer {x1 y1 x2 y2} ...} of the top cell's own
# metal 3 and metal 4.
proc ::floorplan::read_top {path} {
    if {![file exists $path]} {
        error "floorplan: no layout at $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines 0] ne "magic"} {
        error "floorplan: $path is not a Magic layout"
    }
    set unit 0.01
    set layer ""
    set uses {}
    set rects {}
    set use {}
    set number 0
    foreach line $lines {
        incr number
        set where "floorplan: line $number of [file tail $path]"
        if {[regexp {^<< (\S+) >>$} $line - layer]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            magscale {
                lassign $fields - up down
                if {![string is integer -strict $up] || ![string is integer -strict $down] || $up <= 0 || $down <= 0} {
                    error "$where: cannot read the magscale line"
                }
                set unit [expr {0.01 * $up / $down}]
            }
            rect {
                if {$layer in {metal3 metal4}} {
                    dict lappend rects $layer [numbers $where [lrange $fields 1 end] 4]
                }
            }
            use {
                if {[llength $use]} {
                    error "$where: the use of [lindex $use 0] before it has no box"
                }
                if {[llength $fields] != 3} {
                    error "$where: a use needs a cell and an instance name"
                }
                set use [list [lindex $fields 1] [lindex $fields 2] {}]
            }
            transform {
                if {![llength $use]} {
                    error "$where: a transform outside a use"
                }
                lset use 2 [numbers $where [lrange $fields 1 end] 6]
            }
            box {
                if {![llength $use]} {
                    continue
                }
                lassign $use cell instance transform
                if {![llength $transform]} {
                    error "$where: the use $instance has no transform"
                }
                lappend uses $instance $cell [place $transform [numbers $where [lrange $fields 1 end] 4]]
                set use {}
            }
        }
    }
    if {[llength $use]} {
        error "floorplan: the use [lindex $use 1] has no box"
    }
    if {![llength $uses]} {
        error "floorplan: $path places no cell"
    }
    return [dict create unit $unit uses $uses rects $rects]
}

proc ::floorplan::numbers {where values count} {
    if {[llength $values] != $count} {
        error "$where: expected $count integers"
    }
    foreach value $values {
        if {![string is integer -strict $value]} {
            error "$where: $value is not an integer"
        }
    }
    return $values
}

# A child's box through its transform {a b c d e f}: x' = a x + b y + c,
# y' = d x + e y + f.
proc ::floorplan::place {transform box} {
    lassign $transform a b c d e f
    lassign $box x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        lappend xs [expr {$a * $x + $b * $y + $c}]
        lappend ys [expr {$d * $x + $e * $y + $f}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc ::floorplan::bounds {layout} {
    set boxes [lmap {instance cell box} [dict get $layout uses] {set box}]
    dict for {layer list} [dict get $layout rects] {
        lappend boxes {*}$list
    }
    set x1 [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]
    return [list $x1 $y1 $x2 $y2]
}

# PICTURE
# Cells as outlined boxes named by instance, the top cell's metal 2 and 3
# over them; y grows upward as in the layout.
proc ::floorplan::svg {layout source} {
    variable pixels
    variable colours
    set unit [dict get $layout unit]
    lassign [bounds $layout] left bottom right top
    set margin 10
    set scale [expr {$pixels * $unit}]
    set width [expr {round(($right - $left) * $scale) + 2 * $margin}]
    set height [expr {round(($top - $bottom) * $scale) + 2 * $margin}]
    set x [list apply {{value left scale margin} {format %.1f [expr {($value - $left) * $scale + $margin}]}}]
    set y [list apply {{value top scale margin} {format %.1f [expr {($top - $value) * $scale + $margin}]}}]

    set lines [list "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" font-family=\"sans-serif\" font-size=\"11\">" \
        "<!-- Generated by tclsh designs/vref/floorplan.tcl from $source; [format %.1f [expr {($right - $left) * $unit}]] x [format %.1f [expr {($top - $bottom) * $unit}]] um -->" \
        "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>"]
    foreach {instance cell box} [dict get $layout uses] {
        lassign $box x1 y1 x2 y2
        set place [list [{*}$x $x1 $left $scale $margin] [{*}$y $y2 $top $scale $margin] \
            [expr {($x2 - $x1) * $scale}] [expr {($y2 - $y1) * $scale}]]

        # Ring tiles and other leaves placed in the top cell go unnamed
        if {[string match aegra_* $cell]} {
            lappend lines [format {<rect x="%s" y="%s" width="%.1f" height="%.1f" fill="#999"/>} {*}$place]
            continue
        }
        lappend lines [format {<rect x="%s" y="%s" width="%.1f" height="%.1f" fill="#f2efe6" stroke="#555" stroke-width="1"/>} {*}$place]
        lappend lines [format {<text x="%.1f" y="%.1f">%s</text>} [expr {[lindex $place 0] + 3}] \
            [expr {[lindex $place 1] + 13}] $instance]
    }
    dict for {layer boxes} [dict get $layout rects] {
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            lappend lines [format {<rect x="%s" y="%s" width="%.2f" height="%.2f" fill="%s" fill-opacity="0.7"/>} \
                [{*}$x $x1 $left $scale $margin] [{*}$y $y2 $top $scale $margin] [expr {($x2 - $x1) * $scale}] \
                [expr {($y2 - $y1) * $scale}] [dict get $colours $layer]]
        }
    }
    lappend lines </svg>
    return [join $lines \n]\n
}

# MAIN
proc ::floorplan::main {arguments} {
    variable root
    set source [lindex [concat $arguments build/vref/vref.mag] 0]
    set target [lindex [concat [lrange $arguments 1 end] doc/vref_floorplan.svg] 0]
    set layout [read_top [file join $root $source]]
    set channel [open [file join $root $target] w]
    puts -nonewline $channel [svg $layout $source]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::floorplan::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
