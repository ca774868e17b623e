namespace eval ::pelgrom {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # Side A of each matched group whose threshold mismatch reaches the input,
    # and how it is referred there
    variable terms {
        pair  {group in_a       referred input}
        loads {group load_a     referred gm_ratio}
        latch {group latch_in_a referred gain}
    }
}
source [file join $::pelgrom::root designs adc schematic.tcl]
source [file join $::pelgrom::root designs adc benches tap.tcl]

# KIT PARAMETERS
# The continuous models give each device one threshold draw,
# sw_mm_vth0_<device> / sqrt(l w mult), times a geometry factor where the
# draw sits inside swx_vth (nfet_01v8) and without one where it is added to
# delvto on its own (pfet_01v8).
proc ::pelgrom::models {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "pelgrom: PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) sky130A libs.tech combined continuous]
}

proc ::pelgrom::coefficient {path device} {
    set text [::sizing::read_text $path "pelgrom: no parameter file at $path"]
    set name sw_mm_vth0_sky130_fd_pr__$device
    if {![regexp -line "^\\+?\\s*$name\\s*=\\s*(\\S+)" $text - value]} {
        error "pelgrom: [file tail $path] has no $name"
    }
    if {![::sizing::number $value]} {
        error "pelgrom: $name is $value, not a number"
    }
    return $value
}

# The factor as an expression in l and w, or 1.
proc ::pelgrom::factor {path device} {
    set text [::sizing::read_text $path "pelgrom: no model file at $path"]
    set start [string first ".subckt  sky130_fd_pr__$device " $text]
    if {$start < 0} {
        set start [string first ".subckt sky130_fd_pr__$device " $text]
    }
    if {$start < 0} {
        error "pelgrom: [file tail $path] has no subcircuit sky130_fd_pr__$device"
    }
    set end [string first .ends $text $start]
    set model [string range $text $start $end]
    set draw sw_mm_vth0_sky130_fd_pr__$device*
    if {![regexp -line {^\+\s*delvto\s*=\s*\{(.*)\}\s*$} $model - delvto]} {
        error "pelgrom: sky130_fd_pr__$device has no delvto"
    }
    if {[string match "*$draw*" $delvto]} {
        return 1
    }
    if {[regexp {^swx_vth\*(.*)$} $delvto - factor]
            && [regexp -line {^\+\s*swx_vth\s*=\s*\{(.*)\}} $model - swx]
            && [string match "*$draw*" $swx]} {
        if {![regexp {^[-+*/().0-9eElw ]+$} $factor]} {
            error "pelgrom: the geometry factor of $device is not a plain expression: $factor"
        }
        return $factor
    }
    error "pelgrom: sky130_fd_pr__$device draws no threshold mismatch that this script reads"
}

proc ::pelgrom::evaluate {factor w l} {
    set text [regsub -all {\ml\M} [regsub -all {\mw\M} $factor "([expr {double($w)}])"] "([expr {double($l)}])"]
    return [expr $text]
}

# SIGMA
# One unit's threshold sigma in V, and that of the difference between two
# sides of n units each, whose means are compared.
proc ::pelgrom::unit {coefficient factor w l} {
    if {$w <= 0 || $l <= 0} {
        error "pelgrom: a unit of $w by $l um has no area"
    }
    return [expr {$coefficient * [evaluate $factor $w $l] / sqrt($w * $l)}]
}

proc ::pelgrom::pair {coefficient factor w l units} {
    if {$units < 1} {
        error "pelgrom: a side of $units units"
    }
    return [expr {[unit $coefficient $factor $w $l] * sqrt(2.0 / $units)}]
}

# Each term referred to the input and their root sum of squares, in V.
proc ::pelgrom::estimate {parameters groups gm_ratio gain} {
    variable terms
    if {$gain <= 0 || $gm_ratio <= 0} {
        error "pelgrom: gain $gain and gm ratio $gm_ratio must both be positive"
    }
    set result [dict create]
    set sum 0.0
    dict for {name term} $terms {
        set group [::cmp::group $groups [dict get $term group]]
        set device [dict get $group kind]_01v8
        lassign [dict get $parameters $device] coefficient factor
        set own [pair $coefficient $factor [dict get $group w] [dict get $group l] [dict get $group units]]
        switch -- [dict get $term referred] {
            input {set scale 1.0}
            gm_ratio {set scale $gm_ratio}
            gain {set scale [expr {1.0 / $gain}]}
        }
        dict set result $name [dict create own $own input [expr {$own * $scale}]]
        set sum [expr {$sum + ($own * $scale) ** 2}]
    }
    dict set result total [expr {sqrt($sum)}]
    return $result
}

proc ::pelgrom::parameters {folder} {
    set result [dict create]
    foreach device {nfet_01v8 pfet_01v8} {
        dict set result $device [list \
            [coefficient [file join $folder models_global.spice] $device] \
            [factor [file join $folder models_fet.spice] $device]]
    }
    return $result
}

# OPERATING POINT
# The gm of the pair and of the loads, and the preamplifier's gain from a
# 2 mV step, at tt and 27 C with both inputs at tap 1. The gate capacitances
# of side B, overlaps included, are read at the same point for the kick check.
proc ::pelgrom::bias_deck {header netlist tap} {
    set units [dict create]
    foreach group {in_a in_b load_a} {
        dict set units $group [dict get [::cmp::group $::cmp::groups $group] units]
    }
    set device {@m.xdut.x%s_1.msky130_fd_pr__%s[%s]}
    set pair_b [lmap name {cgd cgdo cgg cgso} {format $device in_b pfet_01v8 $name}]
    set lines [list "preamplifier gm, gain and gate capacitance at tap 1" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "vdd vdd 0 1.8" "ven en 0 1.8" "vclk clk 0 0" "vtap vtap 0 $tap" "vdiff vin vtap 0" \
        "ibias bp 0 0.7u"]
    for {set unit 1} {$unit <= 7} {incr unit} {
        lappend lines "xdiode_$unit bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4"
    }
    lappend lines "xdut vdd 0 vin vtap clk en bp q cmp" .control op \
        "let gm_pair = [format $device in_a pfet_01v8 gm] * [dict get $units in_a]" \
        "let gm_load = [format $device load_a nfet_01v8 gm] * [dict get $units load_a]" \
        "let cgd_pair = (abs([lindex $pair_b 0]) + [lindex $pair_b 1]) * [dict get $units in_b]" \
        "let cgg_pair = ([lindex $pair_b 2] + [lindex $pair_b 1] + [lindex $pair_b 3]) * [dict get $units in_b]" \
        {echo "gm_pair = $&gm_pair"} {echo "gm_load = $&gm_load"} \
        {echo "cgd_pair = $&cgd_pair"} {echo "cgg_pair = $&cgg_pair"} \
        "dc vdiff -1m 1m 2m" "let swing = v(xdut.pb) - v(xdut.pa)" \
        "let gain = (swing\[1\] - swing\[0\]) / 2m" {echo "gain = $&gain"} .endc .end
    return "[join $lines \n]\n"
}

proc ::pelgrom::bias {dir} {
    variable root
    set netlist [file join $root build adc cmp.spice]
    set reference [file join $root build vref vref.spice]
    foreach path [list $netlist $reference] {
        if {![file exists $path]} {
            error "pelgrom: no netlist at $path; run make first"
        }
    }
    file mkdir $dir
    set header [file join $dir header.spice]
    set channel [open $header w]
    puts $channel "[::sizing::library tt]\n.temp 27\n.param vdd=1.8"
    close $channel
    set tap [::tap::value [::sizing::run $dir reference [::tap::reference_deck $header $reference]]]
    set figures [::sizing::values [::sizing::run $dir bias [bias_deck $header $netlist $tap]] \
        {gm_pair gm_load gain cgd_pair cgg_pair}]
    dict for {name values} $figures {
        dict set figures $name [lindex $values 0]
    }
    dict set figures tap $tap
    return $figures
}

# MAIN
proc ::pelgrom::report {bias result} {
    set lines [list [format "tap 1 %.1f mV, gm pair %.3g S, gm loads %.3g S, ratio %.3f, gain %.3f" \
        [expr {[dict get $bias tap] * 1e3}] [dict get $bias gm_pair] [dict get $bias gm_load] \
        [expr {[dict get $bias gm_load] / [dict get $bias gm_pair]}] [dict get $bias gain]]]
    lappend lines "term    own (mV)  at the input (mV)"
    foreach name {pair loads latch} {
        lappend lines [format "%-6s  %8.3f  %8.3f" $name \
            [expr {[dict get $result $name own] * 1e3}] [expr {[dict get $result $name input] * 1e3}]]
    }
    lappend lines [format "total             %8.3f" [expr {[dict get $result total] * 1e3}]]
    lappend lines [format "side B of the pair: gate-drain %.2f fF, gate in all %.1f fF" \
        [expr {[dict get $bias cgd_pair] * 1e15}] [expr {[dict get $bias cgg_pair] * 1e15}]]
    return [join $lines \n]
}

proc ::pelgrom::main {} {
    variable root
    set parameters [parameters [models]]
    set bias [bias [file join $root build adc pelgrom]]
    set ratio [expr {[dict get $bias gm_load] / [dict get $bias gm_pair]}]
    puts [report $bias [estimate $parameters $::cmp::groups $ratio [dict get $bias gain]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::pelgrom::main} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
