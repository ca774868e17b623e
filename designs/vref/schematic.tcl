set here [file dirname [file normalize [info script]]]
source [file join $here .. sheet.tcl]

namespace eval ::schematic {
    # START-UP, ENABLE AND OUTPUT
    # ms2 is a stack of units in series, since the kit's pfet_01v8 stops at
    # L = 20 um and its 0.42/20 bin fails the BSIM4 parameter check at ss. L =
    # 16 um is the longest narrow unit that loads at every corner. Its switch
    # sits at the su end, so that the stack waits charged at vdd while disabled
    # and lifts su at once when enabled.
    variable fixed {
        ms2 {w 0.42 l 16 units 8}
        ms3 {w 1 l 1}
        ms1 {units 2}
        mi {units 1}
        switch {w 0.42 l 1}
        inverter_p {w 1 l 0.5}
        inverter_n {w 0.5 l 0.5}
        cvref {w 24 l 24 units 2}
    }

    # Side of cr1 in um. The compensated divider needs R1 C = R2 C_g; the gate
    # of mn (cgg 35.2 fF a 4/2 unit at tt, 27 C, 158 nA) gives C_g 0.56 pF
    # and 0.37 pF across r1, a square of 13.5 um. The start-up sweep on the
    # extracted netlist in both model sets kept it, so it is drawn as a fixed
    # size and no longer follows R2/R1.
    variable cr1_side 13.5

    # The nfets at the bias length are drawn in bias_nmos as units of half the
    # width, two for each sized unit, so that m2, mc1, mc2 and m6, one unit
    # each, can share the array's centroid in mirrored rows.
    variable halved {}

    variable symbols {
        nfet {path sky130_fd_pr/nfet_01v8.sym pins {D {20 -30} G {-20 0} S {20 30} B {20 0}}}
        pfet {path sky130_fd_pr/pfet_01v8.sym pins {S {20 -30} G {-20 0} D {20 30} B {20 0}}}
        res {path sky130_fd_pr/res_xhigh_po_0p69.sym pins {P {0 -30} M {0 30} B {-20 0}}}
        res_high {path sky130_fd_pr/res_high_po_0p69.sym pins {P {0 -30} M {0 30} B {-20 0}}}
        cap {path sky130_fd_pr/cap_mim_m3_1.sym pins {c0 {0 -30} c1 {0 30}}}
    }
    variable pitch {nfet 260 pfet 260 res 240 res_high 240 cap 260}
    variable row_height 200
}

# SIZING
# result.tcl is Tcl that sets vref_sizing; it runs in an interpreter of its own.
proc ::schematic::sizing {path} {
    if {![file exists $path]} {
        error "schematic: no sizing result at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set child [interp create]
    try {
        if {[catch {$child eval $text} message]} {
            error "schematic: $path does not run: $message"
        }
        if {![$child eval {info exists vref_sizing}]} {
            error "schematic: $path sets no vref_sizing"
        }
        set sizing [$child eval {set vref_sizing}]
    } finally {
        interp delete $child
    }
    foreach key {
        {mn w} {mn l} {mn units} {mp w} {mp l} {mp units} {m5 units} {m6 units}
        {pmos_unit w} {pmos_unit l} {nmos_unit w} {nmos_unit l} {segment l}
        r1_segments r2_segments
    } {
        if {[catch {dict get $sizing {*}$key} value]} {
            error "schematic: $path has no [join $key " "]"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "schematic: [join $key " "] in $path is $value, not a positive number"
        }
        if {[lindex $key end] in {units r1_segments r2_segments} && ![string is integer -strict $value]} {
            error "schematic: [join $key " "] in $path is $value, not a whole count"
        }
    }
    return $sizing
}

# BIAS
# Returns the rows of vref_bias: each comment in bias.sp starts a new row.
proc ::schematic::bias {path} {
    if {![file exists $path]} {
        error "schematic: no bias netlist at $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set inside 0
    set rows {}
    set row {}
    foreach line $lines {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+vref_bias\s+(.*)$} $line - ports]} {
            if {$ports ne "vdd vss pbias nbias ncas"} {
                error "schematic: vref_bias in $path has ports $ports"
            }
            set inside 1
            continue
        }
        if {!$inside || $line eq ""} {
            continue
        }
        if {[string match -nocase .ends* $line]} {
            set inside 2
            break
        }
        if {[string match {\**} $line]} {
            if {[llength $row]} {
                lappend rows $row
                set row {}
            }
            continue
        }
        lappend row [bias_device $line]
    }
    if {$inside != 2} {
        error "schematic: $path holds no complete vref_bias"
    }
    if {[llength $row]} {
        lappend rows $row
    }
    return $rows
}

proc ::schematic::bias_device {line} {
    set words [regexp -all -inline {\S+} $line]
    set index [lsearch -glob $words sky130_fd_pr__*]
    if {![string match -nocase x* [lindex $words 0]] || $index < 0} {
        error "schematic: bias line \"$line\" is not a kit device"
    }
    set name [string range [lindex $words 0] 1 end]
    set nodes [lrange $words 1 [expr {$index - 1}]]
    set parameters {}
    foreach word [lrange $words [expr {$index + 1}] end] {
        if {![regexp {^(\w+)=(\S+)$} $word - key value]} {
            error "schematic: bias line \"$line\" has $word, not key=value"
        }
        dict set parameters [string tolower $key] $value
    }
    switch -- [lindex $words $index] {
        sky130_fd_pr__nfet_01v8 - sky130_fd_pr__pfet_01v8 {
            if {[llength $nodes] != 4 || ![dict exists $parameters w] || ![dict exists $parameters l]} {
                error "schematic: bias line \"$line\" needs four nodes, w and l"
            }
            set kind [expr {[string match *nfet* [lindex $words $index]] ? "nfet" : "pfet"}]
            return [mos $kind $name {*}$nodes [dict get $parameters w] [dict get $parameters l]]
        }
        sky130_fd_pr__res_xhigh_po_0p69 - sky130_fd_pr__res_high_po_0p69 {
            if {[llength $nodes] != 3 || ![dict exists $parameters l]} {
                error "schematic: bias line \"$line\" needs three nodes and l"
            }
            set model [string range [lindex $words $index] [string length sky130_fd_pr__] end]
            return [segment $name {*}$nodes [dict get $parameters l] $model]
        }
        default {
            error "schematic: bias line \"$line\" uses [lindex $words $index]"
        }
    }
}

# DEVICES
proc ::schematic::mos {kind name drain gate source bulk w l} {
    return [list kind $kind \
        attributes "name=$name W=$w L=$l nf=1 mult=1 model=${kind}_01v8 spiceprefix=X" \
        pins [list D $drain G $gate S $source B $bulk]]
}

proc ::schematic::segment {name from to body length {model res_xhigh_po_0p69}} {
    set kind [dict get {res_xhigh_po_0p69 res res_high_po_0p69 res_high} $model]
    return [list kind $kind \
        attributes "name=$name L=$length mult=1 model=$model spiceprefix=X" \
        pins [list P $from M $to B $body]]
}

proc ::schematic::mim {name top bottom w l} {
    return [list kind cap \
        attributes "name=$name W=$w L=$l MF=1 model=cap_mim_m3_1 spiceprefix=X" \
        pins [list c0 $top c1 $bottom]]
}

proc ::schematic::units {count make} {
    set result {}
    for {set unit 1} {$unit <= $count} {incr unit} {
        lappend result [{*}$make $unit]
    }
    return $result
}

proc ::schematic::chain {name from to count length} {
    set result {}
    set node $from
    for {set index 1} {$index <= $count} {incr index} {
        set next [expr {$index == $count ? $to : "${name}_$index"}]
        lappend result [segment ${name}_$index $node $next vss $length]
        set node $next
    }
    return $result
}

proc ::schematic::rows {devices width} {
    set result {}
    for {set start 0} {$start < [llength $devices]} {incr start $width} {
        lappend result [lrange $devices $start [expr {$start + $width - 1}]]
    }
    return $result
}

# HALVED UNITS
# Each nfet at the bias length becomes two units of half its width, and the
# units of each device are numbered again from 1, so m2 becomes m2_1 and m2_2.
proc ::schematic::halve {rows length} {
    variable halved
    set result {}
    foreach row $rows {
        set units {}
        foreach device $row {
            regexp {name=(\S+) W=(\S+) L=(\S+)} [dict get $device attributes] - name w l
            if {[dict get $device kind] ne "nfet" || $l != $length} {
                lappend units $device
                continue
            }
            set base [regsub {_\d+$} $name ""]
            set half [format %g [expr {$w / 2.0}]]
            for {set part 0} {$part < 2} {incr part} {
                dict incr halved $base
                lappend units [mos nfet ${base}_[dict get $halved $base] \
                    {*}[dict values [dict get $device pins]] $half $l]
            }
        }
        lappend result $units
    }
    return $result
}

# GROUPS
proc ::schematic::core {sizing} {
    variable cr1_side
    dict with sizing {}
    set mos_p [list pfet [dict get $pmos_unit w] [dict get $pmos_unit l]]
    set mos_n [list nfet [dict get $nmos_unit w] [dict get $nmos_unit l]]
    set m5_units [units [dict get $m5 units] [list apply {{w l unit} {
        ::schematic::mos pfet m5_$unit x pbias vdd vdd $w $l
    }} {*}[lrange $mos_p 1 2]]]
    set mn_units [units [dict get $mn units] [list apply {{w l unit} {
        ::schematic::mos nfet mn_$unit x g vss vss $w $l
    }} [dict get $mn w] [dict get $mn l]]]
    set mp_units [units [dict get $mp units] [list apply {{w l unit} {
        ::schematic::mos pfet mp_$unit vref vref x x $w $l
    }} [dict get $mp w] [dict get $mp l]]]
    set m6_units [units [dict get $m6 units] [list apply {{w l unit} {
        ::schematic::mos nfet m6_$unit vref nbias vss vss $w $l
    }} {*}[lrange $mos_n 1 2]]]

    set length [dict get $segment l]

    set result {}
    lappend result {*}[rows $m5_units 8] {*}[rows $mn_units 8]
    lappend result {*}[rows [chain r1 x g $r1_segments $length] 16]
    lappend result [list [mim cr1 g x $cr1_side $cr1_side]]
    lappend result {*}[rows [chain r2 g vss $r2_segments $length] 16]
    lappend result {*}[rows $mp_units 10] {*}[rows $m6_units 8]
    return $result
}

proc ::schematic::startup {sizing} {
    variable fixed
    set unit [dict get $sizing nmos_unit]
    set ms1_units [units [dict get $fixed ms1 units] [list apply {{w l unit} {
        ::schematic::mos nfet ms1_$unit su nbias vss vss $w $l
    }} [dict get $unit w] [dict get $unit l]]]
    dict with fixed {}
    set stack {}
    set node vdd
    for {set index 1} {$index <= [dict get $ms2 units]} {incr index} {
        lappend stack [mos pfet ms2_$index ms2_$index vss $node vdd [dict get $ms2 w] [dict get $ms2 l]]
        set node ms2_$index
    }
    return [list \
        $stack \
        [list [mos pfet ms2_cut su en_b $node vdd [dict get $switch w] [dict get $switch l]]] \
        [list {*}$ms1_units [mos nfet ms3 pbias su vss vss [dict get $ms3 w] [dict get $ms3 l]] \
            [mos nfet su_down su en_b vss vss [dict get $switch w] [dict get $switch l]]]]
}

proc ::schematic::enable {} {
    variable fixed
    dict with fixed {}
    lassign [list [dict get $switch w] [dict get $switch l]] w l
    return [list \
        [list [mos pfet en_inv_p en_b en vdd vdd [dict get $inverter_p w] [dict get $inverter_p l]] \
            [mos pfet pbias_up pbias en vdd vdd $w $l]] \
        [list [mos nfet en_inv_n en_b en vss vss [dict get $inverter_n w] [dict get $inverter_n l]] \
            [mos nfet nbias_down nbias en_b vss vss $w $l] \
            [mos nfet ncas_down ncas en_b vss vss $w $l] \
            [mos nfet vref_down vref en_b vss vss $w $l]]]
}

proc ::schematic::output {} {
    variable fixed
    set cvref [dict get $fixed cvref]
    return [list [units [dict get $cvref units] [list apply {{w l unit} {
        ::schematic::mim cvref_$unit vref vss $w $l
    }} [dict get $cvref w] [dict get $cvref l]]]]
}

# The converter's bias: mi sinks a copy of m2's current from ibias while en is
# high, and none while nbias is grounded.
proc ::schematic::bias_output {sizing} {
    variable fixed
    set unit [dict get $sizing nmos_unit]
    return [list [units [dict get $fixed mi units] [list apply {{w l unit} {
        ::schematic::mos nfet mi_$unit ibias nbias vss vss $w $l
    }} [dict get $unit w] [dict get $unit l]]]]
}

# DRAWING
proc ::schematic::place {device x y} {
    variable symbols
    return [::sheet::place [dict get $symbols [dict get $device kind]] $device $x $y]
}

proc ::schematic::block {title x y rows} {
    variable pitch
    variable row_height
    set lines [list "T {$title} [expr {$x - 60}] [expr {$y - 100}] 0 0 0.8 0.8 {}"]
    foreach row $rows {
        set column $x
        foreach device $row {
            lappend lines {*}[place $device $column $y]
            incr column [dict get $pitch [dict get $device kind]]
        }
        incr y $row_height
    }
    return [list $lines $y]
}

proc ::schematic::ports {x y} {
    set lines [list "T {PORTS} [expr {$x - 60}] [expr {$y - 100}] 0 0 0.8 0.8 {}"]
    set index 0
    foreach {symbol net} {iopin.sym vdd iopin.sym vss ipin.sym en opin.sym vref iopin.sym ibias} {
        incr index
        lappend lines "C {$symbol} $x [expr {$y + 40 * ($index - 1)}] 0 0 {name=p$index lab=$net}"
    }
    return $lines
}

# WRITE
proc ::schematic::write {result_path bias_path output} {
    set ::sheet::label_count 0
    variable halved [dict create]
    set sizing [sizing $result_path]
    set length [dict get $sizing nmos_unit l]
    set bias_rows {}
    foreach row [halve [bias $bias_path] $length] {
        lappend bias_rows {*}[rows $row 8]
    }

    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines "T {Written by designs/vref/schematic.tcl from designs/vref/sizing/result.tcl and bias.sp. Run it again rather than editing.} -60 -760 0 0 0.5 0.5 {}"
    lappend lines {*}[ports 0 -500]

    lassign [block BIAS 0 0 $bias_rows] drawn y
    lappend lines {*}$drawn
    lassign [block START-UP 0 [expr {$y + 200}] [halve [startup $sizing] $length]] drawn y
    lappend lines {*}$drawn
    lassign [block ENABLE 0 [expr {$y + 200}] [enable]] drawn y
    lappend lines {*}$drawn
    lassign [block OUTPUT 0 [expr {$y + 200}] [output]] drawn y
    lappend lines {*}$drawn
    set left_y $y
    lassign [block CORE 2800 0 [halve [core $sizing] $length]] drawn y
    lappend lines {*}$drawn
    lassign [block {BIAS OUTPUT} 0 [expr {$left_y + 200}] [halve [bias_output $sizing] $length]] drawn y
    lappend lines {*}$drawn

    file mkdir [file dirname $output]
    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel
    return $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file normalize [file join $here .. ..]]
    if {[catch {
        ::schematic::write [file join $root designs vref sizing result.tcl] \
            [file join $root designs vref sizing bias.sp] [file join $root designs vref vref.sch]
    } message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
