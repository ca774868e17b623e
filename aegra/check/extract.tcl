# EXTRACTION FILE
# Magic writes one line per device: type, model, a point of its gate, parameters
# (name=value), the substrate net, then net, length and attributes of the gate
# and of each diffusion terminal. The scale line's third figure is 1e8 times the
# length of one unit in um (500000 for the 0.005 um grid of sky130A).
proc ::aegra::check::read_ext {path} {
    set lines [lines $path "centroid: extraction file $path is missing"]

    set unit ""
    set devices {}
    set number 0
    foreach line $lines {
        incr number
        set where "centroid: line $number of [file tail $path]"
        switch -- [lindex [split $line] 0] {
            scale {
                if {[catch {llength $line} fields] || $fields != 4
                        || ![string is double -strict [lindex $line 3]]
                        || [lindex $line 3] <= 0} {
                    error "$where: cannot read the scale line"
                }
                set unit [expr {[lindex $line 3] * 1e-8}]
            }
            device {
                if {$unit eq ""} {
                    error "$where: device before the scale line"
                }
                lappend devices [read_device $line $unit $where]
            }
        }
    }
    if {$unit eq ""} {
        error "centroid: [file tail $path] has no scale line"
    }
    return $devices
}

# Returns {model x y role nets}, the point in um. A transistor's nets are its two
# diffusion terminals (role drain) and a resistor's its two ends (role chain);
# the first terminal field of either is its gate or its body.
proc ::aegra::check::read_device {line unit where} {
    if {[catch {llength $line} count] || $count < 8} {
        error "$where: cannot read the device line"
    }
    lassign $line - kind model x1 y1
    if {![string is integer -strict $x1] || ![string is integer -strict $y1]} {
        error "$where: device $model has no integer position"
    }
    set fields [lrange $line 7 end]
    while {[llength $fields] && [string match *=* [lindex $fields 0]]} {
        set fields [lrange $fields 1 end]
    }
    set terminals [lrange $fields 1 end]
    set nets {}
    foreach {net length attributes} $terminals {
        lappend nets $net
    }
    switch -- $kind {
        msubckt - mosfet - fet {
            if {[llength $terminals] < 9 || [llength $terminals] % 3} {
                error "$where: device $model has [llength $terminals] terminal fields, not a gate and two diffusion terminals of three each"
            }
            set role drain
            set nets [lrange $nets 1 end]
        }
        rsubckt {
            if {[llength $terminals] != 9} {
                error "$where: device $model has [llength $terminals] terminal fields, not a body and two ends of three each"
            }
            set role chain
            set nets [lrange $nets 1 end]
        }
        default {
            error "$where: device $model is of kind $kind, which the check does not read"
        }
    }
    return [list $model [expr {$x1 * $unit}] [expr {$y1 * $unit}] $role $nets]
}
