package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root designs adc ladder.tcl]
source [file join $root designs vref sizing ngspice.tcl]
source [file join $root designs adc benches behind.tcl]
set benches [file join $root designs adc benches]
set cases [file join $root tests cases]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# COMMITTED VIEW
test ladder-committed {ladder.sch is what the generator writes from its sizes} -body {
    expr {[::ladder::text] eq [read_text [file join $root designs adc ladder.sch]]}
} -result 1

test ladder-ports {the port symbols come in the subcircuit's order} -body {
    lmap {match net} [regexp -all -inline {\{name=p\d+ lab=(\S+)\}} [::ladder::text]] {set net}
} -result {vref vss tap_1 tap_2 tap_3 tap_4 tap_5 tap_6 tap_7}

test ladder-symbol-order {ladder.sym lists its pins in the port order} -body {
    lmap {match net} [regexp -all -inline {\{name=(\S+) dir=} [read_text [file join $root designs adc ladder.sym]]] {set net}
} -result {vref vss tap_1 tap_2 tap_3 tap_4 tap_5 tap_6 tap_7}

# DEVICES
test ladder-count {64 resistor units and 7 capacitors} -body {
    set text [::ladder::text]
    list [llength [regexp -all -inline {res_xhigh_po_0p69.sym\}} $text]] \
        [llength [regexp -all -inline {cap_mim_m3_1.sym\}} $text]]
} -result {64 7}

test ladder-ends {segment 1 ends on vss and segment 8 on vref} -body {
    list [dict get [lindex [::ladder::segment 1] end] pins] [dict get [lindex [::ladder::segment 8] 0] pins]
} -result {{P s1_7 M vss B vss} {P vref M s8_1 B vss}}

test ladder-series {each segment runs from tap k down to tap k-1 through its own links} -body {
    lmap device [::ladder::segment 3] {
        list [dict get $device pins P] [dict get $device pins M]
    }
} -result {{tap_3 s3_1} {s3_1 s3_2} {s3_2 s3_3} {s3_3 s3_4} {s3_4 s3_5} {s3_5 s3_6} {s3_6 s3_7} {s3_7 tap_2}}

test ladder-capacitors {each tap has its capacitor, top plate first} -body {
    lmap device [::ladder::capacitors] {
        list [dict get $device pins c0] [dict get $device pins c1]
    }
} -result {{tap_1 vss} {tap_2 vss} {tap_3 vss} {tap_4 vss} {tap_5 vss} {tap_6 vss} {tap_7 vss}}

test ladder-no-mult {no instance carries a multiplier other than 1} -body {
    regexp {mult=[02-9]|MF=[02-9]|\sm=} [::ladder::text]
} -result 0

# BENCHES
# The benches' own decks run unchanged on ideal stand-ins for the reference
# and the ladder, included after the title as signoff includes its cells.
proc run_bench {name bench cells} {
    global benches cases
    set dir [file join [temporaryDirectory] ladder_$name]
    file delete -force $dir
    file mkdir $dir
    write_text [file join $dir .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
    set lines [split [read_text [file join $benches $bench.sp]] \n]
    set header [list ".param vdd=1.8"]
    foreach cell $cells {
        lappend header ".include \"[file join $cases $cell]\""
    }
    set deck [join [linsert $lines 1 {*}$header] \n]
    try {
        return [::sizing::run $dir $name $deck]
    } finally {
        file delete -force $dir
    }
}

proc settle {name ladder} {
    set log [run_bench $name ladder [list ladder_vref_ideal.spice $ladder]]
    set figures [::sizing::values $log {settle_us step_us vref_us}]
    lmap key {settle_us step_us vref_us} {lindex [dict get $figures $key] 0}
}

proc within {value low high} {
    expr {$value >= $low && $value <= $high}
}

# A first-order tap enters half an LSB, VREF/16, after tau ln(2k).
test ladder-settle-low {tap 1 at 2 us settles last, at 2 ln 2 us} -constraints ngspice -body {
    lassign [settle slow_tap1 ladder_slow_tap1.spice] settle step vref
    list [within $settle 1.38 1.50] [within $step 1.38 1.50] [within $vref 0 0.01]
} -result {1 1 1}

test ladder-settle-high {tap 7 at 1 us settles last, at ln 14 us} -constraints ngspice -body {
    lassign [settle slow_tap7 ladder_slow_tap7.spice] settle step
    list [within $settle 2.63 2.75] [within $step 2.63 2.75]
} -result {1 1}

test ladder-settle-inside {a tap that moves 24 mV late stays inside the 25 mV band} -constraints ngspice -body {
    lassign [settle drift_inside ladder_drift_inside.spice] settle step
    list [within $settle 0.2 0.4] [within $step 0.2 0.4]
} -result {1 1}

test ladder-settle-outside {a tap that moves 26 mV late is read as settled at the window's end} -constraints ngspice -body {
    lassign [settle drift_outside ladder_drift_outside.spice] settle step
    list $settle $step
} -result {24 24}

test ladder-settle-garbled {a ladder with six taps fails the run} -constraints ngspice -body {
    run_bench ports_short ladder {ladder_vref_ideal.spice ladder_ports_short.spice}
} -returnCodes error -match glob -result {sizing: *ports_short*}

# One segment 1% high moves tap k by (0.08 - 0.01 k) / 8.01 LSB when it is the
# lowest and by -0.01 k / 8.01 LSB when it is the highest.
proc ratio {name ladder} {
    set log [run_bench $name ratio [list $ladder]]
    set figures [::sizing::values $log {ratio_lsb worst_tap ladder_mohm}]
    lmap key {ratio_lsb worst_tap ladder_mohm} {lindex [dict get $figures $key] 0}
}

test ladder-ratio-bottom {the lowest segment high gives its worst at tap 1} -constraints ngspice -body {
    lassign [ratio bottom_high ladder_bottom_high.spice] error tap total
    list [format %.6f $error] [expr {int($tap)}] [format %.2f $total]
} -result {0.008739 1 8.01}

test ladder-ratio-top {the highest segment high gives its worst at tap 7} -constraints ngspice -body {
    lassign [ratio top_high ladder_top_high.spice] error tap
    list [format %.6f $error] [expr {int($tap)}]
} -result {0.008739 7}

test ladder-ratio-garbled {a ladder with six taps fails the run} -constraints ngspice -body {
    run_bench ratio_ports_short ratio {ladder_ports_short.spice}
} -returnCodes error -match glob -result {sizing: *ratio_ports_short*}

# BEHIND THE REFERENCE
test behind-deck {the title stays first, then the models, the cells and the reference} -body {
    split [::behind::deck "ladder bench\nvdd vdd 0 \{vdd\}\n.end\n" h.spice n.spice r.spice] \n
} -result {{ladder bench} {.include "h.spice"} {.include "n.spice"} {.include "r.spice"} {vdd vdd 0 {vdd}} .end {}}

proc fake_root {name reference layout {age 0}} {
    set dir [file join [temporaryDirectory] behind_$name]
    file delete -force $dir
    file mkdir [file join $dir build extracted] [file join $dir build vref]
    set now [clock seconds]
    if {$layout} {
        write_text [file join $dir build vref vref.mag] "magic\n"
        file mtime [file join $dir build vref vref.mag] $now
    }
    if {$reference ne ""} {
        write_text [file join $dir build extracted vref.spice] $reference
        file mtime [file join $dir build extracted vref.spice] [expr {$now + $age}]
    }
    return $dir
}

set extracted "* vref\n.subckt vref vdd vss en vref ibias\nr1 vref vss 1\n.ends vref\n"

test behind-reference {an extracted reference newer than its layout is taken} -body {
    set dir [fake_root fresh $extracted 1 1]
    expr {[::behind::reference $dir] eq [file join $dir build extracted vref.spice]}
} -cleanup {
    file delete -force $dir
} -result 1

test behind-reference-stale {one a second older than the layout is refused} -body {
    set dir [fake_root stale $extracted 1 -1]
    ::behind::reference $dir
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {behind: * is older than *; run signoff extract signoff/vref.toml vref again}

test behind-reference-missing {no extracted reference is an error} -body {
    set dir [fake_root missing "" 1]
    ::behind::reference $dir
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {behind: no extracted reference at *}

test behind-reference-no-layout {no layout is an error} -body {
    set dir [fake_root no_layout $extracted 0]
    ::behind::reference $dir
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {behind: no reference layout at *}

test behind-reference-ports {a reference with its ports in another order is refused} -body {
    set dir [fake_root ports "* vref\n.subckt vref vdd en vss vref ibias\n.ends vref\n" 1 1]
    ::behind::reference $dir
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {behind: * holds no subcircuit vref with the ports vdd vss en vref ibias}

test behind-main-usage {a call without a deck is refused} -body {
    ::behind::main {}
} -returnCodes error -result {behind: usage: tclsh designs/adc/benches/behind.tcl DECK}

test behind-main-no-header {a run outside signoff is refused} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
} -body {
    ::behind::main [list [file join $benches ladder.sp]]
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {behind: SIGNOFF_HEADER is not set; run the bench from signoff}

cleanupTests
