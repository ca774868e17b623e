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

# CLOCK GATE OF THE TABLE
# The runt bench on the encoder's schematic netlist at tt, once as built and
# once from a copy of the sources whose clock gate is a plain AND gate,
# netlisted by the Makefile's own rule.
proc schematic_run {name netlist} {
    global benches
    set dir [file join [temporaryDirectory] gate_$name]
    file delete -force $dir
    file mkdir $dir
    write_text [file join $dir .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
    set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set lines [split [read_text [file join $benches runt.sp]] \n]
    set header [list [::sizing::library tt] ".temp 27" ".param vdd=1.8" \
        ".include \"$cells\"" ".include \"$netlist\""]
    try {
        return [::sizing::run $dir $name [join [linsert $lines 1 {*}$header] \n]]
    } finally {
        file delete -force $dir
    }
}

proc patched_netlist {name} {
    global root cases
    set dir [file join [temporaryDirectory] gate_copy_$name]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $root Makefile] [file join $root designs] $dir
    exec patch -s -p1 -d $dir < [file join $cases encoder_$name.patch]
    exec tclsh [file join $dir designs adc encoder.tcl] 2>@1
    exec make -s -C $dir build/adc/encoder.spice 2>@1
    return $dir
}

test gate-runt-table {the table's clock gate keeps every pulse above 45 ns} -constraints ngspice -body {
    set log [schematic_run table [file join $root build adc encoder.spice]]
    expr {[figure $log runt_ns] >= 45}
} -result 1

test gate-runt-and2 {an AND gate in the table's place of the clock gate makes a runt} -constraints ngspice -body {
    set dir [patched_netlist and2]
    set log [schematic_run and2 [file join $dir build adc encoder.spice]]
    set runt [figure $log runt_ns]
    list [expr {$runt < 45}] [expr {$runt > 15 && $runt < 25}]
} -cleanup {
    file delete -force $dir
} -result {1 1}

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
