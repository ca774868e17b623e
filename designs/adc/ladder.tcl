set here [file dirname [file normalize [info script]]]
source [file join $here .. sheet.tcl]

namespace eval ::ladder {
    variable ports {vref vss tap_1 tap_2 tap_3 tap_4 tap_5 tap_6 tap_7}
    variable directions {
        vref iopin.sym vss iopin.sym tap_1 opin.sym tap_2 opin.sym tap_3 opin.sym
        tap_4 opin.sym tap_5 opin.sym tap_6 opin.sym tap_7 opin.sym
    }

    # SIZES
    # A segment is eight res_xhigh_po_0p69 units in series, 1.2517 MOhm at tt
    # in the continuous models, so the ladder is 10.01 MOhm. The tap capacitor
    # is 110 fF of cap_mim_m3_1.
    variable segments 8
    variable units 8
    variable unit_length 49.6
    variable cap_side 7.27

    variable symbols {
        res {path sky130_fd_pr/res_xhigh_po_0p69.sym pins {P {0 -30} M {0 30} B {-20 0}}}
        cap {path sky130_fd_pr/cap_mim_m3_1.sym pins {c0 {0 -30} c1 {0 30}}}
    }
    variable pitch 240
    variable row_height 200
}

# NETS
# Segment k runs from tap k-1 up to tap k, with vss below tap 1 and vref above tap 7.
proc ::ladder::tap {index} {
    variable segments
    if {$index == 0} {
        return vss
    }
    if {$index == $segments} {
        return vref
    }
    return tap_$index
}

# DEVICES
# Units of segment k are r<k>_1 to r<k>_<units>, from its top down, joined
# through s<k>_1 and on.
proc ::ladder::segment {index} {
    variable units
    variable unit_length
    set result {}
    for {set unit 1} {$unit <= $units} {incr unit} {
        set top [expr {$unit == 1 ? [tap $index] : "s${index}_[expr {$unit - 1}]"}]
        set bottom [expr {$unit == $units ? [tap [expr {$index - 1}]] : "s${index}_$unit"}]
        lappend result [list kind res \
            attributes "name=r${index}_$unit L=$unit_length mult=1 model=res_xhigh_po_0p69 spiceprefix=X" \
            pins [list P $top M $bottom B vss]]
    }
    return $result
}

proc ::ladder::capacitors {} {
    variable segments
    variable cap_side
    set result {}
    for {set index 1} {$index < $segments} {incr index} {
        lappend result [list kind cap \
            attributes "name=c$index W=$cap_side L=$cap_side MF=1 model=cap_mim_m3_1 spiceprefix=X" \
            pins [list c0 tap_$index c1 vss]]
    }
    return $result
}

# SHEET
proc ::ladder::row {title x y devices} {
    variable symbols
    variable pitch
    set lines [list "T {$title} [expr {$x - 60}] [expr {$y - 100}] 0 0 0.8 0.8 {}"]
    foreach device $devices {
        lappend lines {*}[::sheet::place [dict get $symbols [dict get $device kind]] $device $x $y]
        incr x $pitch
    }
    return $lines
}

proc ::ladder::text {} {
    variable ports
    variable directions
    variable segments
    variable row_height
    set ::sheet::label_count 0

    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines "T {Written by designs/adc/ladder.tcl from its sizes. Run it again rather than editing.} -60 -660 0 0 0.5 0.5 {}"
    lappend lines "T {PORTS} -60 -600 0 0 0.8 0.8 {}"
    set index 0
    foreach net $ports {
        lappend lines "C {[dict get $directions $net]} 0 [expr {-500 + 40 * $index}] 0 0 {name=p[incr index] lab=$net}"
    }
    set y 200
    for {set index $segments} {$index >= 1} {incr index -1} {
        lappend lines {*}[row "SEGMENT $index" 0 $y [segment $index]]
        incr y $row_height
    }
    lappend lines {*}[row "TAP CAPACITORS" 0 [expr {$y + 100}] [capacitors]]
    return "[join $lines \n]\n"
}

proc ::ladder::write {output} {
    return [::sheet::save $output [text]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::ladder::write [file join $here ladder.sch]} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
