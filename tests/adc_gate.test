package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root designs vref sizing ngspice.tcl]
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

# The benches' own decks run unchanged on behavioural stand-ins for the
# encoder, included after the title as signoff includes its cells.
proc run_bench {name bench cell} {
    global benches cases
    set dir [file join [temporaryDirectory] gate_$name]
    file delete -force $dir
    file mkdir $dir
    write_text [file join $dir .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
    set lines [split [read_text [file join $benches $bench.sp]] \n]
    set header [list ".param vdd=1.8" ".include \"[file join $cases $cell]\""]
    set deck [join [linsert $lines 1 {*}$header] \n]
    try {
        return [::sizing::run $dir $name $deck]
    } finally {
        file delete -force $dir
    }
}

proc figure {log name} {
    lindex [dict get [::sizing::values $log $name] $name] 0
}

# RUNT
# en falls at 470 ns, 20 ns into the high phase from 450 ns.
test gate-runt-and {an AND gate on en cuts the pulse at 450 ns to 20 ns} -constraints ngspice -body {
    set log [run_bench and_gate runt encoder_and_gate.spice]
    list [format %.0f [figure $log runt_ns]] [format %.0f [figure $log pulses]]
} -result {20 9}

test gate-runt-free {a clock that ignores en keeps every pulse at 50 ns} -constraints ngspice -body {
    set log [run_bench free_clock runt encoder_free_clock.spice]
    format %.1f [figure $log runt_ns]
} -result 50.0

test gate-runt-dead {a gated clock that never pulses reads 0 ns} -constraints ngspice -body {
    set log [run_bench dead_clock runt encoder_dead_clock.spice]
    list [figure $log runt_ns] [figure $log pulses]
} -result {0 0}

test gate-runt-garbled {an encoder without d_2 fails the run} -constraints ngspice -body {
    run_bench runt_short runt encoder_short_ports.spice
} -returnCodes error -match glob -result {sizing: *runt_short*}

# CODES
test gate-codes-count {a count of high comparators reads every code right} -constraints ngspice -body {
    set log [run_bench count codes encoder_count.spice]
    list [figure $log wrong_codes] [figure $log code_5]
} -result {0 5}

test gate-codes-stuck {d_1 held low reads codes 2, 3, 6 and 7 wrong} -constraints ngspice -body {
    set log [run_bench bit1_stuck codes encoder_bit1_stuck.spice]
    list [figure $log wrong_codes] [figure $log code_6] [figure $log code_5]
} -result {4 4 5}

test gate-codes-garbled {an encoder without d_2 fails the run} -constraints ngspice -body {
    run_bench codes_short codes encoder_short_ports.spice
} -returnCodes error -match glob -result {sizing: *codes_short*}

cleanupTests
