set here [file dirname [file normalize [info script]]]
source [file join $here .. sheet.tcl]

namespace eval ::cmp {
    variable ports {vdd vss vin vtap clk en bp q}
    variable directions {
        vdd iopin.sym vss iopin.sym vin ipin.sym vtap ipin.sym clk ipin.sym
        en ipin.sym bp ipin.sym q opin.sym
    }

    # Each group is NAME KIND W L UNITS {DRAIN GATE SOURCE BULK}, one instance
    # a unit, numbered NAME_1, NAME_2, ... The layout takes its sizes from here.
    variable groups {
        tail        pfet 1    4    5 {tail bp vdd vdd}
        in_a        pfet 8    1    4 {pa vin tail vdd}
        in_b        pfet 8    1    4 {pb vtap tail vdd}
        load_a      nfet 0.42 16   2 {pa pa vss vss}
        load_b      nfet 0.42 16   2 {pb pb vss vss}

        latch_in_a  nfet 2    0.5  2 {drain_a pa latch_tail vss}
        latch_in_b  nfet 2    0.5  2 {drain_b pb latch_tail vss}
        foot        nfet 1    0.15 2 {latch_tail strobe vss vss}
        cross_na    nfet 1    0.15 2 {la lb drain_a vss}
        cross_nb    nfet 1    0.15 2 {lb la drain_b vss}
        cross_pa    pfet 1    0.15 2 {la lb vdd vdd}
        cross_pb    pfet 1    0.15 2 {lb la vdd vdd}
        precharge_la pfet 1   0.15 1 {la strobe vdd vdd}
        precharge_lb pfet 1   0.15 1 {lb strobe vdd vdd}
        precharge_da pfet 1   0.15 1 {drain_a strobe vdd vdd}
        precharge_db pfet 1   0.15 1 {drain_b strobe vdd vdd}

        gate_clk_p  pfet 1    0.15 1 {clk_b clk vdd vdd}
        gate_en_p   pfet 1    0.15 1 {clk_b en vdd vdd}
        gate_clk_n  nfet 1    0.15 1 {clk_b clk gate_mid vss}
        gate_en_n   nfet 1    0.15 1 {gate_mid en vss vss}
        strobe_p    pfet 1    0.15 1 {strobe clk_b vdd vdd}
        strobe_n    nfet 1    0.15 1 {strobe clk_b vss vss}

        inverter_a_p pfet 1   0.15 1 {la_n la vdd vdd}
        inverter_a_n nfet 1   0.15 1 {la_n la vss vss}
        inverter_b_p pfet 1   0.15 1 {lb_n lb vdd vdd}
        inverter_b_n nfet 1   0.15 1 {lb_n lb vss vss}

        q_la_p      pfet 1    0.15 1 {q la_n q_mid vdd}
        q_qb_p      pfet 1    0.15 1 {q_mid q_b vdd vdd}
        q_la_n      nfet 1    0.15 1 {q la_n vss vss}
        q_qb_n      nfet 1    0.15 1 {q q_b vss vss}
        qb_lb_p     pfet 1    0.15 1 {q_b lb_n q_b_mid vdd}
        qb_q_p      pfet 1    0.15 1 {q_b_mid q vdd vdd}
        qb_lb_n     nfet 1    0.15 1 {q_b lb_n vss vss}
        qb_q_n      nfet 1    0.15 1 {q_b q vss vss}
    }

    # Groups drawn together in the schematic, one block each
    variable blocks {
        PREAMPLIFIER {tail in_a in_b load_a load_b}
        {STRONGARM LATCH} {latch_in_a latch_in_b foot cross_na cross_nb cross_pa cross_pb
            precharge_la precharge_lb precharge_da precharge_db}
        {CLOCK GATE} {gate_clk_p gate_en_p gate_clk_n gate_en_n strobe_p strobe_n}
        BUFFERS {inverter_a_p inverter_a_n inverter_b_p inverter_b_n}
        {SR LATCH} {q_la_p q_qb_p q_la_n q_qb_n qb_lb_p qb_q_p qb_lb_n qb_q_n}
    }

    variable symbols {
        nfet {path sky130_fd_pr/nfet_01v8.sym pins {D {20 -30} G {-20 0} S {20 30} B {20 0}}}
        pfet {path sky130_fd_pr/pfet_01v8.sym pins {S {20 -30} G {-20 0} D {20 30} B {20 0}}}
    }
    variable pitch 260
    variable row_height 200
    variable row_length 8

    # Kit limits of the 1.8 V devices, in um
    variable least_width 0.42
    variable least_length 0.15
}

# GROUP CHECK
proc ::cmp::check {groups} {
    if {[llength $groups] == 0 || [llength $groups] % 6} {
        error "cmp: the groups are not NAME KIND W L UNITS NETS"
    }
    variable least_width
    variable least_length
    set names {}
    foreach {name kind w l units nets} $groups {
        if {$name in $names} {
            error "cmp: group $name is given twice"
        }
        lappend names $name
        if {$kind ni {nfet pfet}} {
            error "cmp: group $name is $kind, not nfet or pfet"
        }
        foreach {key value least} [list w $w $least_width l $l $least_length] {
            if {![string is double -strict $value] || $value < $least - 1e-9} {
                error "cmp: group $name has $key $value, below the kit's $least"
            }
        }
        if {![string is integer -strict $units] || $units < 1} {
            error "cmp: group $name has $units units, not a whole count of at least 1"
        }
        if {[llength $nets] != 4} {
            error "cmp: group $name has nets {$nets}, not drain, gate, source and bulk"
        }
        set bulk [lindex $nets 3]
        if {($kind eq "nfet" && $bulk ne "vss") || ($kind eq "pfet" && $bulk ne "vdd")} {
            error "cmp: group $name has its bulk on $bulk"
        }
    }
    return $names
}

# DEVICES
# One device a unit, in the order of the groups
proc ::cmp::devices {groups} {
    check $groups
    set result {}
    foreach {name kind w l units nets} $groups {
        lassign $nets drain gate source bulk
        for {set unit 1} {$unit <= $units} {incr unit} {
            lappend result [list kind $kind \
                attributes "name=${name}_$unit W=$w L=$l nf=1 mult=1 model=${kind}_01v8 spiceprefix=X" \
                pins [list D $drain G $gate S $source B $bulk]]
        }
    }
    return $result
}

proc ::cmp::group {groups name} {
    foreach {group kind w l units nets} $groups {
        if {$group eq $name} {
            return [dict create kind $kind w $w l $l units $units nets $nets]
        }
    }
    error "cmp: no group $name"
}

# DRAWING
proc ::cmp::place {device x y} {
    variable symbols
    return [::sheet::place [dict get $symbols [dict get $device kind]] $device $x $y]
}

proc ::cmp::block {title x y devices} {
    variable pitch
    variable row_height
    variable row_length
    set lines [list "T {$title} [expr {$x - 60}] [expr {$y - 100}] 0 0 0.8 0.8 {}"]
    for {set start 0} {$start < [llength $devices]} {incr start $row_length} {
        set column $x
        foreach device [lrange $devices $start [expr {$start + $row_length - 1}]] {
            lappend lines {*}[place $device $column $y]
            incr column $pitch
        }
        incr y $row_height
    }
    return [list $lines $y]
}

proc ::cmp::pins {x y} {
    variable ports
    variable directions
    set lines [list "T {PORTS} [expr {$x - 60}] [expr {$y - 100}] 0 0 0.8 0.8 {}"]
    set index 0
    foreach net $ports {
        lappend lines "C {[dict get $directions $net]} $x [expr {$y + 40 * $index}] 0 0 {name=p[incr index] lab=$net}"
    }
    return $lines
}

# TEXT
proc ::cmp::text {} {
    variable groups
    variable blocks
    set ::sheet::label_count 0
    set named [check $groups]
    set drawn {}
    dict for {title members} $blocks {
        lappend drawn {*}$members
    }
    foreach name $named {
        if {$name ni $drawn} {
            error "cmp: group $name is in no block"
        }
    }

    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines "T {Written by designs/adc/schematic.tcl from its group table. Run it again rather than editing.} -60 -660 0 0 0.5 0.5 {}"
    lappend lines {*}[pins 0 -500]
    set y 0
    dict for {title members} $blocks {
        lassign [block $title 0 $y [devices [select $groups $members]]] drawn y
        lappend lines {*}$drawn
        incr y 200
    }
    return "[join $lines \n]\n"
}

# Groups of the given names, in that order
proc ::cmp::select {groups names} {
    set result {}
    foreach name $names {
        set found [group $groups $name]
        lappend result $name {*}[dict values $found]
    }
    return $result
}

proc ::cmp::write {output} {
    return [::sheet::save $output [text]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::cmp::write [file join $here cmp.sch]} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
