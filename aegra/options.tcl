namespace eval ::aegra::options {
    variable counters
    array set counters {}
}

proc ::aegra::options::technology {} {
    return [tech name]
}

# PARSING
proc ::aegra::options::parse {command defaults flags arguments} {
    set call $defaults
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        set key [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $defaults $key]} {
            error "aegra::$command: unknown option $option (options: [join [lmap k [dict keys $defaults] {string cat - $k}]])"
        }
        if {$key in $flags} {
            dict set call $key 1
            continue
        }
        if {![llength $arguments]} {
            error "aegra::$command: option $option needs a value"
        }
        set arguments [lassign $arguments value]
        dict set call $key $value
    }
    return $call
}

# CHECKS
proc ::aegra::options::check_technology {command} {
    set name [technology]
    if {$name ne "sky130A"} {
        error "aegra::$command: technology $name is not sky130A"
    }
}

proc ::aegra::options::check_device {command dev} {
    if {$dev eq ""} {
        error "aegra::$command: -dev is required"
    }
    if {[catch {dict get [::aegra::leaf::device $dev] frame} frame] || $frame ne "mos_frame"} {
        error "aegra::$command: -dev $dev is not a known device (nfet_01v8 or pfet_01v8)"
    }
}

proc ::aegra::options::check_size {command option value minimum step} {
    if {![string is double -strict $value]} {
        error "aegra::$command: -$option $value is not a number"
    }
    if {$value < $minimum - 1e-9} {
        error "aegra::$command: -$option $value is below the kit's minimum of $minimum um"
    }
    set steps [expr {$value / $step}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "aegra::$command: -$option $value is not a multiple of $step um"
    }
}

proc ::aegra::options::check_width {command dev w} {
    set limits [::aegra::leaf::device $dev]
    check_size $command w $w [dict get $limits min_w] 0.005
    if {$w > [dict get $limits max_w] + 1e-9} {
        error "aegra::$command: -w $w is above [dict get $limits max_w] um, beyond which a unit is out of the kit's tap reach (LU.3); use more units"
    }
}

proc ::aegra::options::check_unit {command dev w l} {
    check_device $command $dev
    check_width $command $dev $w
    check_size $command l $l [dict get [::aegra::leaf::device $dev] min_l] 0.01
}

proc ::aegra::options::check_count {command option value minimum} {
    if {![string is integer -strict $value] || $value < $minimum} {
        error "aegra::$command: -$option $value must be an integer of at least $minimum"
    }
}

proc ::aegra::options::check_name {command name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "aegra::$command: -name $name must start with a letter and hold only letters, digits and _"
    }
}

# A call without -name gets the command's next numbered name.
proc ::aegra::options::named {command call} {
    set name [dict get $call name]
    if {$name eq ""} {
        dict set call name [default_name $command]
    } else {
        check_name $command $name
    }
    return $call
}

proc ::aegra::options::default_name {command} {
    variable counters
    if {![info exists counters($command)]} {
        set counters($command) 0
    }
    return ${command}_[incr counters($command)]
}

# MIRROR
proc ::aegra::options::mirror {arguments} {
    set call [parse mirror {dev "" w "" l "" ratio "" dummies 1 name "" dir .} {} $arguments]
    check_technology mirror
    dict with call {}
    check_unit mirror $dev $w $l
    if {[catch {llength $ratio} groups] || $groups < 2} {
        error "aegra::mirror: -ratio {$ratio} must list at least two unit counts"
    }
    foreach count $ratio {
        if {![string is integer -strict $count] || $count < 1} {
            error "aegra::mirror: -ratio {$ratio} must hold positive integers"
        }
    }
    check_count mirror dummies $dummies 0
    set call [named mirror $call]
    if {[catch {::aegra::place::ratio $ratio $dummies} message]} {
        error "aegra::mirror: -ratio {$ratio} does not tile: $message"
    }
    return $call
}

# PAIR
proc ::aegra::options::pair {arguments} {
    set call [parse pair {dev "" w "" l "" pattern "" rows 1 dummies 1 name "" dir .} {} $arguments]
    check_technology pair
    dict with call {}
    check_unit pair $dev $w $l
    if {![regexp {^[AB]+$} $pattern]} {
        error "aegra::pair: -pattern {$pattern} must be a string of A and B"
    }
    set count_a [llength [regexp -all -inline A $pattern]]
    set count_b [llength [regexp -all -inline B $pattern]]
    if {$count_a != $count_b} {
        error "aegra::pair: -pattern $pattern holds $count_a A and $count_b B, and a pair needs as many of each"
    }
    check_count pair rows $rows 1
    check_count pair dummies $dummies 0
    set call [named pair $call]

    set slots [::aegra::place::pair_rows $pattern $rows]
    set centre_a [::aegra::place::centroid $slots A]
    set centre_b [::aegra::place::centroid $slots B]
    foreach a $centre_a b $centre_b {
        if {abs($a - $b) > 1e-9} {
            error "aegra::pair: -pattern $pattern -rows $rows does not place both centroids together (A at [format_slot $centre_a], B at [format_slot $centre_b], in slots)"
        }
    }
    return $call
}

proc ::aegra::options::format_slot {point} {
    lassign $point x y
    return [format "(%g, %g)" $x $y]
}

# RESISTOR ARRAY
proc ::aegra::options::resarray {arguments} {
    set call [parse resarray {dev "" l 10 units "" interdigitate 0 rows 1 dummies 1 name "" dir .} \
        {interdigitate} $arguments]
    check_technology resarray
    dict with call {}
    if {$dev eq ""} {
        error "aegra::resarray: -dev is required"
    }
    if {[catch {dict get [::aegra::leaf::device $dev] frame} frame] || $frame ne "res_frame"} {
        error "aegra::resarray: -dev $dev is not a known resistor (res_xhigh_po_0p69)"
    }
    check_size resarray l $l [dict get [::aegra::leaf::device $dev] min_l] 0.01
    if {[catch {::aegra::leaf::frame $dev [dict get [::aegra::leaf::device $dev] w] $l} message]} {
        error "aegra::resarray: -l [string map [list "res_frame: l " ""] $message]"
    }
    if {[catch {llength $units} length] || $length < 2 || $length % 2} {
        error "aegra::resarray: -units {$units} must list NAME COUNT pairs"
    }
    set names {}
    foreach {resistor count} $units {
        if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $resistor]} {
            error "aegra::resarray: -units {$units}: resistor name $resistor must start with a letter and hold only letters and digits"
        }
        if {$resistor eq "b"} {
            error "aegra::resarray: -units {$units}: b is the body pin and cannot name a resistor"
        }
        if {$resistor in $names} {
            error "aegra::resarray: -units {$units} names $resistor twice"
        }
        if {![string is integer -strict $count] || $count < 1} {
            error "aegra::resarray: -units {$units}: count $count of $resistor must be a positive integer"
        }
        lappend names $resistor
    }
    check_count resarray rows $rows 1
    check_count resarray dummies $dummies 0
    set call [named resarray $call]
    set counts [dict values $units]
    if {[catch {::aegra::resarray::grid $counts $names $interdigitate $rows $dummies} message]} {
        error "aegra::resarray: -units {$units} does not tile[expr {$rows > 1 ? " in $rows rows" : ""}]: $message"
    }
    return $call
}

# DEVICE ARRAY
proc ::aegra::options::devices {arguments} {
    set call [parse devices {dev "" w "" l "" groups "" rows 1 dummies 1 match centroid name "" dir .} \
        {} $arguments]
    check_technology devices
    dict with call {}
    check_unit devices $dev $w $l
    if {[catch {llength $groups} length] || $length < 3 || $length % 3} {
        error "aegra::devices: -groups {$groups} must list NAME {DRAIN GATE SOURCE} COUNT triples"
    }
    set word {^[A-Za-z][A-Za-z0-9_]*$}
    set names {}
    foreach {group nets count} $groups {
        if {![regexp $word $group]} {
            error "aegra::devices: -groups: group name $group must start with a letter and hold only letters, digits and _"
        }
        if {$group in $names} {
            error "aegra::devices: -groups names $group twice"
        }
        if {[catch {llength $nets} size] || $size != 3} {
            error "aegra::devices: -groups: group $group has nets {$nets}, not three (drain, gate and source)"
        }
        foreach net $nets {
            if {![regexp $word $net]} {
                error "aegra::devices: -groups: net $net of group $group must start with a letter and hold only letters, digits and _"
            }
            if {$net eq "b"} {
                error "aegra::devices: -groups: b is the body pin and cannot be a net of group $group"
            }
        }
        if {![string is integer -strict $count] || $count < 1} {
            error "aegra::devices: -groups: count $count of group $group must be a positive integer"
        }
        lappend names $group
    }
    if {[catch {::aegra::place::letters [llength $names]} message]} {
        error "aegra::devices: -groups holds [llength $names] groups, and $message"
    }
    if {$match ni {centroid none}} {
        error "aegra::devices: -match $match must be centroid or none"
    }
    check_count devices rows $rows 1
    check_count devices dummies $dummies 0
    set call [named devices $call]

    # TILING
    set counts [lmap {group nets count} $groups {set count}]
    set total [::tcl::mathop::+ {*}$counts]
    if {$total < $rows} {
        error "aegra::devices: -rows $rows is more than the [::aegra::place::units $total] of -groups can fill"
    }
    if {$match eq "centroid" && [catch {::aegra::place::devices $counts $rows $dummies $names} message]} {
        error "aegra::devices: -groups cannot share the centre with -rows $rows: $message"
    }
    return $call
}

# CAPACITOR
proc ::aegra::options::capacitor {arguments} {
    set call [parse capacitor {dev "" w "" l "" units 1 name "" dir .} {} $arguments]
    check_technology capacitor
    dict with call {}
    if {$dev eq ""} {
        error "aegra::capacitor: -dev is required"
    }
    if {[catch {::aegra::leaf::capacitor $dev} limits]} {
        error "aegra::capacitor: -dev $dev is not a known capacitor (cap_mim_m3_1)"
    }
    foreach option {w l} {
        set value [set $option]
        check_size capacitor $option $value [dict get $limits min_side] 0.01
        if {$value > [dict get $limits max_side] + 1e-9} {
            error "aegra::capacitor: -$option $value is above the kit's maximum of [dict get $limits max_side] um"
        }
    }
    check_count capacitor units $units 1
    set call [named capacitor $call]
    return $call
}
