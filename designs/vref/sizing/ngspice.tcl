namespace eval ::sizing {
    variable corners {tt ss ff sf fs}
}

# DECKS
# The continuous set is the sign-off's; the binned set keeps the poly
# resistors' temperature coefficients, which ngspice drops in the continuous one.
proc ::sizing::library {corner {set continuous}} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "sizing: PDK_ROOT is not set"
    }
    switch -- $set {
        continuous {set folder combined}
        binned {set folder ngspice}
        default {error "sizing: no model set $set; use continuous or binned"}
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech $folder sky130.lib.spice]
    if {![file exists $path]} {
        error "sizing: no model library at $path"
    }
    return ".lib \"$path\" $corner"
}

# Runs one deck in batch in its own folder and returns the log. The deck's
# control block must start with "set num_threads=1". A failed run, or a log
# with an ngspice error line, is an error and never a result.
proc ::sizing::run {dir name deck} {
    file mkdir $dir
    set path [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    if {[auto_execok ngspice] eq ""} {
        error "sizing: ngspice is not on PATH"
    }
    set here [pwd]
    cd $dir
    try {
        set status [catch {exec ngspice -b -o $name.log $name.sp 2>@1} output]
    } finally {
        cd $here
    }
    if {![file exists $log]} {
        error "sizing: $name wrote no log ($output)"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status} {
        error "sizing: ngspice failed on $name: [lindex [split [string trim $output] \n] end]"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line] || [string match "*fatal*" [string tolower $line]]} {
            error "sizing: $name: $line"
        }
    }
    return $text
}

# SIGNOFF COMMANDS
# A bench that signoff runs as a command gets its header, netlist and folder
# from the environment. Returns them as a dict of normalized paths; who names
# the script in the errors.
proc ::sizing::signoff_paths {who} {
    global env
    set paths [dict create]
    foreach {key name} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$who: $name is not set; run the bench from signoff"
        }
        dict set paths $key [file normalize $env($name)]
    }
    return $paths
}

# VALUES
# Tcl reads nan and inf as doubles, and neither is a figure.
proc ::sizing::number {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {$value + 0.0}}]
        && ![string match -nocase *inf* $value]}]
}

# Reads "name = number" lines. Every name asked for must appear with a number,
# and a name printed twice keeps every value in order.
proc ::sizing::values {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line - name value]} {
            if {$name ni $names} {
                continue
            }
            if {![number $value]} {
                error "sizing: $name is printed as $value, not a number"
            }
            dict lappend found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "sizing: the run printed no $name"
        }
    }
    return $found
}

# The whole text of a file, or the error missing when there is none.
proc ::sizing::read_text {path missing} {
    if {![file exists $path]} {
        error $missing
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Reads a table written by wrdata: rows of numbers, as many in every row.
proc ::sizing::table {path} {
    set lines [split [string trim [read_text $path "sizing: table $path is missing"]] \n]
    set rows {}
    set width ""
    set number 0
    foreach line $lines {
        incr number
        set row [regexp -all -inline {\S+} $line]
        if {![llength $row]} {
            continue
        }
        foreach value $row {
            if {![number $value]} {
                error "sizing: line $number of [file tail $path] holds $value, not a number"
            }
        }
        if {$width eq ""} {
            set width [llength $row]
        } elseif {[llength $row] != $width} {
            error "sizing: line $number of [file tail $path] has [llength $row] columns, not $width"
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "sizing: table $path is empty"
    }
    return $rows
}

# FITS
# Least-squares line through {x y} points: returns {intercept slope}.
proc ::sizing::line {points} {
    set count [llength $points]
    if {$count < 2} {
        error "sizing: a line needs at least two points, not $count"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach point $points {
        lassign $point x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "sizing: a line through points at one x has no slope"
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$mean_y - $slope * $mean_x}] $slope]
}

# Worst of {key value} pairs: the largest value, or the smallest with -least.
proc ::sizing::worst {pairs {sense greatest}} {
    if {![llength $pairs]} {
        error "sizing: no values to pick a worst from"
    }
    set best ""
    foreach {key value} $pairs {
        if {$best eq "" || ($sense eq "greatest" ? $value > $best_value : $value < $best_value)} {
            set best $key
            set best_value $value
        }
    }
    return [list $best $best_value]
}
