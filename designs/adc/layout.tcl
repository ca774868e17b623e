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

# ENCODER
# The table's kit cells are instances of the kit's own layouts in rows that
# share their rails. Each pin rises on a metal-2 stub to its net's metal-3
# track over the cells, and metal-4 columns join a net's tracks across rows.
source [file join $root designs adc encoder.tcl]

namespace eval ::encoder_layout {
    variable dir [file join $::root build adc]
    variable row_height 2.72
    variable tap tapvpwrvgnd_1
    variable tap_reach 15.0           ;# LU.2, LU.3

    # Rows from the bottom. Odd rows are flipped, so that rows 0 and 1 share
    # VPWR and rows 1 and 2 share VGND. Of the orders within the rows, this
    # one has the least track length of those that need no track outside
    # the three bands.
    variable rows {
        {sync_1 sync_2 gate}
        {out_2 out_1 out_0}
        {count_1 count_4 count_3 count_2}
    }

    # Via1 centres in the unflipped cells
    variable access {
        fa_1     {A {2.535 1.19} B {3.475 1.53} CIN {5.28 1.90} COUT {0.215 1.90} SUM {7.04 1.90}}
        dfrtp_1  {CLK {0.26 1.30} D {1.645 0.80} RESET_B {4.07 0.85} Q {8.98 1.90}}
        dfrtn_1  {CLK_N {0.26 1.30} D {1.645 0.80} RESET_B {4.07 0.85} Q {8.98 1.90}}
        dlclkp_1 {CLK {0.23 1.19} GATE {1.85 1.56} GCLK {6.22 1.90}}
    }

    # Wiring sizes in um
    variable mcon 0.17
    variable mcon_enclosure 0.03
    variable via1 0.26
    variable via2 0.28
    variable via3 0.32
    variable pad_long 0.32
    variable pad_short 0.29           ;# mcon and 0.06 a side (met1.5)
    variable stub_width 0.28
    variable stub_pitch 0.42          ;# a stub beside a via2 (met2.2)
    variable via1_end 0.03
    variable via2_end 0.045
    variable track_width 0.34
    variable track_pitch 0.68
    variable track_gap 0.40
    variable track_end 0.20
    variable track_length 0.72        ;# met3.6 at the track width
    variable column_width 0.34
    variable column_pitch 0.68
    variable column_end 0.17
    variable rail_width 0.48
    variable spine_width 0.48
    variable spine_gap 0.72
    variable spacing {m1 0.14 m2 0.14 m3 0.30 m4 0.30}

    # A row between others holds only the four tracks of its own band, so a
    # column weighs its track length there this much more.
    variable inner_weight 4
}

# KIT LEF
# Size, pins and obstructions of each macro, shapes as {layer x1 y1 x2 y2}
proc ::encoder_layout::parse_lef {text} {
    set macros [dict create]
    set macro ""
    set pin ""
    set obstruction 0
    set layer ""
    set number {^-?[0-9]+(\.[0-9]+)?$}
    foreach line [split $text \n] {
        set words [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $words 0] {
            MACRO {
                if {$macro ne ""} {
                    error "encoder_layout: the LEF opens [lindex $words 1] inside $macro"
                }
                set macro [lindex $words 1]
                set current [dict create size {} pins {} obstructions {}]
            }
            SIZE {
                if {$macro eq ""} {
                    continue
                }
                lassign $words - width by height
                if {$by ne "BY" || ![regexp $number $width] || ![regexp $number $height]} {
                    error "encoder_layout: garbled size of $macro: [string trim $line]"
                }
                dict set current size [list $width $height]
            }
            PIN {
                set pin [lindex $words 1]
                set layer ""
            }
            OBS {
                set obstruction 1
                set layer ""
            }
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                if {$macro eq "" || $layer eq ""} {
                    continue
                }
                set values [lrange $words 1 end]
                if {[llength $values] != 4 || [llength [lsearch -all -not -regexp $values $number]]} {
                    error "encoder_layout: garbled rectangle in $macro: [string trim $line]"
                }
                set shape [list $layer {*}$values]
                if {$obstruction} {
                    dict lappend current obstructions $shape
                } elseif {$pin ne ""} {
                    set shapes [expr {[dict exists $current pins $pin] ? [dict get $current pins $pin] : {}}]
                    dict set current pins $pin [linsert $shapes end $shape]
                }
            }
            END {
                set name [lindex $words 1]
                if {$name eq ""} {
                    set obstruction 0
                } elseif {$name eq $pin} {
                    set pin ""
                } elseif {$macro ne "" && $name eq $macro} {
                    dict set macros $macro $current
                    set macro ""
                }
            }
        }
    }
    if {$macro ne ""} {
        error "encoder_layout: the LEF ends inside $macro"
    }
    return $macros
}

proc ::encoder_layout::read_lef {path} {
    if {![file readable $path]} {
        error "encoder_layout: no LEF at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [parse_lef $text]
}

proc ::encoder_layout::macro {lef name} {
    if {![dict exists $lef $name]} {
        error "encoder_layout: the LEF has no macro $name"
    }
    set macro [dict get $lef $name]
    if {[llength [dict get $macro size]] != 2} {
        error "encoder_layout: the LEF gives no size for $name"
    }
    return $macro
}

# GEOMETRY
proc ::encoder_layout::contains {rect x y} {
    lassign $rect x1 y1 x2 y2
    return [expr {$x >= $x1 - 1e-9 && $x <= $x2 + 1e-9 && $y >= $y1 - 1e-9 && $y <= $y2 + 1e-9}]
}

# Gap along the axis where two rectangles stand furthest apart
proc ::encoder_layout::gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {max($bx1 - $ax2, $ax1 - $bx2, $by1 - $ay2, $ay1 - $by2)}]
}

proc ::encoder_layout::around {x y width height} {
    return [list [::aegra::leaf::on_grid [expr {$x - $width / 2.0}]] \
        [::aegra::leaf::on_grid [expr {$y - $height / 2.0}]] \
        [::aegra::leaf::on_grid [expr {$x + $width / 2.0}]] \
        [::aegra::leaf::on_grid [expr {$y + $height / 2.0}]]]
}

proc ::encoder_layout::snap_down {value} {
    return [format %.3f [expr {-[::aegra::leaf::snap_up [expr {-$value}]]}]]
}

# A flipped cell is mirrored about its row's middle.
proc ::encoder_layout::moved {place x y} {
    variable row_height
    lassign $place left bottom flip
    set y [expr {$flip ? $row_height - $y : $y}]
    return [list [::aegra::leaf::on_grid [expr {$left + $x}]] [::aegra::leaf::on_grid [expr {$bottom + $y}]]]
}

proc ::encoder_layout::moved_rect {place rect} {
    lassign $rect x1 y1 x2 y2
    lassign [moved $place $x1 $y1] ax1 ay1
    lassign [moved $place $x2 $y2] ax2 ay2
    return [list $ax1 [::aegra::leaf::on_grid [expr {min($ay1, $ay2)}]] \
        $ax2 [::aegra::leaf::on_grid [expr {max($ay1, $ay2)}]]]
}

# PIN ACCESS
# The metal-1 pad under a pin's via1, with an mcon where the pin is local
# interconnect. The mcon keeps the via's x and moves up or down onto the
# pin. The pad must clear the cell's other metal 1, rails included.
proc ::encoder_layout::pin_access {macro cell pin point} {
    variable mcon
    variable mcon_enclosure
    variable via1
    variable pad_long
    variable pad_short
    variable spacing
    lassign $point x y
    if {![dict exists $macro pins $pin]} {
        error "encoder_layout: $cell has no pin $pin"
    }
    set shapes [dict get $macro pins $pin]
    set layer ""
    foreach shape $shapes {
        if {[lindex $shape 0] eq "met1" && [contains [lrange $shape 1 4] $x $y]} {
            set layer met1
            set pad [around $x $y $pad_long $via1]
            set contact {}
            break
        }
    }
    if {$layer eq ""} {
        set half [expr {$mcon / 2.0}]
        foreach shape $shapes {
            lassign $shape kind x1 y1 x2 y2
            if {$kind ne "li1" || ![contains [lrange $shape 1 4] $x $y]
                    || $x - $half < $x1 - 1e-9 || $x + $half > $x2 + 1e-9 || $y2 - $y1 < $mcon - 1e-9} {
                continue
            }
            set contact_y [expr {min(max($y, $y1 + $half), $y2 - $half)}]
            if {abs($contact_y - $y) > $pad_long / 2.0 - $half - $mcon_enclosure + 1e-9} {
                error "encoder_layout: $cell $pin at ($x, $y) leaves its mcon off the pad"
            }
            set layer li1
            set pad [around $x $y $pad_short $pad_long]
            set contact [list $x [::aegra::leaf::on_grid $contact_y]]
            break
        }
    }
    if {$layer eq ""} {
        error "encoder_layout: $cell $pin at ($x, $y) lies on none of its shapes"
    }

    set others [dict get $macro obstructions]
    dict for {name pieces} [dict get $macro pins] {
        if {$name ne $pin} {
            lappend others {*}$pieces
        }
    }
    set space [dict get $spacing m1]
    foreach shape $others {
        if {[lindex $shape 0] eq "met1" && [gap $pad [lrange $shape 1 4]] < $space - 1e-9} {
            error "encoder_layout: the pad of $cell $pin at ($x, $y) comes within $space um of other metal 1 at {[lrange $shape 1 4]}"
        }
    }
    return [dict create layer $layer pad $pad mcon $contact]
}

# PLACEMENT
# Each row starts with a tap, and another tap goes in before a cell that
# would end more than the reach past the last one. Returns {name cell row x
# width} for every instance and tap.
proc ::encoder_layout::place_rows {rows cells widths tap reach} {
    set result {}
    set placed [dict create]
    set index 0
    foreach row $rows {
        set x 0.0
        set last ""
        set count 0
        foreach name $row {
            if {![dict exists $cells $name]} {
                error "encoder_layout: row $index names $name, which is not in the table"
            }
            if {[dict exists $placed $name]} {
                error "encoder_layout: $name is in row [dict get $placed $name] and row $index"
            }
            dict set placed $name $index
            set cell [dict get $cells $name]
            set width [dict get $widths $cell]
            if {$last eq "" || $x + $width - $last > $reach + 1e-9} {
                lappend result [list tap_${index}_[incr count] $tap $index [::aegra::leaf::on_grid $x] \
                    [dict get $widths $tap]]
                set x [expr {$x + [dict get $widths $tap]}]
                set last $x
            }
            lappend result [list $name $cell $index [::aegra::leaf::on_grid $x] $width]
            set x [expr {$x + $width}]
        }
        incr index
    }
    foreach name [dict keys $cells] {
        if {![dict exists $placed $name]} {
            error "encoder_layout: $name is in no row"
        }
    }
    return $result
}

# TAP REACH
# Farthest point from a tap, as {distance row name}
proc ::encoder_layout::tap_distance {placements tap} {
    set taps [dict create]
    foreach placement $placements {
        lassign $placement name cell row x width
        if {$cell eq $tap} {
            dict lappend taps $row [list $x [expr {$x + $width}]]
        }
    }
    set worst {}
    foreach placement $placements {
        lassign $placement name cell row x width
        if {$cell eq $tap} {
            continue
        }
        if {![dict exists $taps $row]} {
            error "encoder_layout: row $row has no tap"
        }
        set spans [lsort -real -index 0 [dict get $taps $row]]
        set right [expr {$x + $width}]
        set points [list $x $right]
        foreach left_tap [lrange $spans 0 end-1] right_tap [lrange $spans 1 end] {
            set middle [expr {([lindex $left_tap 1] + [lindex $right_tap 0]) / 2.0}]
            if {$middle > $x && $middle < $right} {
                lappend points $middle
            }
        }
        foreach point $points {
            set nearest Inf
            foreach span $spans {
                lassign $span low high
                set nearest [expr {min($nearest, max(0.0, $low - $point, $point - $high))}]
            }
            if {![llength $worst] || $nearest > [lindex $worst 0] + 1e-9} {
                set worst [list $nearest $row $name]
            }
        }
    }
    return $worst
}

proc ::encoder_layout::check_taps {placements tap reach} {
    lassign [tap_distance $placements $tap] distance row name
    if {$distance > $reach + 1e-9} {
        error "encoder_layout: $name in row $row reaches [format %.3f $distance] um from a tap, past $reach um"
    }
    return $distance
}

# PINS
# Signal pins in the block, each a dict
proc ::encoder_layout::pin_points {placements instances lef access library} {
    variable row_height
    set maps [dict create]
    foreach {name cell map} $instances {
        dict set maps $name $map
    }
    set pins {}
    foreach placement $placements {
        lassign $placement name cell row x
        if {![dict exists $maps $name]} {
            continue
        }
        set macro [macro $lef ${library}__$cell]
        set place [list $x [expr {$row * $row_height}] [expr {$row % 2}]]
        dict for {pin net} [dict get $maps $name] {
            if {![dict exists $access $cell $pin]} {
                error "encoder_layout: no access point for $cell $pin"
            }
            set point [dict get $access $cell $pin]
            set entry [pin_access $macro $cell $pin $point]
            lassign [moved $place {*}$point] px py
            set contact {}
            if {[llength [dict get $entry mcon]]} {
                set contact [moved $place {*}[dict get $entry mcon]]
            }
            lappend pins [dict create instance $name pin $pin net $net row $row x $px y $py \
                layer [dict get $entry layer] pad [moved_rect $place [dict get $entry pad]] mcon $contact]
        }
    }
    return $pins
}

# Metal 1 of the placed cells, obstructions on a net of their own
proc ::encoder_layout::cell_metal {placements instances lef library} {
    variable row_height
    set maps [dict create]
    foreach {name cell map} $instances {
        dict set maps $name $map
    }
    set shapes {}
    foreach placement $placements {
        lassign $placement name cell row x
        set macro [macro $lef ${library}__$cell]
        set place [list $x [expr {$row * $row_height}] [expr {$row % 2}]]
        set map [expr {[dict exists $maps $name] ? [dict get $maps $name] : {}}]
        dict set map VGND vss
        dict set map VPWR vdd
        dict for {pin pieces} [dict get $macro pins] {
            set net [expr {[dict exists $map $pin] ? [dict get $map $pin] : "$name/$pin"}]
            foreach shape $pieces {
                if {[lindex $shape 0] eq "met1"} {
                    lappend shapes [list m1 {*}[moved_rect $place [lrange $shape 1 4]] $net]
                }
            }
        }
        foreach shape [dict get $macro obstructions] {
            if {[lindex $shape 0] eq "met1"} {
                lappend shapes [list m1 {*}[moved_rect $place [lrange $shape 1 4]] $name/obstruction]
            }
        }
    }
    return $shapes
}

# Stubs of one row share its band, so they stand a pitch apart.
proc ::encoder_layout::check_stubs {pins pitch} {
    set order [lsort -integer -index 0 [lsort -real -index 1 [lmap pin $pins {
        list [dict get $pin row] [dict get $pin x] "[dict get $pin instance] [dict get $pin pin]"
    }]]]
    foreach first [lrange $order 0 end-1] second [lrange $order 1 end] {
        lassign $first row x name
        lassign $second other_row other_x other_name
        if {$row == $other_row && $other_x - $x < $pitch - 1e-9} {
            error "encoder_layout: $name and $other_name in row $row stand [format %.3f [expr {$other_x - $x}]] um apart, under the stub pitch of $pitch um"
        }
    }
}

# COLUMNS
# Stub extremes as net -> row -> {low high}
proc ::encoder_layout::row_spans {pins} {
    set spans [dict create]
    foreach pin $pins {
        set net [dict get $pin net]
        set row [dict get $pin row]
        set x [dict get $pin x]
        if {[dict exists $spans $net $row]} {
            lassign [dict get $spans $net $row] low high
            dict set spans $net $row [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net $row [list $x $x]
        }
    }
    return $spans
}

# A net in more than one row gets a metal-4 column at the stub where its
# tracks add the least weighted length, the first such stub from the left.
# Columns that share a row keep a pitch apart, the later one moving right
# first. Returns net -> x.
proc ::encoder_layout::columns {pins row_count} {
    variable inner_weight
    variable column_pitch
    set spans [row_spans $pins]
    set result [dict create]
    set taken {}
    foreach net [lsort [dict keys $spans]] {
        set rows [lsort -integer [dict keys [dict get $spans $net]]]
        if {[llength $rows] < 2} {
            continue
        }
        set best ""
        foreach candidate [lsort -real [concat {*}[dict values [dict get $spans $net]]]] {
            set cost 0.0
            foreach row $rows {
                lassign [dict get $spans $net $row] low high
                set weight [expr {$row == 0 || $row == $row_count - 1 ? 1 : $inner_weight}]
                set cost [expr {$cost + $weight * max(0.0, $low - $candidate, $candidate - $high)}]
            }
            if {$best eq "" || $cost < $best_cost - 1e-9} {
                set best $candidate
                set best_cost $cost
            }
        }

        set low_row [lindex $rows 0]
        set high_row [lindex $rows end]
        set x ""
        for {set step 0} {$x eq ""} {incr step} {
            foreach sign {1 -1} {
                set trial [::aegra::leaf::on_grid [expr {$best + $sign * $step * $column_pitch}]]
                set free 1
                foreach column $taken {
                    lassign $column other other_low other_high
                    if {$other_low <= $high_row && $other_high >= $low_row
                            && abs($other - $trial) < $column_pitch - 1e-9} {
                        set free 0
                    }
                }
                if {$free} {
                    set x $trial
                    break
                }
            }
        }
        dict set result $net $x
        lappend taken [list $x $low_row $high_row]
    }
    return $result
}

# TRACKS
# Track extremes as row -> net -> {low high}
proc ::encoder_layout::spans {pins columns} {
    variable track_end
    variable track_length
    set result [dict create]
    dict for {net rows} [row_spans $pins] {
        dict for {row span} $rows {
            lassign $span low high
            if {[dict exists $columns $net]} {
                set x [dict get $columns $net]
                set low [expr {min($low, $x)}]
                set high [expr {max($high, $x)}]
            }
            set low [expr {$low - $track_end}]
            set high [expr {$high + $track_end}]
            set short [expr {$track_length - ($high - $low)}]
            if {$short > 0} {
                set low [expr {$low - $short / 2.0}]
                set high [expr {$high + $short / 2.0}]
            }
            dict set result $row $net [list [snap_down $low] [::aegra::leaf::snap_up $high]]
        }
    }
    return $result
}

# A row between others holds only the tracks of its own band, while the top
# row may add tracks above it and the bottom row below it.
proc ::encoder_layout::track_height {row row_count level} {
    variable row_height
    variable track_pitch
    set band [expr {int($row_height / $track_pitch + 1e-9)}]
    set bottom [expr {$row * $row_height}]
    if {$level < $band || $row == $row_count - 1} {
        return [::aegra::leaf::on_grid [expr {$bottom + ($level + 0.5) * $track_pitch}]]
    }
    if {$row == 0} {
        return [::aegra::leaf::on_grid [expr {$bottom - ($level - $band + 0.5) * $track_pitch}]]
    }
    error "encoder_layout: row $row needs [expr {$level + 1}] tracks, and its band holds $band"
}

# Left edge first, ties by net name
proc ::encoder_layout::tracks {spans row_count} {
    variable track_gap
    set result [dict create]
    dict for {row nets} $spans {
        set queue {}
        dict for {net span} $nets {
            lappend queue [list {*}$span $net]
        }
        set ends {}
        foreach entry [lsort -real -index 0 [lsort -index 2 $queue]] {
            lassign $entry low high net
            set level 0
            while {$level < [llength $ends] && [lindex $ends $level] + $track_gap > $low + 1e-9} {
                incr level
            }
            if {$level == [llength $ends]} {
                lappend ends $high
            } else {
                lset ends $level $high
            }
            dict set result $row $net [track_height $row $row_count $level]
        }
    }
    return $result
}

# WIRING
# Shapes as {layer x1 y1 x2 y2 net}
proc ::encoder_layout::wiring {pins spans tracks columns} {
    variable mcon
    variable via1
    variable via2
    variable via3
    variable stub_width
    variable via1_end
    variable via2_end
    variable track_width
    variable column_width
    variable column_end
    set shapes {}

    # PADS AND STUBS
    foreach pin $pins {
        set net [dict get $pin net]
        set x [dict get $pin x]
        set y [dict get $pin y]
        set track [dict get $tracks [dict get $pin row] $net]
        if {[llength [dict get $pin mcon]]} {
            lappend shapes [list mcon {*}[around {*}[dict get $pin mcon] $mcon $mcon] $net]
        }
        lappend shapes [list m1 {*}[dict get $pin pad] $net]
        lappend shapes [list via1 {*}[around $x $y $via1 $via1] $net]
        set low [expr {min($y - $via1 / 2.0 - $via1_end, $track - $via2 / 2.0 - $via2_end)}]
        set high [expr {max($y + $via1 / 2.0 + $via1_end, $track + $via2 / 2.0 + $via2_end)}]
        lappend shapes [list m2 [expr {$x - $stub_width / 2.0}] $low [expr {$x + $stub_width / 2.0}] $high $net]
        lappend shapes [list via2 {*}[around $x $track $via2 $via2] $net]
    }

    # TRACKS
    dict for {row nets} $spans {
        dict for {net span} $nets {
            lassign $span low high
            set y [dict get $tracks $row $net]
            lappend shapes [list m3 $low [expr {$y - $track_width / 2.0}] $high [expr {$y + $track_width / 2.0}] $net]
        }
    }

    # COLUMNS
    dict for {net x} $columns {
        set heights {}
        dict for {row nets} $tracks {
            if {[dict exists $nets $net]} {
                set y [dict get $nets $net]
                lappend heights $y
                lappend shapes [list via3 {*}[around $x $y $via3 $via3] $net]
            }
        }
        set heights [lsort -real $heights]
        lappend shapes [list m4 [expr {$x - $column_width / 2.0}] [expr {[lindex $heights 0] - $column_end}] \
            [expr {$x + $column_width / 2.0}] [expr {[lindex $heights end] + $column_end}] $net]
    }
    return [on_grid $shapes]
}

proc ::encoder_layout::on_grid {shapes} {
    return [lmap shape $shapes {
        lassign $shape layer x1 y1 x2 y2 net
        list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {::aegra::leaf::on_grid $value}] $net
    }]
}

# Shapes of two nets on one metal keep that metal's spacing, so that a fault
# of the router shows before Magic's rules do. A via is metal on both its
# layers.
proc ::encoder_layout::check_wiring {shapes} {
    variable spacing
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}}
    set flat {}
    foreach shape $shapes {
        set layer [lindex $shape 0]
        if {[dict exists $metals $layer]} {
            foreach metal [dict get $metals $layer] {
                lappend flat [lreplace $shape 0 0 $metal]
            }
        } elseif {[dict exists $spacing $layer]} {
            lappend flat $shape
        }
    }
    set count [llength $flat]
    for {set first 0} {$first < $count} {incr first} {
        lassign [lindex $flat $first] layer x1 y1 x2 y2 net
        set space [dict get $spacing $layer]
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lassign [lindex $flat $second] other_layer ox1 oy1 ox2 oy2 other_net
            if {$other_layer eq $layer && $other_net ne $net
                    && [gap [list $x1 $y1 $x2 $y2] [list $ox1 $oy1 $ox2 $oy2]] < $space - 1e-9} {
                error "encoder_layout: $layer of $net at {$x1 $y1 $x2 $y2} comes within $space um of $other_net at {$ox1 $oy1 $ox2 $oy2}"
            }
        }
    }
}

# RAILS
# VGND lies on the even row edges and VPWR on the odd ones. Every rail runs
# the block's width, the VGND rails on to a metal-1 spine at the left and
# the VPWR rails to one at the right. Returns the shapes and each spine.
proc ::encoder_layout::rails {row_count width} {
    variable row_height
    variable rail_width
    variable spine_width
    variable spine_gap
    set left [expr {-$spine_gap - $spine_width}]
    set right [expr {$width + $spine_gap + $spine_width}]
    set shapes {}
    set heights {vss {} vdd {}}
    for {set edge 0} {$edge <= $row_count} {incr edge} {
        set y [expr {$edge * $row_height}]
        set net [expr {$edge % 2 ? "vdd" : "vss"}]
        dict lappend heights $net $y
        set from [expr {$net eq "vss" ? $left : 0.0}]
        set to [expr {$net eq "vss" ? $width : $right}]
        lappend shapes [list m1 $from [expr {$y - $rail_width / 2.0}] $to [expr {$y + $rail_width / 2.0}] $net]
    }
    set spines [dict create]
    foreach net {vss vdd} x [list $left [expr {$width + $spine_gap}]] {
        set values [dict get $heights $net]
        set low [expr {[tcl::mathfunc::min {*}$values] - $rail_width / 2.0}]
        set high [expr {[tcl::mathfunc::max {*}$values] + $rail_width / 2.0}]
        set spine [lindex [on_grid [list [list m1 $x $low [expr {$x + $spine_width}] $high $net]]] 0]
        lappend shapes $spine
        dict set spines $net $spine
    }
    return [list [on_grid $shapes] $spines]
}

# PLAN
proc ::encoder_layout::plan {lef instances library} {
    variable rows
    variable access
    variable tap
    variable tap_reach
    variable stub_pitch
    set cells [dict create]
    foreach {name cell map} $instances {
        dict set cells $name $cell
    }
    set widths [dict create]
    foreach cell [lsort -unique [concat [dict values $cells] $tap]] {
        dict set widths $cell [lindex [dict get [macro $lef ${library}__$cell] size] 0]
    }
    set placements [place_rows $rows $cells $widths $tap $tap_reach]
    set reach [check_taps $placements $tap $tap_reach]

    set pins [pin_points $placements $instances $lef $access $library]
    check_stubs $pins $stub_pitch
    set row_count [llength $rows]
    set columns [columns $pins $row_count]
    set spans [spans $pins $columns]
    set tracks [tracks $spans $row_count]
    set shapes [wiring $pins $spans $tracks $columns]

    set width 0.0
    foreach placement $placements {
        lassign $placement name cell row x cell_width
        set width [expr {max($width, $x + $cell_width)}]
    }
    lassign [rails $row_count $width] rail_shapes spines
    check_wiring [concat $shapes $rail_shapes [cell_metal $placements $instances $lef $library]]
    return [dict create placements $placements reach $reach pins $pins columns $columns \
        spans $spans tracks $tracks shapes [concat $shapes $rail_shapes] spines $spines width $width]
}

# MAGIC
proc ::encoder_layout::draw {shapes} {
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        ::aegra::leaf::rect $x1 $y1 $x2 $y2 $layer
    }
}

# getcell puts the lower left of a kit cell's fixed box on the lower left of
# the edit box, flipped or not.
proc ::encoder_layout::place_cell {name cell x y flip} {
    box values [::aegra::leaf::internal $x] [::aegra::leaf::internal $y] \
        [::aegra::leaf::internal $x] [::aegra::leaf::internal $y]
    if {$flip} {
        getcell $cell v
    } else {
        getcell $cell
    }
    identify $name
}

proc ::encoder_layout::label_box {rect layer name} {
    box values {*}[lmap value $rect {::aegra::leaf::internal $value}]
    label $name c $layer
}

proc ::encoder_layout::main {} {
    variable dir
    variable row_height
    variable track_width
    if {![info exists ::env(PDK_ROOT)]} {
        error "encoder_layout: PDK_ROOT is not set"
    }
    set library $::encoder::library
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref $library]
    set plan [plan [read_lef [file join $kit lef $library.lef]] $::encoder::instances $library]

    # CELLS
    path search +[file join $kit mag]
    ::aegra::array::fresh encoder
    set old_units [lindex [units] 0]
    set old_snap [snap]
    units internal
    snap internal
    foreach placement [dict get $plan placements] {
        lassign $placement name cell row x
        place_cell $name ${library}__$cell $x [expr {$row * $row_height}] [expr {$row % 2}]
    }

    # WIRING
    draw [dict get $plan shapes]

    # LABELS
    # Supplies on their spines, the others on the track of their lowest row
    set rows [row_spans [dict get $plan pins]]
    set index 0
    foreach net $::encoder::ports {
        if {[dict exists $plan spines $net]} {
            lassign [dict get $plan spines $net] layer x1 y1 x2 y2
            label_box [list $x1 $y1 $x2 [expr {$y1 + 0.5}]] $layer $net
        } else {
            set row [lindex [lsort -integer [dict keys [dict get $rows $net]]] 0]
            set low [lindex [dict get $plan spans $row $net] 0]
            set y [dict get $plan tracks $row $net]
            label_box [list $low [expr {$y - $track_width / 2.0}] [expr {$low + $track_width}] \
                [expr {$y + $track_width / 2.0}]] m3 $net
        }
        port make [incr index]
        port class [dict get $::encoder::directions $net]
        port use [expr {$net eq "vdd" ? "power" : $net eq "vss" ? "ground" : "signal"}]
    }

    snap $old_snap
    units $old_units
    ::aegra::save_cell encoder $dir
}

if {[file normalize [lindex $::argv end]] eq [file normalize [info script]]} {
    if {[catch {::cmp_layout::main; ::ladder_layout::main; ::encoder_layout::main} message]} {
        puts stderr "layout: $message"
        exit 1
    }
    exit 0
}
