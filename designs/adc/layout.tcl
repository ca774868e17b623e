set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path $root
package require aegra
source [file join $root designs adc schematic.tcl]
source [file join $root designs adc ladder.tcl]

source [file join $root designs trunks.tcl]
::trunks::share ::cmp_layout
::trunks::share ::ladder_layout

namespace eval ::cmp_layout {
    variable dir [file join $::root build adc]
    set cells [file join $dir cells]

    variable calls {
        cmp_in      {pair in_a in_b -pattern ABBA -rows 2}
        preamp_tail {devices tail -match none -rows 2 -dummies 0}
        loads       {devices load_a load_b -rows 2 -dummies 0}
        latch_in    {pair latch_in_a latch_in_b -pattern ABBA -rows 1}
        cross_n     {devices cross_na cross_nb}
        cross_p     {devices cross_pa cross_pb}
        logic_p     {devices precharge_la precharge_lb precharge_da precharge_db gate_clk_p gate_en_p
                     strobe_p inverter_a_p inverter_b_p q_la_p q_qb_p qb_lb_p qb_q_p
                     -match none -rows 2 -dummies 0}
        logic_n     {devices foot gate_clk_n gate_en_n strobe_n inverter_a_n inverter_b_n
                     q_la_n q_qb_n qb_lb_n qb_q_n -match none -rows 2 -dummies 0}
    }
    variable left_column {cmp_in preamp_tail loads}
    variable right_column {latch_in cross_n cross_p logic_p logic_n}

    # Nets labelled in the top cell besides the ports
    variable probes {tail pa pb la lb}
    variable directions {
        vdd {inout power} vss {inout ground} vin {input signal} vtap {input signal}
        clk {input signal} en {input signal} bp {input signal} q {output signal}
    }
}

# GROUPS TO CALLS
# Size shared by the named groups of the table
proc ::cmp_layout::size {groups names} {
    set first [::cmp::group $groups [lindex $names 0]]
    foreach name [lrange $names 1 end] {
        set other [::cmp::group $groups $name]
        foreach key {kind w l} {
            if {[dict get $other $key] != [dict get $first $key]} {
                error "cmp_layout: $name has $key [dict get $other $key] and [lindex $names 0] has $key [dict get $first $key], in one cell"
            }
        }
    }
    return [list [dict get $first kind]_01v8 [dict get $first w] [dict get $first l]]
}

# The -groups list of aegra::devices, and the bulk that the cell's b joins
proc ::cmp_layout::device_groups {groups names} {
    set result {}
    set bulks {}
    foreach name $names {
        set group [::cmp::group $groups $name]
        lassign [dict get $group nets] drain gate source bulk
        lappend result $name [list $drain $gate $source] [dict get $group units]
        if {$bulk ni $bulks} {
            lappend bulks $bulk
        }
    }
    if {[llength $bulks] != 1} {
        error "cmp_layout: the groups $names have bulks $bulks, in one cell"
    }
    return [list $result [lindex $bulks 0]]
}

# The pins of aegra::pair and their nets. Both sides share the source and the
# bulk, and each side has as many units as the pattern gives it.
proc ::cmp_layout::pair_nets {groups side_a side_b pattern rows} {
    set a [::cmp::group $groups $side_a]
    set b [::cmp::group $groups $side_b]
    lassign [dict get $a nets] drain_a gate_a source_a bulk_a
    lassign [dict get $b nets] drain_b gate_b source_b bulk_b
    if {$source_a ne $source_b || $bulk_a ne $bulk_b} {
        error "cmp_layout: $side_a and $side_b do not share source and bulk"
    }
    set count [expr {[regexp -all A $pattern] * $rows}]
    foreach side [list $side_a $side_b] group [list $a $b] {
        if {[dict get $group units] != $count} {
            error "cmp_layout: $side has [dict get $group units] units and the pattern $pattern in $rows rows gives $count"
        }
    }
    return [list ga $gate_a gb $gate_b da $drain_a db $drain_b s $source_a b $bulk_a]
}

# Splits each call into its command, its groups and its options, and makes
# sure that every group of the table is in exactly one cell.
proc ::cmp_layout::parse_calls {groups calls} {
    set result [dict create]
    set placed [dict create]
    dict for {cell call} $calls {
        set options [lassign $call command]
        if {$command ni {pair devices}} {
            error "cmp_layout: $cell calls $command, not pair or devices"
        }
        set names {}
        while {[llength $options] && ![string match -* [lindex $options 0]]} {
            set options [lassign $options name]
            ::cmp::group $groups $name
            if {[dict exists $placed $name]} {
                error "cmp_layout: group $name is in [dict get $placed $name] and $cell"
            }
            dict set placed $name $cell
            lappend names $name
        }
        if {$command eq "pair" && [llength $names] != 2} {
            error "cmp_layout: the pair $cell has groups {$names}, not two"
        }
        dict set result $cell [list $command $names $options]
    }
    foreach name [::cmp::check $groups] {
        if {![dict exists $placed $name]} {
            error "cmp_layout: group $name is in no cell"
        }
    }
    return $result
}

# Calls every Aegra command of the cell list and returns each cell's pin-to-net map.
proc ::cmp_layout::make_cells {groups calls folder} {
    set nets [dict create]
    dict for {cell call} [parse_calls $groups $calls] {
        lassign $call command names options
        lassign [size $groups $names] dev w l
        if {$command eq "pair"} {
            set map [pair_nets $groups {*}$names [dict get $options -pattern] [dict get $options -rows]]
            aegra::pair -dev $dev -w $w -l $l {*}$options -name $cell -dir $folder
        } else {
            lassign [device_groups $groups $names] device_list bulk
            set pins [lrange [aegra::devices -dev $dev -w $w -l $l -groups $device_list \
                {*}$options -name $cell -dir $folder] 1 end]
            set map [dict create]
            foreach pin $pins {
                dict set map $pin [expr {$pin eq "b" ? $bulk : $pin}]
            }
        }
        dict set nets $cell $map
    }
    return $nets
}

# Nets of a column's cell pins that leave their cell, in name order. A pin whose
# net no other cell uses and that is no port or probe stays inside its cell.
proc ::cmp_layout::column_nets {nets column outside} {
    set used {}
    foreach name $column {
        dict for {pin net} [dict get $nets $name] {
            if {$net in $outside && $net ni $used} {
                lappend used $net
            }
        }
    }
    return [lsort $used]
}

# Nets that leave a cell: those of two or more cells, the ports and the probes
proc ::cmp_layout::outside_nets {nets kept} {
    set count [dict create]
    dict for {cell map} $nets {
        foreach net [lsort -unique [dict values $map]] {
            dict incr count $net
        }
    }
    set result $kept
    dict for {net times} $count {
        if {$times > 1 && $net ni $result} {
            lappend result $net
        }
    }
    return $result
}

# MAIN
proc ::cmp_layout::main {} {
    variable dir
    variable cells
    variable calls
    variable left_column
    variable right_column
    variable probes
    variable directions
    variable vias

    file delete -force $cells
    file mkdir $cells

    # CELLS
    set nets [make_cells $::cmp::groups $calls $cells]
    aegra::guardring -cell cmp_in -kind ptap -dir $cells
    dict set nets cmp_in sub vss

    set outside [outside_nets $nets [concat $::cmp::ports $probes]]
    set read [dict create]
    foreach name [concat $left_column $right_column] {
        dict set read $name [read_cell $name]
    }

    ::aegra::array::fresh cmp
    set old_units [lindex [units] 0]
    set old_snap [snap]
    units internal
    snap internal

    # COLUMNS
    set left_nets [column_nets $nets $left_column $outside]
    set right_nets [column_nets $nets $right_column $outside]
    lassign [columns $read $left_column $right_column $left_nets $right_nets] left_trunks right_trunks

    # STUBS
    set vias [dict create]
    foreach name [concat $left_column $right_column] {
        set trunks [expr {$name in $left_column ? $left_trunks : $right_trunks}]
        set side [expr {$name in $left_column ? "left" : "right"}]
        dict for {pin net} [dict get $nets $name] {
            if {$net in $outside} {
                stub [pin $name $pin] [dict get $trunks $net] $side/$net
            }
        }
    }

    # STRAPS, TRUNKS AND LABELS
    # Ports in the schematic's order, then the probed nets
    straps $left_trunks $right_trunks {}
    labels [concat $::cmp::ports $probes] $directions $left_trunks $right_trunks

    snap $old_snap
    units $old_units
    ::aegra::save_cell cmp $dir
}

# LADDER
# The segments are one resistor array, the trunks of the taps stand left of
# it, and the tap capacitors lie over its left end.
namespace eval ::ladder_layout {
    variable dir [file join $::root build adc]
    variable directions {
        vref {inout analog} vss {inout ground} tap_1 {output analog} tap_2 {output analog}
        tap_3 {output analog} tap_4 {output analog} tap_5 {output analog} tap_6 {output analog}
        tap_7 {output analog}
    }

    # A MIM plate keeps 1.34 um from unrelated metal 3 (capm.11).
    variable capacitor_clearance 3.0
}

# Resistor array pins and the ladder nets they join
proc ::ladder_layout::pin_nets {} {
    set result [dict create b vss]
    for {set index 1} {$index <= $::ladder::segments} {incr index} {
        dict set result s${index}_a [::ladder::tap [expr {$index - 1}]]
        dict set result s${index}_b [::ladder::tap $index]
    }
    return $result
}

proc ::ladder_layout::main {} {
    variable dir
    variable cells
    variable cell_gap
    variable bundle_margin
    variable trunk_pitch
    variable capacitor_clearance
    variable directions
    variable instances
    variable vias

    # CELLS
    set units {}
    for {set index 1} {$index <= $::ladder::segments} {incr index} {
        lappend units s$index $::ladder::units
    }
    aegra::resarray -dev res_xhigh_po_0p69 -l $::ladder::unit_length -units $units \
        -rows 2 -dummies 1 -name ladder_segments -dir $cells
    aegra::capacitor -dev cap_mim_m3_1 -w $::ladder::cap_side -l $::ladder::cap_side \
        -name ladder_cap -dir $cells
    set nets [pin_nets]
    set read [dict create ladder_segments [read_cell ladder_segments] ladder_cap [read_cell ladder_cap]]

    ::aegra::array::fresh ladder
    set old_units [lindex [units] 0]
    set old_snap [snap]
    units internal
    snap internal
    set instances [dict create]
    set vias [dict create]

    # TRUNKS AND SEGMENTS
    set trunks [bundle $bundle_margin $::ladder::ports]
    set right_edge [::aegra::leaf::snap_up \
        [expr {2 * $bundle_margin + [llength $::ladder::ports] * $trunk_pitch}]]
    lassign [place ladder_segments [dict get $read ladder_segments] $right_edge 0.0 0] x1 y1 x2 y2
    dict for {pin net} $nets {
        stub [pin ladder_segments $pin] [dict get $trunks $net] right/$net
    }

    # CAPACITORS
    # Tap 1 lowest, over the left end of the segments
    set x [expr {$x1 + $capacitor_clearance}]
    set y [expr {$y1 + $cell_gap}]
    for {set index 1} {$index < $::ladder::segments} {incr index} {
        set key ladder_cap_$index
        place ladder_cap [dict get $read ladder_cap] $x $y 0 $key
        plates $key [dict get $trunks tap_$index] right/tap_$index [dict get $trunks vss] right/vss
        set y [expr {[lindex [dict get $instances $key outline] 3] + $cell_gap}]
    }

    # LABELS
    set columns [dict create]
    dict for {net x} $trunks {
        dict set columns right/$net $x
    }
    trunks $columns
    labels $::ladder::ports $directions {} $trunks

    snap $old_snap
    units $old_units
    ::aegra::save_cell ladder $dir
}

if {[file normalize [lindex $::argv end]] eq [file normalize [info script]]} {
    if {[catch {::cmp_layout::main; ::ladder_layout::main} message]} {
        puts stderr "layout: $message"
        exit 1
    }
    exit 0
}
