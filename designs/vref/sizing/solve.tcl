set here [file dirname [file normalize [info script]]]
source [file join $here ngspice.tcl]

namespace eval ::sizing::solve {
    variable temps {-40 -15 10 27 50 75 100 125}

    # DESIGN
    # Device sizes are per unit; a device is its units repeated. The bias units
    # are those of bias.sp, which m5 and m6 copy.
    variable design {
        vdd 1.8
        mn {w 4 l 2 units 16}
        mp {w 10 l 2 units 10}
        m3 {units 2}
        m5 {units 12}
        m6 {units 1}
        pmos_unit {w 4 l 16}
        nmos_unit {w 4 l 8}
        bias {k 16 rb_segments 6 rb_length 55}
        segment {l 30 r2_segments 40}
        headroom_extra 0.05
        sigma_limit 2.4e-3
    }

    # Kit mismatch: threshold per unit in V um, resistor bodies (xhigh_po for
    # the divider, high_po for rb) in um, heads in um^0.5.
    variable mismatch {
        nfet 3.356e-3 pfet 5.856e-3 body 4.64e-2 high_po_body 2.06e-2 head 6.3e-2
    }
}

# CURRENTS
# I5 is m5's units times the copy of one bias unit, I6 m6's units times ib,
# both at each temperature of the law of one corner.
proc ::sizing::solve::currents {law design} {
    set k5 [dict get $design m5 units]
    set k6 [dict get $design m6 units]
    set result {}
    foreach temp [dict get $law temps] ib [dict get $law ib] copy [dict get $law copy] {
        if {$ib < 1e-9 || $copy < 1e-9} {
            error "solve: the bias law carries no current at $temp C"
        }
        lappend result $temp [list i5 [expr {$k5 * $copy}] i6 [expr {$k6 * $ib}] ib $ib copy $copy]
    }
    return $result
}

# CORE DECK
# The core fed by current sources that follow the bias law. The divider is
# either ideal (a voltage-controlled source holding g at V(x)/weight, with no
# current) or the resistor segments themselves.
proc ::sizing::solve::deck {corner design currents divider {set continuous}} {
    set lines [list "reference core at $corner, $set models" [::sizing::library $corner $set]]
    dict with design {}
    lappend lines "vdd vdd 0 $vdd" "i5 vdd x 1u" "i6 vref 0 1u"
    for {set unit 1} {$unit <= [dict get $mn units]} {incr unit} {
        lappend lines "xmn_$unit x g 0 0 sky130_fd_pr__nfet_01v8 w=[dict get $mn w] l=[dict get $mn l]"
    }
    for {set unit 1} {$unit <= [dict get $mp units]} {incr unit} {
        lappend lines "xmp_$unit x vref vref x sky130_fd_pr__pfet_01v8 w=[dict get $mp w] l=[dict get $mp l]"
    }
    if {[dict get $divider kind] eq "ideal"} {
        lappend lines "eg g 0 x 0 [expr {1.0 / [dict get $divider weight]}]"
    } else {
        set length [dict get $segment l]
        lappend lines {*}[chain r1 x g [dict get $divider r1] $length]
        lappend lines {*}[chain r2 g 0 [dict get $divider r2] $length]
    }

    # single units for the mirrors' gm and saturation voltage
    lappend lines "xm5 d5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=[dict get $pmos_unit w] l=[dict get $pmos_unit l]" \
        "i5u d5 0 1u" \
        "xm6 d6 d6 0 0 sky130_fd_pr__nfet_01v8 w=[dict get $nmos_unit w] l=[dict get $nmos_unit l]" \
        "i6u vdd d6 1u"

    lappend lines .control "set num_threads=1"
    dict for {temp flow} $currents {
        lappend lines "option temp=$temp" \
            "alter i5 dc=[dict get $flow i5]" "alter i6 dc=[dict get $flow i6]" \
            "alter i5u dc=[dict get $flow copy]" "alter i6u dc=[dict get $flow ib]" \
            op
        foreach {name expression} [list \
                vref "v(vref)" x "v(x)" g "v(g)" \
                gm_n "@m.xmn_1.msky130_fd_pr__nfet_01v8\[gm\]" \
                gm_p "@m.xmp_1.msky130_fd_pr__pfet_01v8\[gm\]" \
                gm_5 "@m.xm5.msky130_fd_pr__pfet_01v8\[gm\]" \
                vdsat_5 "@m.xm5.msky130_fd_pr__pfet_01v8\[vdsat\]" \
                gm_6 "@m.xm6.msky130_fd_pr__nfet_01v8\[gm\]"] {
            lappend lines "let value = $expression" "echo \"$name = \$&value\""
        }
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# BIASED CORE
# The solved core on the real bias: m5 and m6 copy the bias units through
# pbias and nbias, so the currents follow the loop and not a law.
proc ::sizing::solve::biased {corner sizing bias temps {set continuous}} {
    set lines [list "reference core on its bias at $corner, $set models" [::sizing::library $corner $set] ".include \"$bias\""]
    lappend lines "vdd vdd 0 1.8" "xbias vdd 0 pbias nbias ncas vref_bias"
    foreach key {m5 mn mp m6 pmos_unit nmos_unit segment r1_segments r2_segments} {
        set $key [dict get $sizing $key]
    }
    for {set unit 1} {$unit <= [dict get $m5 units]} {incr unit} {
        lappend lines "xm5_$unit x pbias vdd vdd sky130_fd_pr__pfet_01v8 w=[dict get $pmos_unit w] l=[dict get $pmos_unit l]"
    }
    for {set unit 1} {$unit <= [dict get $mn units]} {incr unit} {
        lappend lines "xmn_$unit x g 0 0 sky130_fd_pr__nfet_01v8 w=[dict get $mn w] l=[dict get $mn l]"
    }
    set length [dict get $segment l]
    lappend lines {*}[::sizing::solve::chain r1 x g $r1_segments $length]
    lappend lines {*}[::sizing::solve::chain r2 g 0 $r2_segments $length]
    set well [expr {[dict exists $mp well] ? [dict get $mp well] : "x"}]
    for {set unit 1} {$unit <= [dict get $mp units]} {incr unit} {
        lappend lines "xmp_$unit x vref vref $well sky130_fd_pr__pfet_01v8 w=[dict get $mp w] l=[dict get $mp l]"
    }
    for {set unit 1} {$unit <= [dict get $m6 units]} {incr unit} {
        lappend lines "xm6_$unit vref nbias 0 0 sky130_fd_pr__nfet_01v8 w=[dict get $nmos_unit w] l=[dict get $nmos_unit l]"
    }
    lappend lines ".nodeset v(pbias)=0.57 v(nbias)=0.63 v(ncas)=0.92 v(x)=1.32 v(g)=0.52 v(vref)=0.40"
    lappend lines ".options reltol=1e-6" .control "set num_threads=1"
    foreach temp $temps {
        lappend lines "option temp=$temp" op
        foreach {name expression} {
            vref "v(vref)" x "v(x)" g "v(g)" idd "-i(vdd)"
            vdsat_5 "@m.xm5_1.msky130_fd_pr__pfet_01v8\[vdsat\]"
        } {
            lappend lines "let value = $expression" "echo \"$name = \$&value\""
        }
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

proc ::sizing::solve::chain {name from to count length} {
    set lines {}
    set node $from
    for {set index 1} {$index <= $count} {incr index} {
        set next [expr {$index == $count ? $to : "${name}_$index"}]
        lappend lines "x${name}_$index $node $next 0 sky130_fd_pr__res_xhigh_po_0p69 l=$length"
        set node $next
    }
    return $lines
}

# Runs the core at every temperature of the law and returns, per temperature,
# the printed figures with the unit gm scaled to whole devices.
proc ::sizing::solve::simulate {dir name corner design law divider {set continuous}} {
    set currents [currents $law $design]
    set log [::sizing::run $dir $name [deck $corner $design $currents $divider $set]]
    set names {vref x g gm_n gm_p gm_5 vdsat_5 gm_6}
    set found [::sizing::values $log $names]
    set result {}
    set index 0
    dict for {temp flow} $currents {
        set point $flow
        foreach name $names {
            set values [dict get $found $name]
            if {[llength $values] != [dict size $currents]} {
                error "solve: $name was printed [llength $values] times, not [dict size $currents]"
            }
            dict set point $name [lindex $values $index]
        }
        dict set point gm_n [expr {[dict get $point gm_n] * [dict get $design mn units]}]
        dict set point gm_p [expr {[dict get $point gm_p] * [dict get $design mp units]}]
        lappend result $temp $point
        incr index
    }
    return $result
}

# WEIGHT
# With an ideal divider VREF = weight V(g) - (V(x) - V(vref)) at every
# temperature; the weight that zeroes the fitted slope of VREF is the ratio of
# the two fitted slopes.
proc ::sizing::solve::weight {points} {
    set gate {}
    set source_gate {}
    dict for {temp point} $points {
        lappend gate [list $temp [dict get $point g]]
        lappend source_gate [list $temp [expr {[dict get $point x] - [dict get $point vref]}]]
    }
    set slope_n [lindex [::sizing::line $gate] 1]
    set slope_p [lindex [::sizing::line $source_gate] 1]
    if {$slope_n >= 0 || $slope_p >= 0} {
        error "solve: VGS,N slope [format %.3g $slope_n] and VSG,P slope [format %.3g $slope_p] V/K must both fall with temperature"
    }
    return [list [expr {$slope_p / $slope_n}] $slope_n $slope_p]
}

proc ::sizing::solve::slope {points} {
    set line {}
    dict for {temp point} $points {
        lappend line [list $temp [dict get $point vref]]
    }
    return [lindex [::sizing::line $line] 1]
}

# Segment counts near the weight: R1/R2 = n1/n2 with n2 fixed, and at most one
# odd count, since the interleaved array has one centre.
proc ::sizing::solve::segments {weight r2} {
    set ideal [expr {($weight - 1) * $r2}]
    set best ""
    foreach r1 [list [expr {int(floor($ideal))}] [expr {int(ceil($ideal))}] \
            [expr {int(floor($ideal)) - 1}] [expr {int(ceil($ideal)) + 1}]] {
        if {$r1 < 1 || ($r1 % 2 && $r2 % 2)} {
            continue
        }
        set error [expr {abs($r1 - $ideal)}]
        if {$best eq "" || $error < $best_error} {
            set best $r1
            set best_error $error
        }
    }
    return $best
}

# FIGURES
# Box TC in ppm/C over the simulated range, and the headroom margin of m5 at
# the coldest point.
proc ::sizing::solve::figures {points design} {
    set vrefs {}
    dict for {temp point} $points {
        lappend vrefs [dict get $point vref]
    }
    set temps [dict keys $points]
    set low [tcl::mathfunc::min {*}$vrefs]
    set high [tcl::mathfunc::max {*}$vrefs]
    set nominal [dict get $points 27 vref]
    if {$nominal <= 0} {
        error "solve: VREF is [format %.3f $nominal] V at 27 C"
    }
    set span [expr {[tcl::mathfunc::max {*}$temps] - [tcl::mathfunc::min {*}$temps]}]
    set tc [expr {($high - $low) / ($nominal * $span) * 1e6}]
    set cold [dict get $points [tcl::mathfunc::min {*}$temps]]
    set headroom [expr {[dict get $design vdd] - [dict get $cold x]}]
    set needed [expr {abs([dict get $cold vdsat_5]) + [dict get $design headroom_extra]}]
    return [dict create vref $nominal tc_ppm $tc x_cold [dict get $cold x] \
        headroom $headroom headroom_needed $needed headroom_margin [expr {$headroom - $needed}]]
}

# SPREAD
# Sigma of VREF from every device's threshold mismatch and the resistor ratio,
# at one operating point. Each term is the device's sigma times the change of
# VREF per volt of its threshold.
proc ::sizing::solve::spread {point design weight r1 r2 sensitivity} {
    variable mismatch
    dict with design {}
    set terms {}

    set n_units [dict get $mn units]
    set sigma_n [expr {[nfet_sigma [dict get $mn w] [dict get $mn l]] / sqrt($n_units)}]
    dict set terms mn [expr {$weight * $sigma_n}]
    set sigma_p [expr {[dict get $mismatch pfet] / sqrt([dict get $mp w] * [dict get $mp l] * [dict get $mp units])}]
    dict set terms mp $sigma_p

    # m5 against the bias unit it copies: more current into x lifts V(x)
    set unit_p [expr {[dict get $mismatch pfet] / sqrt([dict get $pmos_unit w] * [dict get $pmos_unit l])}]
    set pair_5 [expr {$unit_p * sqrt(1.0 / [dict get $m3 units] + 1.0 / [dict get $m5 units])}]
    set gm_5 [expr {[dict get $point gm_5] * [dict get $m5 units]}]
    dict set terms m5 [expr {$weight * $gm_5 / [dict get $point gm_n] * $pair_5}]

    # m6 against the bias unit: more current lifts VSG,P and takes current from mn
    set unit_n [nfet_sigma [dict get $nmos_unit w] [dict get $nmos_unit l]]
    set pair_6 [expr {$unit_n * sqrt(1.0 + 1.0 / [dict get $m6 units])}]
    set gm_6 [expr {[dict get $point gm_6] * [dict get $m6 units]}]
    dict set terms m6 [expr {$gm_6 * (1.0 / [dict get $point gm_p] + $weight / [dict get $point gm_n]) * $pair_6}]

    # resistor ratio: bodies and heads of every segment
    set length [dict get $segment l]
    set body [expr {[dict get $mismatch body] / sqrt(0.69 * $length)}]
    set ratio [expr {$body * sqrt(1.0 / $r1 + 1.0 / $r2)}]
    dict set terms ratio [expr {[dict get $point g] * double($r1) / $r2 * $ratio}]

    # bias: every copy follows ib, so VREF moves by its log sensitivity times the
    # spread of ib, which in a weak-inversion loop is the m1/m2 threshold step
    # over the drop on rb, rb's own body, and the m3/m4 ratio over ln K
    set k [dict get $bias k]
    set pair_12 [expr {$unit_n * sqrt(1.0 + 1.0 / $k)}]
    set rb [expr {[dict get $bias rb_segments] * [high_po_resistance [dict get $bias rb_length]]}]
    set drop [expr {[dict get $point ib] * $rb}]
    set body_rb [expr {[dict get $mismatch high_po_body] / sqrt(0.69 * [dict get $bias rb_length] * [dict get $bias rb_segments])}]
    set pair_34 [expr {$unit_p * sqrt(2.0 / [dict get $m3 units])}]
    set gm_over_i [expr {[dict get $point gm_5] / [dict get $point copy]}]
    set log_ib [expr {sqrt(($pair_12 / $drop) ** 2 + $body_rb ** 2 + ($pair_34 * $gm_over_i / log($k)) ** 2)}]
    dict set terms bias [expr {abs($sensitivity) * $log_ib}]

    set total 0.0
    dict for {name term} $terms {
        set total [expr {$total + $term ** 2}]
    }
    return [dict create sigma [expr {sqrt($total)}] terms $terms]
}

# Nominal resistance of one res_high_po_0p69 segment at 325 ohm a square: the
# body over its effective width, and the one head resistor of 345.8 ohm a square.
proc ::sizing::solve::high_po_resistance {length} {
    set width [expr {0.69 - 0.001}]
    return [expr {325.0 * ($length + 0.247) / $width + 345.8312 / ($width + 0.1558)}]
}

# The kit scales the nfet threshold mismatch by a small geometry factor.
proc ::sizing::solve::nfet_sigma {w l} {
    variable mismatch
    set factor [expr {(0.008 * 8 / $l + 0.992) * (0.035 * 7 / $w + 0.965) * (0.001 * 56 / ($w * $l) + 0.999)}]
    return [expr {[dict get $mismatch nfet] * $factor / sqrt($w * $l)}]
}

# JUDGE
# Every corner must keep the row's TC and m5's headroom, and the lowest-VREF
# corner the spread budget. Returns the problems, empty when all hold.
proc ::sizing::solve::judge {corners sigma limits} {
    set problems {}
    dict for {corner figures} $corners {
        set tc [dict get $figures tc_ppm]
        if {$tc > [dict get $limits tc_ppm]} {
            lappend problems [format "%s: box TC %.1f ppm/C is over %g" $corner $tc [dict get $limits tc_ppm]]
        }
        set margin [dict get $figures headroom_margin]
        if {$margin < 0} {
            lappend problems [format "%s: m5 has %.3f V at -40 C, %.3f V short of VSD,sat + %g V" \
                $corner [dict get $figures headroom] [expr {-$margin}] [dict get $limits headroom_extra]]
        }
    }
    if {$sigma > [dict get $limits sigma]} {
        lappend problems [format "sigma of VREF %.2f mV is over %.2f mV" [expr {$sigma * 1e3}] [expr {[dict get $limits sigma] * 1e3}]]
    }
    return $problems
}

proc ::sizing::solve::lowest {corners} {
    set pairs {}
    dict for {corner figures} $corners {
        lappend pairs $corner [dict get $figures vref]
    }
    return [lindex [::sizing::worst $pairs least] 0]
}

proc ::sizing::solve::read_dict {path what} {
    if {![file exists $path]} {
        error "solve: $what $path is missing; run its script first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {dict size $text}]} {
        error "solve: $what $path is not a dict"
    }
    return $text
}

# RESULT
proc ::sizing::solve::write_result {path design weight r1 r2 corners spread} {
    set channel [open $path w]
    puts $channel "# Written by designs/vref/sizing/solve.tcl from the kit's models; run it again rather than editing."
    puts $channel "set vref_sizing {"
    foreach key {mn mp m5 m6 pmos_unit nmos_unit segment} {
        puts $channel "    $key {[dict get $design $key]}"
    }
    puts $channel "    weight [format %.4f $weight]"
    puts $channel "    r1_segments $r1"
    puts $channel "    r2_segments $r2"
    puts $channel "    sigma_mv [format %.3f [expr {[dict get $spread sigma] * 1e3}]]"
    puts $channel "    corners {"
    dict for {corner figures} $corners {
        puts $channel "        $corner {[dict map {key value} $figures {format %.5g $value}]}"
    }
    puts $channel "    }"
    puts $channel "}"
    close $channel
}

# MAIN
proc ::sizing::solve::main {root} {
    variable design
    set work [file join $root build vref sizing]
    set laws [read_dict [file join $work bias.dict] "bias law"]

    # WEIGHT AT TT, IDEAL DIVIDER
    set weight 2.6
    for {set pass 1} {$pass <= 3} {incr pass} {
        set points [simulate $work weight_$pass tt $design [dict get $laws tt] [list kind ideal weight $weight]]
        lassign [weight $points] next slope_n slope_p
        puts [format "weight pass %d: VGS,N %.4f mV/K, VSG,P %.4f mV/K, weight %.4f" \
            $pass [expr {$slope_n * 1e3}] [expr {$slope_p * 1e3}] $next]
        if {abs($next - $weight) < 1e-3} {
            set weight $next
            break
        }
        set weight $next
    }
    # SEGMENTS AT TT
    # The divider draws current of its own, with the resistor's TC, and m5 and
    # m6 see their own drain voltages on the real bias, which moves the slope by
    # about half a segment's step. So the count of R1 segments is chosen on the
    # core with its bias and resistor divider, by the slope it leaves.
    variable temps
    set r2 [dict get $design segment r2_segments]
    set nearest [segments $weight $r2]
    set slopes {}
    set step [expr {$r2 % 2 ? 2 : 1}]
    foreach r1 [list [expr {$nearest - $step}] $nearest [expr {$nearest + $step}]] {
        if {$r1 < 1} {
            continue
        }
        set sizing [dict merge $design [list r1_segments $r1 r2_segments $r2]]
        set log [::sizing::run $work segments_$r1 [biased tt $sizing [file join $root designs vref sizing bias.sp] $temps]]
        set points {}
        foreach temp $temps value [dict get [::sizing::values $log vref] vref] {
            dict set points $temp [dict create vref $value]
        }
        set slope [slope $points]
        puts [format "R1/R2 = %d/%d: VREF slope %+.4f mV/K at tt" $r1 $r2 [expr {$slope * 1e3}]]
        lappend slopes $r1 [expr {abs($slope)}]
    }
    set r1 [lindex [::sizing::worst $slopes least] 0]
    set quantized [expr {1.0 + double($r1) / $r2}]
    puts [format "R1/R2 = %d/%d, weight %.4f against %.4f with an ideal divider" $r1 $r2 $quantized $weight]

    # CORNERS, RESISTOR DIVIDER
    set divider [list kind segments r1 $r1 r2 $r2]
    set corners {}
    set all {}
    foreach corner $::sizing::corners {
        set points [simulate $work core_$corner $corner $design [dict get $laws $corner] $divider]
        dict set all $corner $points
        dict set corners $corner [figures $points $design]
    }

    # BINNED MODELS
    # The same divider on the binned set's own bias law, where res_xhigh_po
    # keeps its temperature coefficient; reported beside the continuous set.
    set binned_laws [read_dict [file join $work bias_binned.dict] "binned bias law"]
    set binned {}
    foreach corner $::sizing::corners {
        set points [simulate $work binned_$corner $corner $design [dict get $binned_laws $corner] $divider binned]
        dict set binned $corner [figures $points $design]
    }

    # SPREAD AT THE LOWEST CORNER
    set low [lowest $corners]
    set law [dict get $laws $low]
    dict set law ib [lmap value [dict get $law ib] {expr {$value * 1.01}}]
    dict set law copy [lmap value [dict get $law copy] {expr {$value * 1.01}}]
    set raised [simulate $work sensitivity $low $design $law $divider]
    set sensitivity [expr {([dict get $raised 27 vref] - [dict get $all $low 27 vref]) / log(1.01)}]
    set spread [spread [dict get $all $low 27] $design $quantized $r1 $r2 $sensitivity]

    set limits [list tc_ppm 150 headroom_extra [dict get $design headroom_extra] sigma [dict get $design sigma_limit]]
    set problems [judge $corners [dict get $spread sigma] $limits]

    # REPORT
    puts "corner  VREF(V)  TC(ppm/C)  V(x) -40C  headroom  needed"
    dict for {corner figures} $corners {
        dict with figures {}
        puts [format "%-6s  %.4f   %7.1f    %.4f     %.3f     %.3f" $corner $vref $tc_ppm $x_cold $headroom $headroom_needed]
    }
    puts "corner  binned models: VREF(V)  TC(ppm/C)  headroom"
    dict for {corner figures} $binned {
        dict with figures {}
        puts [format "%-6s  %.4f   %7.1f    %.3f" $corner $vref $tc_ppm $headroom]
    }
    puts [format "spread at %s: sigma %.3f mV" $low [expr {[dict get $spread sigma] * 1e3}]]
    dict for {name term} [dict get $spread terms] {
        puts [format "  %-6s %.3f mV" $name [expr {$term * 1e3}]]
    }
    foreach problem $problems {
        puts "unmet: $problem"
    }

    set channel [open [file join $work solve.dict] w]
    puts $channel [dict create weight $quantized r1 $r1 r2 $r2 corners $corners binned $binned points $all spread $spread problems $problems]
    close $channel
    write_result [file join $root designs vref sizing result.tcl] $design $quantized $r1 $r2 $corners $spread
    return [llength $problems]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::sizing::solve::main [file normalize [file join $here .. .. ..]]} count]} {
        puts stderr "solve: $count"
        exit 2
    }
    exit [expr {$count > 0}]
}
