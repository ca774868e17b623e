set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path $root
package require aegra

source [file join $root designs trunks.tcl]
::trunks::share ::layout

namespace eval ::layout {
    variable dir [file join $::root build vref]
    set cells [file join $dir cells]
    variable via1 0.26

    # A MIM plate keeps 1.34 um from unrelated metal 3 (capm.11), so the
    # capacitors stay this far left of the first trunk.
    variable capacitor_clearance 3.0
}

# RING TIE
# Trunk down onto the ring's metal 1
proc ::layout::ring_tie {plan trunk net} {
    variable vias
    variable via1
    variable via2
    variable via2_end
    variable trunk_width
    set rise 0.6
    set reach [expr {$via2 / 2.0 + $via2_end}]
    lassign [dict get $plan outline] - bottom
    set y [expr {$bottom + [dict get $plan width] / 2.0}]
    set via2_y [expr {$y + $rise}]
    lassign [dict get $vias $net] low
    square $trunk $y $via1 via1
    rect [expr {$trunk - $reach}] [expr {$y - $reach}] [expr {$trunk + $reach}] [expr {$via2_y + $reach}] m2
    square $trunk $via2_y $via2 via2
    rect [expr {$trunk - $trunk_width / 2.0}] [expr {$via2_y - $reach}] \
        [expr {$trunk + $trunk_width / 2.0}] $low m3
}

# MAIN
proc ::layout::main {} {
    variable dir
    variable cells
    variable cell_gap
    variable capacitor_clearance
    variable instances
    variable vias

    file delete -force $cells
    file mkdir $cells
    source [file join $::root designs vref sizing result.tcl]
    set sizing $vref_sizing

    # BIAS
    aegra::devices -dev nfet_01v8 -w 2 -l 8 -rows 4 -name bias_nmos -dir $cells -groups {
        m2 {d2 nbias vss} 2  m1 {d1 nbias s1} 32  m6 {vref nbias vss} 2  ms1 {su nbias vss} 4
        mc1 {pbias ncas d1} 2  mc2 {nbias ncas d2} 2  mi {ibias nbias vss} 2
    }
    aegra::devices -dev pfet_01v8 -w 4 -l 16 -rows 4 -name bias_pmos -dir $cells -groups [list \
        m3 {pbias pbias vdd} 2  m4 {ncas pbias vdd} 2  m5 {x pbias vdd} [dict get $sizing m5 units]]
    aegra::resarray -dev res_high_po_0p69 -l 55 -units {rb 6 rc 16} -interdigitate -dummies 2 \
        -name bias_res -dir $cells

    # CORE
    aegra::devices -dev nfet_01v8 -w 4 -l 2 -rows 2 -name core_n -dir $cells -groups {mn {x g vss} 16}
    aegra::devices -dev pfet_01v8 -w 10 -l 2 -name core_p -dir $cells -groups {mp {vref vref x} 10}
    aegra::resarray -dev res_xhigh_po_0p69 -l [dict get $sizing segment l] \
        -units [list R1 [dict get $sizing r1_segments] R2 [dict get $sizing r2_segments]] \
        -interdigitate -dummies 2 -name divider -dir $cells
    aegra::capacitor -dev cap_mim_m3_1 -w 13.5 -l 13.5 -name cr1 -dir $cells
    aegra::capacitor -dev cap_mim_m3_1 -w 24 -l 24 -units 2 -name cvref -dir $cells

    # START-UP AND ENABLE
    aegra::devices -dev pfet_01v8 -w 0.42 -l 16 -match none -rows 2 -dummies 0 -name startup_stack \
        -dir $cells -groups {
        ms2_1 {ms2_1 vss vdd} 1  ms2_2 {ms2_2 vss ms2_1} 1  ms2_3 {ms2_3 vss ms2_2} 1
        ms2_4 {ms2_4 vss ms2_3} 1  ms2_5 {ms2_5 vss ms2_4} 1  ms2_6 {ms2_6 vss ms2_5} 1
        ms2_7 {ms2_7 vss ms2_6} 1  ms2_8 {ms2_8 vss ms2_7} 1
    }
    aegra::devices -dev pfet_01v8 -w 0.42 -l 1 -match none -dummies 0 -name switch_p -dir $cells -groups {
        ms2_cut {su en_b ms2_8} 1  pbias_up {pbias en vdd} 1
    }
    aegra::devices -dev nfet_01v8 -w 0.42 -l 1 -match none -dummies 0 -name switch_n -dir $cells -groups {
        su_down {su en_b vss} 1  nbias_down {nbias en_b vss} 1  ncas_down {ncas en_b vss} 1
        vref_down {vref en_b vss} 1
    }
    aegra::devices -dev nfet_01v8 -w 1 -l 1 -match none -dummies 0 -name startup_kick -dir $cells \
        -groups {ms3 {pbias su vss} 1}
    aegra::devices -dev pfet_01v8 -w 1 -l 0.5 -match none -dummies 0 -name inverter_p -dir $cells \
        -groups {en_inv_p {en_b en vdd} 1}
    aegra::devices -dev nfet_01v8 -w 0.5 -l 0.5 -match none -dummies 0 -name inverter_n -dir $cells \
        -groups {en_inv_n {en_b en vss} 1}

    # PIN NETS
    # Each cell pin and the block net it joins; pins left out are inside their cell.
    set nets {
        startup_stack {vdd vdd vss vss ms2_8 ms2_8 b vdd}
        bias_nmos {nbias nbias vss vss s1 s1 vref vref su su pbias pbias ncas ncas ibias ibias b vss}
        bias_pmos {pbias pbias vdd vdd ncas ncas x x b vdd}
        divider {R1_a x R1_b g R2_a g R2_b vss b vss}
        inverter_n {en_b en_b en en vss vss b vss}
        inverter_p {en_b en_b en en vdd vdd b vdd}
        switch_n {su su en_b en_b vss vss nbias nbias ncas ncas vref vref b vss}
        switch_p {su su en_b en_b ms2_8 ms2_8 pbias pbias en en vdd vdd b vdd}
        startup_kick {pbias pbias su su vss vss b vss}
        bias_res {rb_a s1 rb_b vss rc_a ncas rc_b nbias b vss}
        core_n {x x g g vss vss b vss}
        core_p {vref vref x x b x}
    }
    set left_column {startup_stack bias_nmos bias_pmos divider}
    set right_column {inverter_n inverter_p switch_n switch_p startup_kick bias_res core_n core_p}

    # CELL BOXES
    set read [dict create]
    foreach name [concat $left_column $right_column cr1 cvref] {
        dict set read $name [read_cell $name]
    }

    ::aegra::array::fresh vref
    set old_units [lindex [units] 0]
    set old_snap [snap]
    units internal
    snap internal

    # COLUMNS
    set bundle_nets {}
    foreach column [list $left_column $right_column] {
        set used {}
        foreach name $column {
            foreach {pin net} [dict get $nets $name] {
                if {$net ni $used} {
                    lappend used $net
                }
            }
        }
        lappend bundle_nets [lsort $used]
    }
    lassign $bundle_nets left_nets right_nets
    lassign [columns $read $left_column $right_column $left_nets $right_nets] left_trunks right_trunks

    # STUBS
    set vias [dict create]
    foreach name [concat $left_column $right_column] {
        set trunks [expr {$name in $left_column ? $left_trunks : $right_trunks}]
        set side [expr {$name in $left_column ? "left" : "right"}]
        foreach {pin net} [dict get $nets $name] {
            stub [pin $name $pin] [dict get $trunks $net] $side/$net
        }
    }

    # CAPACITORS
    # Over the divider, cvref below cr1
    lassign [dict get $instances divider outline] dx1 dy1 dx2 dy2
    set right [expr {$dx2 - $capacitor_clearance}]
    set y [expr {$dy1 + $cell_gap}]
    set taken {}
    foreach {name top bottom} {cvref vref vss cr1 g x} {
        lassign [dict get $read $name box] x1 y1 x2 y2
        place $name [dict get $read $name] [expr {$right - ($x2 - $x1)}] $y 0
        lappend taken {*}[plates $name [dict get $left_trunks $top] left/$top \
            [dict get $left_trunks $bottom] left/$bottom]
        set y [expr {[lindex [dict get $instances $name outline] 3] + $cell_gap}]
    }

    # STRAPS, TRUNKS AND LABELS
    # The straps keep clear of the capacitors' metal-4 lines. The ports go in
    # the schematic's order; ibias is labelled in the left bundle, since only
    # bias_nmos has it.
    straps $left_trunks $right_trunks $taken
    labels {vdd vss en vref ibias x g pbias nbias ncas su en_b} {
        vdd {inout power} vss {inout ground} en {input signal} vref {output signal} ibias {inout analog}
    } $left_trunks $right_trunks

    # RING
    # The ring is drawn with aegra::guardring's own plan and pieces, since the
    # command labels a substrate ring b and rewrites vref.spice, which in this
    # folder is the schematic's netlist.
    select top cell
    set inner [box values]
    select clear
    set plan [::aegra::guardring::plan [lmap value $inner {::aegra::guardring::um $value}] ptap]
    ::aegra::guardring::draw $cells ptap $plan vss ""
    property aegra_ring [concat ptap $inner]

    ring_tie $plan [dict get $right_trunks vss] right/vss

    snap $old_snap
    units $old_units
    ::aegra::save_cell vref $dir
    lef_view vref $dir
}

# LEF
# An abstract for placing the block: the five port labels as pins and every
# other shape as obstruction.
proc ::layout::lef_view {cell folder} {
    file mkdir $folder
    set path [file join $folder $cell.lef]
    load $cell
    lef write [file rootname $path] -hide
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel "# Generated by make layout with Magic's lef write -hide, from designs/vref/layout.tcl; not edited.\n$text"
    close $channel
}

if {[catch {::layout::main} message]} {
    puts stderr "layout: $message"
    exit 1
}
exit 0
