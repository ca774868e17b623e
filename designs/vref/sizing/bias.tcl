namespace eval ::sizing::bias {
    variable here [file dirname [file normalize [info script]]]
    variable netlist [file join $here bias.sp]
    variable temps {-40 -15 10 27 50 75 100 125}
    variable vdd 1.8
    variable vdd_low 1.7
    variable held 1.2
    variable dead 1e-9

    # One pfet unit of the mirror, the unit that m5 and its copies repeat.
    variable pmos_unit {w 4 l 16}

    # Every transistor of the bias and its model, for the headroom check; set
    # from the netlist below.
    variable devices {}

    # The loop's working point at tt, 27 C. The zero-current state is a second
    # solution, so every op starts from here and every result is checked for it.
    variable nodeset {pbias 0.5 nbias 0.6 ncas 0.95}

    # At the default tolerances the op can stop 0.05% off in ib, which reads
    # the supply sensitivity as 0.73 %/V instead of 0.27, so the decks tighten them.
    variable options ".options reltol=1e-6 abstol=1e-15 vntol=1e-9"
}
source [file join $::sizing::bias::here ngspice.tcl]

# TRANSISTORS
# {name type ...} of every fet in a netlist, type nfet or pfet.
proc ::sizing::bias::transistors {path} {
    set text [::sizing::read_text $path "bias: no netlist at $path"]
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^x(\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__([np]fet)_01v8\s} $line - name type]} {
            lappend result $name [string tolower $type]
        }
    }
    if {![llength $result]} {
        error "bias: $path holds no transistor"
    }
    return $result
}
set ::sizing::bias::devices [::sizing::bias::transistors $::sizing::bias::netlist]

# DECKS
proc ::sizing::bias::device {name type} {
    return "@m.xbias.x$name.msky130_fd_pr__${type}_01v8"
}

proc ::sizing::bias::circuit {corner supply {set continuous}} {
    variable netlist
    variable held
    variable nodeset
    variable options
    variable pmos_unit
    set lines [list "vref bias at $corner, $set models" [::sizing::library $corner $set] ".include \"$netlist\"" $options]
    lappend lines "vdd vdd 0 $supply"
    lappend lines "xbias vdd 0 pbias nbias ncas vref_bias"
    lappend lines "xcopy out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=[dict get $pmos_unit w] l=[dict get $pmos_unit l]"
    lappend lines "vout out 0 $held"
    lappend lines ".nodeset [join [lmap {node volts} $nodeset {format "v(%s)=%s" $node $volts}]]"
    return $lines
}

# A branch current is the sum of the drain currents of a pfet's units
# (m3_1, m3_2, ...), as bias.sp names them.
proc ::sizing::bias::branch {name} {
    variable devices
    set terms {}
    foreach {device type} $devices {
        if {[string match ${name}_* $device]} {
            lappend terms "abs([device $device $type]\[id\])"
        }
    }
    if {![llength $terms]} {
        error "bias: the netlist has no unit of $name"
    }
    return [join $terms " + "]
}

# The ib of a run is m3's drain current, the branch through rb. Plots are
# destroyed after each op, so an op that fails leaves no vector to print.
proc ::sizing::bias::measures {} {
    variable devices
    set lines [list "let ib = [branch m3]" "print ib" "let copy = i(vout)" "print copy"]
    foreach {name type} $devices {
        set path [device $name $type]
        lappend lines "let vds_$name = $path\[vds\]" "print vds_$name"
        lappend lines "let headroom_$name = $path\[vds\] - $path\[vdsat\]" "print headroom_$name"
    }
    return $lines
}

proc ::sizing::bias::deck {corner {set continuous}} {
    variable temps
    variable vdd
    set lines [circuit $corner $vdd $set]
    lappend lines ".control" "set num_threads=1" "set numdgt=10"
    lappend lines "foreach celsius $temps" "set temp = \$celsius" "op" "echo \"temp = \$celsius\""
    lappend lines {*}[measures]
    lappend lines "destroy all" "end" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Op at 27 C, tt, at the nominal supply and again at the low one.
proc ::sizing::bias::point_deck {} {
    variable vdd
    variable vdd_low
    set lines [circuit tt $vdd]
    lappend lines ".control" "set num_threads=1" "set numdgt=10" "set temp = 27" "op"
    lappend lines "let ib = [branch m3]" "print ib"
    lappend lines "let ib_m2 = [branch m4]" "print ib_m2"
    lappend lines "let copy = i(vout)" "print copy"
    foreach node {pbias nbias ncas xbias.d1 xbias.d2 xbias.s1} {
        set name [lindex [split $node .] end]
        lappend lines "let node_$name = v($node)" "print node_$name"
    }
    lappend lines "destroy all" "alter vdd $vdd_low" "op"
    lappend lines "let ib_low = [branch m3]" "print ib_low"
    lappend lines "let copy_low = i(vout)" "print copy_low"
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# LAW
# One figure of every device, by device name: headroom or vds.
proc ::sizing::bias::per_device {text figure} {
    variable devices
    set names [lmap {name type} $devices {string cat ${figure}_ $name}]
    set found [::sizing::values $text $names]
    set result {}
    foreach {name type} $devices {
        dict set result $name [dict get $found ${figure}_$name]
    }
    return $result
}

proc ::sizing::bias::parse {text} {
    variable dead
    foreach line [split $text \n] {
        if {[string match -nocase "*aborted*" $line]} {
            error "bias: the run was aborted: [string trim $line]"
        }
    }
    set found [::sizing::values $text {temp ib copy}]
    set rooms [per_device $text headroom]
    set count [llength [dict get $found temp]]
    foreach name {ib copy} {
        if {[llength [dict get $found $name]] != $count} {
            error "bias: $count temperatures but [llength [dict get $found $name]] values of $name"
        }
    }
    foreach figure {headroom vds} {
        dict for {name values} [per_device $text $figure] {
            if {[llength $values] != $count} {
                error "bias: $count temperatures but [llength $values] values of ${figure}_$name"
            }
        }
    }

    set margin {}
    for {set index 0} {$index < $count} {incr index} {
        set temp [lindex [dict get $found temp] $index]
        foreach name {ib copy} {
            set value [lindex [dict get $found $name] $index]
            if {$value < $dead} {
                error "bias: $name is $value A at $temp C, the zero-current state"
            }
        }
        set least ""
        dict for {name values} $rooms {
            set value [lindex $values $index]
            if {$least eq "" || $value < $least} {
                set least $value
            }
        }
        lappend margin [format %.5g $least]
    }
    return [dict create temps [dict get $found temp] ib [dict get $found ib] \
        copy [dict get $found copy] margin $margin]
}

proc ::sizing::bias::load {path} {
    return [parse [::sizing::read_text $path "bias: no output at $path"]]
}

# The device with the least headroom over every temperature of one run:
# {device headroom vds temp}, vds at the temperature of that headroom.
proc ::sizing::bias::limiting {text} {
    set rooms [per_device $text headroom]
    set pairs {}
    dict for {name values} $rooms {
        lappend pairs $name [tcl::mathfunc::min {*}$values]
    }
    lassign [::sizing::worst $pairs least] device least
    set index [lsearch -exact [dict get $rooms $device] $least]
    set temp [lindex [dict get [::sizing::values $text temp] temp] $index]
    return [list $device $least [lindex [dict get [per_device $text vds] $device] $index] $temp]
}

# CHECKS
proc ::sizing::bias::value_at {law key temp} {
    set index [lsearch -real [dict get $law temps] $temp]
    if {$index < 0} {
        error "bias: the law has no point at $temp C"
    }
    return [lindex [dict get $law $key] $index]
}

proc ::sizing::bias::ratio {law} {
    return [expr {[value_at $law ib 125] / [value_at $law ib -40]}]
}

# The corner with the least headroom margin: {corner margin}.
proc ::sizing::bias::tightest {laws} {
    set pairs {}
    dict for {corner law} $laws {
        lappend pairs $corner [tcl::mathfunc::min {*}[dict get $law margin]]
    }
    return [::sizing::worst $pairs least]
}

# Loop currents and nodes at tt, 27 C, and d ib / d vdd and d copy / d vdd in %/V.
proc ::sizing::bias::point_values {text} {
    variable dead
    variable vdd
    variable vdd_low
    set names {ib ib_m2 copy ib_low copy_low node_pbias node_nbias node_ncas node_d1 node_d2 node_s1}
    set found [::sizing::values $text $names]
    set point {}
    foreach name $names {
        if {[llength [dict get $found $name]] != 1} {
            error "bias: the point run printed $name [llength [dict get $found $name]] times"
        }
        dict set point $name [dict get $found $name]
    }
    foreach name {ib ib_m2 copy ib_low copy_low} {
        if {[dict get $point $name] < $dead} {
            error "bias: $name is [dict get $point $name] A, the zero-current state"
        }
    }
    foreach name {ib copy} {
        set high [dict get $point $name]
        dict set point ${name}_sensitivity [expr {($high - [dict get $point ${name}_low]) / ($vdd - $vdd_low) / $high * 100.0}]
    }
    return $point
}

proc ::sizing::bias::point {dir} {
    return [point_values [::sizing::run $dir bias_point [point_deck]]]
}

# OUTPUT
# bias.dict: per corner, temps (C), ib (A, m3's branch), copy (A, one pfet unit into 1.2 V), margin (V, least VDS - VDSAT).
proc ::sizing::bias::write {path laws} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    dict for {corner law} $laws {
        puts $channel [list $corner $law]
    }
    close $channel
}

proc ::sizing::bias::main {root} {
    variable temps
    set work [file join $root build vref sizing]
    set runs [file join $work bias]

    set laws {}
    set binned {}
    set limits {}
    foreach corner $::sizing::corners {
        set text [::sizing::run $runs bias_$corner [deck $corner]]
        dict set laws $corner [parse $text]
        dict set limits $corner [limiting $text]
        set text [::sizing::run $runs bias_binned_$corner [deck $corner binned]]
        dict set binned $corner [parse $text]
        dict set limits binned_$corner [limiting $text]
    }
    write [file join $work bias.dict] $laws
    write [file join $work bias_binned.dict] $binned

    # LAW TABLES
    foreach {title set} [list continuous $laws binned $binned] {
        puts "ib (nA) at $temps C, $title models"
        dict for {corner law} $set {
            puts [format "%-3s %s" $corner [join [lmap value [dict get $law ib] {format %7.2f [expr {$value * 1e9}]}]]]
        }
    }
    puts "ib binned over continuous"
    dict for {corner law} $laws {
        puts [format "%-3s %s" $corner [join [lmap value [dict get $law ib] other [dict get $binned $corner ib] {
            format %7.4f [expr {$other / $value}]}]]]
    }
    puts "copy of one pfet unit into 1.2 V (nA), continuous models"
    dict for {corner law} $laws {
        puts [format "%-3s %s" $corner [join [lmap value [dict get $law copy] {format %7.2f [expr {$value * 1e9}]}]]]
    }
    foreach {title set prefix} [list continuous $laws "" binned $binned binned_] {
        puts "headroom margin, least VDS - VDSAT (mV), $title models"
        dict for {corner law} $set {
            lassign [dict get $limits $prefix$corner] device least vds temp
            puts [format "%-3s %s   least %.1f in %s at %s C, VDS %.1f" $corner \
                [join [lmap value [dict get $law margin] {format %7.1f [expr {$value * 1e3}]}]] \
                [expr {$least * 1e3}] $device $temp [expr {$vds * 1e3}]]
        }
    }

    # RATIOS AND SPREAD
    foreach {title set} [list continuous $laws binned $binned] {
        set at_27 {}
        dict for {corner law} $set {
            puts [format "%-3s ib(125)/ib(-40) %.3f, %s models" $corner [ratio $law] $title]
            lappend at_27 [value_at $law ib 27]
        }
        set low [tcl::mathfunc::min {*}$at_27]
        set high [tcl::mathfunc::max {*}$at_27]
        set typical [value_at [dict get $set tt] ib 27]
        puts [format "ib at 27 C: %.2f to %.2f nA over the corners, %.2f%% of tt, %s models" \
            [expr {$low * 1e9}] [expr {$high * 1e9}] [expr {($high - $low) / $typical * 100.0}] $title]
        lassign [tightest $set] corner least
        puts [format "tightest margin %.1f mV at %s, %s models" [expr {$least * 1e3}] $corner $title]
    }

    # OPERATING POINT
    set point [point $runs]
    puts [format "tt 27 C: ib %.2f nA in m3, %.2f nA in m4; pbias %.4f, nbias %.4f, ncas %.4f, d1 %.4f, d2 %.4f, s1 %.4f V" \
        [expr {[dict get $point ib] * 1e9}] [expr {[dict get $point ib_m2] * 1e9}] \
        {*}[lmap name {pbias nbias ncas d1 d2 s1} {dict get $point node_$name}]]
    puts [format "supply sensitivity at tt, 27 C: ib %.3f %%/V, copy %.3f %%/V" \
        [dict get $point ib_sensitivity] [dict get $point copy_sensitivity]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::sizing::bias::main [file normalize [file join $::sizing::bias::here .. .. ..]]} message]} {
        puts stderr $message
        exit 1
    }
}
