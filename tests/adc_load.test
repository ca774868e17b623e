package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root designs adc load.tcl]
set cases [file join $root tests cases]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Result of a corner's run as run_all keeps it, from a canned log in tests/cases.
proc logged {name log status} {
    set dir [file join [temporaryDirectory] $name]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $::cases $log] [file join $dir run.log]
    return [dict create dir $dir status $status output ""]
}

proc rounded {row} {
    set result {}
    foreach key {vref_bare vref_loaded shift tc_bare tc_loaded tc_shift} {
        lappend result $key [format %.4f [dict get $row $key]]
    }
    foreach temp {-40 27 125} {
        lappend result $temp [format %.1f [dict get $row ohms $temp]]
    }
    lappend result output [format %.1f [dict get $row output]]
    return $result
}

# NETLISTS
test load-netlists {both extracted netlists are found} -setup {
    set folder [file join [temporaryDirectory] load_netlists]
    file mkdir $folder
    ::models::write [file join $folder vref.spice] "* vref\n"
    ::models::write [file join $folder ladder.spice] "* ladder\n"
} -body {
    lmap path [::load::netlists $folder] {file tail $path}
} -result {vref.spice ladder.spice}

test load-netlists-no-ladder {a missing ladder netlist names the extraction that writes it} -setup {
    set folder [file join [temporaryDirectory] load_no_ladder]
    file delete -force $folder
    file mkdir $folder
    ::models::write [file join $folder vref.spice] "* vref\n"
} -body {
    ::load::netlists $folder
} -returnCodes error -match glob -result {load: no extracted netlist of ladder at */load_no_ladder/ladder.spice; run signoff extract signoff/adc.toml ladder first}

test load-netlists-no-vref {a missing reference netlist is an error} -body {
    ::load::netlists [file join [temporaryDirectory] load_nothing]
} -returnCodes error -match glob -result {load: no extracted netlist of vref at *; run signoff extract signoff/vref.toml vref first}

# DECK
set texts [dict create op [read_text [file join $root designs vref benches op.sp]] \
    tc [read_text [file join $root designs vref benches tc.sp]]]

test load-deck-sections {six sections in order, each setting the switch and its temperature} -body {
    set lines [split [::load::deck binned sf $texts /cells/vref.spice /cells/ladder.spice] \n]
    set found {}
    foreach index [lsearch -all -glob $lines {echo "models section *"}] {
        regexp {section (\w+)} [lindex $lines $index] - name
        lappend found $name [lindex $lines [expr {$index + 2}]] [lindex $lines [expr {$index + 3}]]
    }
    set found
} -result {bare_op {alter rswitch = 1e12} {option temp=27} bare_tc {alter rswitch = 1e12} {option temp=27} loaded_op {alter rswitch = 1e-3} {option temp=27} loaded_tc {alter rswitch = 1e-3} {option temp=27} loaded_cold {alter rswitch = 1e-3} {option temp=-40} loaded_hot {alter rswitch = 1e-3} {option temp=125}}

test load-deck-models {the set's library at the corner, one thread, both netlists} -body {
    set lines [split [::load::deck binned sf $texts /cells/vref.spice /cells/ladder.spice] \n]
    list [string match {.lib "*/libs.tech/ngspice/sky130.lib.spice" sf} [lindex $lines 1]] \
        [lindex $lines [expr {[lsearch -exact $lines .control] + 1}]] \
        [llength [lsearch -all -glob $lines {.include "/cells/*.spice"}]] \
        [string match {*/libs.tech/combined/*} [lindex [split [::load::deck continuous tt $texts a b] \n] 1]]
} -result {1 {set num_threads=1} 2 1}

test load-deck-set {an unknown model set is an error} -body {
    ::load::deck discrete tt $texts a b
} -returnCodes error -result {sizing: no model set discrete; use continuous or binned}

test load-deck-nodesets {the benches' nodesets stand as they are, once} -body {
    set bench [lsearch -all -inline -glob [split [dict get $texts op] \n] .nodeset*]
    set deck [lsearch -all -inline -glob [split [::load::deck continuous tt $texts a b] \n] .nodeset*]
    list [llength $deck] [expr {$deck eq $bench}]
} -result {2 1}

test load-deck-ladder {the ladder hangs from vref through the probe and the open switch} -body {
    set lines [split [::load::deck continuous tt $texts a b] \n]
    lmap name {vload rswitch xladder} {lsearch -inline -glob $lines "$name *"}
} -result {{vload vref load 0} {rswitch load top 1e12} {xladder top 0 tap_1 tap_2 tap_3 tap_4 tap_5 tap_6 tap_7 ladder}}

# FIGURES
test load-read-clean {a clean log gives every figure of every section} -body {
    lassign [::load::read_run {tt in the continuous set} [logged load_clean load_corner.txt 0]] failures values
    list $failures [dict get $values loaded_tc tc_ppm] [dict get $values loaded_hot ladder_ua] [dict size $values]
} -result {{} 35.4257 0.0397979 6}

test load-read-garbled {a garbled figure fails its section} -body {
    lindex [::load::read_run {tt in the binned set} [logged load_garbled load_corner_garbled.txt 0]] 0
} -result {{tt in the binned set, section loaded_tc: tc_ppm is printed as "35.42.57", not a number}}

test load-read-missing {a missing figure fails its section} -body {
    lindex [::load::read_run {ss in the binned set} [logged load_missing load_corner_missing.txt 0]] 0
} -result {{ss in the binned set, section loaded_op: the run printed no ladder_ua}}

test load-read-error {an ngspice error voids its section} -body {
    lindex [::load::read_run {fs in the binned set} [logged load_error load_corner_error.txt 0]] 0
} -result {{corner fs in the binned set, section loaded_hot: ngspice: Error: singular matrix: check node xdut.x}}

test load-read-short {a run that stops early fails every section it left out} -body {
    lindex [::load::read_run {sf in the binned set} [logged load_short load_corner_short.txt 0]] 0
} -result {{corner sf in the binned set: ngspice stopped before section loaded_cold} {corner sf in the binned set: ngspice stopped before section loaded_hot}}

test load-read-status {a run that exits non-zero is no result, though its log looks clean} -body {
    lindex [::load::read_run {ff in the binned set} [logged load_status load_corner.txt 1]] 0
} -result {{corner ff in the binned set: ngspice exited with status 1 in section loaded_hot}}

test load-row-missing {a row is refused when a section gave no figure} -body {
    lassign [::load::read_run x [logged load_row_missing load_corner_missing.txt 0]] - values
    ::load::row $values
} -returnCodes error -result {load: section loaded_op gave no ladder_ua}

# ARITHMETIC
test load-row {shifts and the ladder's resistance from the canned run} -body {
    lassign [::load::read_run x [logged load_row load_corner.txt 0]] - values
    rounded [::load::row $values]
} -result {vref_bare 0.4046 vref_loaded 0.4002 shift -1.0869 tc_bare 36.9282 tc_loaded 35.4257 tc_shift -1.5025 -40 10012369.4 27 10012686.2 125 10010628.7 output 110021.8}

foreach {name bare loaded result} {
    down 0.4 0.396 -1.0000
    up 0.3 0.303 1.0000
    same 0.5 0.5 0.0000
} {
    test load-shift-$name "VREF from $bare to $loaded V" -body {
        format %.4f [::load::shift_percent $bare $loaded]
    } -result $result
}

test load-shift-zero {a bare VREF of zero gives no shift} -body {
    ::load::shift_percent 0 0.4
} -returnCodes error -result {load: a bare VREF of zero gives no shift}

foreach {name bare loaded result} {
    up 36.9 41.9 5.00
    down 67.2 61.7 -5.50
} {
    test load-tc-shift-$name "TC from $bare to $loaded ppm/C" -body {
        format %.2f [::load::tc_shift $bare $loaded]
    } -result $result
}

test load-ohms {0.4 V over 0.04 uA is 10 MOhm} -body {
    format %.1f [::load::ohms 0.4 0.04]
} -result 10000000.0

test load-ohms-none {a ladder that draws nothing has no resistance} -body {
    ::load::ohms 0.4 0
} -returnCodes error -result {load: the ladder draws 0 uA, so it has no resistance to read}

test load-output {a 1 mV drop at 0.04 uA is 25 kOhm} -body {
    format %.1f [::load::output_ohms 0.401 0.400 0.04]
} -result 25000.0

test load-output-none {no current gives no output resistance} -body {
    ::load::output_ohms 0.401 0.400 -0.04
} -returnCodes error -result {load: the ladder draws -0.04 uA, so the drop gives no output resistance}

# CHECKS
proc canned {args} {
    lassign [::load::read_run x [logged load_canned load_corner.txt 0]] - values
    foreach {section figure value} $args {
        dict set values $section $figure $value
    }
    return $values
}

test load-row-leak {a switch that passes current when open is refused} -body {
    ::load::row [canned bare_op ladder_ua 4.1e-05]
} -returnCodes error -result {load: the open switch passes 4.1e-05 uA against 0.0399648 uA closed}

test load-row-leak-inside {a leak just under a thousandth of the loaded current passes} -body {
    format %.4f [dict get [::load::row [canned bare_op ladder_ua 3.9e-05]] shift]
} -result -1.0869

test load-row-disagree {the op and the tc sweep must read one VREF at 27 C} -body {
    ::load::row [canned loaded_tc vref_27 0.400165]
} -returnCodes error -result {load: the loaded op reads VREF 0.400155 V at 27 C, and the loaded tc sweep 0.400165 V}

test load-row-agree-inside {a difference in the last printed digit passes} -body {
    format %.4f [dict get [::load::row [canned bare_tc vref_27 0.404553]] tc_shift]
} -result -1.5025

# WORST
foreach {name pairs result} {
    first {ss -1.12 tt -0.98} {ss -1.12}
    last {tt -0.98 ss -1.12} {ss -1.12}
    sign-first {ff -0.7 tt 0.5} {ff -0.7}
    sign-last {tt 0.5 ff -0.7} {ff -0.7}
    positive {sf 2.1 fs -1.9} {sf 2.1}
} {
    test load-largest-$name "the largest in magnitude of $pairs" -body {
        ::load::largest $pairs
    } -result $result
}

test load-largest-none {no pairs give no largest} -body {
    ::load::largest {}
} -returnCodes error -result {sizing: no values to pick a worst from}

# OPTIONS
foreach {name arguments result} {
    default {} 3
    count {-jobs 2} 2
} {
    test load-options-$name "jobs from {$arguments}" -body {
        ::load::options $arguments
    } -result $result
}

foreach {name arguments result} {
    zero {-jobs 0} {load: -jobs takes a count of 1 or more, not 0}
    word {-jobs many} {load: -jobs takes a count of 1 or more, not many}
    bare {-jobs} {load: unexpected arguments; usage: load.tcl ?-jobs N?}
    other {-time 60} {load: unexpected arguments; usage: load.tcl ?-jobs N?}
} {
    test load-options-$name "{$arguments} is refused" -body {
        ::load::options $arguments
    } -returnCodes error -result $result
}

# REPORT
test load-cell-failed {a corner without a row prints as failed, never a number} -body {
    list [::load::cell {binned {tt {shift -1.2}}} binned ss shift %+.3f] \
        [::load::cell {binned {tt {shift -1.2}}} binned tt shift %+.3f]
} -result {failed -1.200}

cleanupTests
