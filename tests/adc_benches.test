package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root designs adc benches tap.tcl]
set benches [file join $root designs adc benches]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

set deck "cmp bench\nvdd vdd 0 \{vdd\}\n.param tap = 0.05\nvtap vtap 0 \{tap\}\n.end\n"

# Runs a deck through tap.tcl as signoff would, at tt and 27 C without
# mismatch, and returns the figures that it prints.
proc run_bench {name text} {
    global root
    set dir [file join [temporaryDirectory] bench_$name]
    file delete -force $dir
    file mkdir $dir
    set header [file join $dir header.spice]
    set channel [open $header w]
    puts $channel "[::sizing::library tt]\n.temp 27\n.param vdd=1.8"
    close $channel
    set deck [file join $dir $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST [file join $root build adc cmp.spice] \
        SIGNOFF_DIR $dir]
    try {
        set output [exec tclsh [file join $root designs adc benches tap.tcl] $deck]
    } finally {
        foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
            unset -nocomplain ::env($name)
        }
        array set ::env $saved
        file delete -force $dir
    }
    return $output
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# REFERENCE DECK
test tap-ladder {eight segments from vref to ground, tap 1 above the last} -body {
    regexp -all -inline -line {^rseg_\d+ \S+ \S+} [::tap::reference_deck h.spice r.spice]
} -result {{rseg_8 vref tap_7} {rseg_7 tap_7 tap_6} {rseg_6 tap_6 tap_5} {rseg_5 tap_5 tap_4} {rseg_4 tap_4 tap_3} {rseg_3 tap_3 tap_2} {rseg_2 tap_2 tap_1} {rseg_1 tap_1 0}}

test tap-reference-includes {the header and the reference come in that order} -body {
    regexp -all -inline -line {^\.include .*$} [::tap::reference_deck h.spice r.spice]
} -result {{.include "h.spice"} {.include "r.spice"}}

# TAP VALUE
test tap-value {a printed tap is read} -body {
    ::tap::value "tap_v = 0.0500341\n"
} -result 0.0500341

test tap-value-small {a tap of 1 nV passes and 0 is refused} -body {
    ::tap::value "tap_v = 1e-9\n"
    ::tap::value "tap_v = 0\n"
} -returnCodes error -result {tap: the reference gives tap 1 at 0 V, so it has not started}

test tap-value-nan {a tap printed as nan is an error} -body {
    ::tap::value "tap_v = nan\n"
} -returnCodes error -result {sizing: tap_v is printed as nan, not a number}

test tap-value-missing {a run that printed no tap is an error} -body {
    ::tap::value "Note: no analysis\n"
} -returnCodes error -result {sizing: the run printed no tap_v}

# BENCH DECK
test tap-bench-deck {the title stays first, the tap is set and the models and cells follow} -body {
    split [::tap::bench_deck $deck h.spice n.spice 0.0364] \n
} -result {{cmp bench} {.include "h.spice"} {.include "n.spice"} {vdd vdd 0 {vdd}} {.param tap = 0.0364} {vtap vtap 0 {tap}} .end {}}

test tap-bench-no-param {a deck without the tap parameter is refused} -body {
    ::tap::bench_deck "cmp bench\nvtap vtap 0 50m\n.end\n" h.spice n.spice 0.05
} -returnCodes error -result {tap: the deck sets tap 0 times, not once}

test tap-bench-twice {a deck that sets the tap twice is refused} -body {
    ::tap::bench_deck "cmp bench\n.param tap = 0.05\n.param tap=0.06\n.end\n" h.spice n.spice 0.05
} -returnCodes error -result {tap: the deck sets tap 2 times, not once}

test tap-bench-other-param {a parameter whose name starts with tap is not the tap} -body {
    ::tap::bench_deck "cmp bench\n.param taper = 2\n.end\n" h.spice n.spice 0.05
} -returnCodes error -result {tap: the deck sets tap 0 times, not once}

# MAIN
test tap-main-usage {a call without a deck is refused} -body {
    ::tap::main {}
} -returnCodes error -result {tap: usage: tclsh designs/adc/benches/tap.tcl DECK}

test tap-main-no-header {a run outside signoff is refused} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        unset -nocomplain ::env($name)
    }
} -body {
    ::tap::main [list [file join $benches offset.sp]]
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {tap: SIGNOFF_HEADER is not set; run the bench from signoff}

test tap-main-no-deck {a missing deck is an error} -setup {
    set saved [array get ::env SIGNOFF_*]
    array set ::env {SIGNOFF_HEADER h.spice SIGNOFF_NETLIST n.spice SIGNOFF_DIR .}
} -body {
    ::tap::main {no_such_deck.sp}
} -cleanup {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved
} -returnCodes error -result {tap: no deck at no_such_deck.sp}

# OFFSET BENCH
# Without mismatch the comparator is symmetric and its threshold lies at the
# tap. A 3 mV source in series with its vin pin moves the threshold of vdiff
# by -3 mV, which the bench must read within its 31 uV bracket.
test offset-planted {a planted 3 mV offset reads as -3 mV} -constraints ngspice -body {
    set text [read_text [file join $benches offset.sp]]
    set planted [string map {"xdut vdd 0 vin vtap clk en bp q cmp" "vplant vin_dut vin 3m\nxdut vdd 0 vin_dut vtap clk en bp q cmp"} $text]
    if {$planted eq $text} {
        error "offset: the deck has no comparator line to plant on"
    }
    set figures [::sizing::values [run_bench offset $planted] {offset_mv hysteresis_mv}]
    expr {abs([lindex [dict get $figures offset_mv] 0] + 3.0) < 0.04}
} -result 1

# DECISION BENCH
# The charge out of the pin and the disturbance peak together, when most of
# that charge sits on the tap capacitor: the charge over 110 fF lies within
# 0.8 to 1.3 times the disturbance. Both signs decide within 10 ns.
test decide-tt {decision times and a kick consistent with the tap capacitor} -constraints ngspice -body {
    set figures [::sizing::values [run_bench decide [read_text [file join $benches decide.sp]]] \
        {decide_rise_ns decide_fall_ns decide_ns kick_mv kick_fc}]
    dict for {name values} $figures {
        set $name [lindex $values 0]
    }
    set ratio [expr {$kick_fc / (0.110 * $kick_mv)}]
    list [expr {$decide_ns == max($decide_rise_ns, $decide_fall_ns)}] \
        [expr {$decide_rise_ns > 0 && $decide_fall_ns > 0 && $decide_ns < 10}] \
        [expr {$ratio > 0.8 && $ratio < 1.3}]
} -result {1 1 1}

cleanupTests
