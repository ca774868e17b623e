package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root designs vref verilog.tcl]
set model [file join $root designs vref views vref.v]
set bench [file join $root designs vref benches vref_tb.v]
set cases [file join $root tests cases]
set measured [file join $root designs vref measured]
set scratch [file join [temporaryDirectory] verilog]
file mkdir $scratch
testConstraint icarus [expr {[auto_execok iverilog] ne "" && [auto_execok vvp] ne ""}]

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A copy of the model with another STARTUP_NS, in the run's folder.
proc model_with {name startup} {
    set text [::verilog::read_text $::model]
    if {[regsub {(\mparameter\s+STARTUP_NS\s*=\s*)[^;]+;} $text "\\1$startup;" text] != 1} {
        error "no STARTUP_NS line to replace in $::model"
    }
    set path [file join $::scratch $name.v]
    write_text $path $text
    return $path
}

# A copy of the model with a planted bug from tests/cases.
proc model_patched {name} {
    set dir [file join $::scratch $name]
    file mkdir [file join $dir designs vref views]
    file copy -force $::model [file join $dir designs vref views vref.v]
    exec patch -s -p1 -d $dir < [file join $::cases vref_$name.patch]
    return [file join $dir designs vref views vref.v]
}

proc bench_errors {name model} {
    ::verilog::errors [::verilog::simulate [file join $::scratch $name] $::bench $model]
}

# TESTBENCH
test verilog-bench {the model passes its testbench} -constraints icarus -body {
    set output [::verilog::simulate [file join $scratch bench] $bench $model]
    regexp -inline -line {^vref_tb: .*$} $output
} -result {{vref_tb: 0 errors}}

test verilog-bench-parameter {the testbench follows the model's STARTUP_NS, not a number of its own} -constraints icarus -body {
    bench_errors parameter [model_with parameter 5000]
} -result 0

test verilog-bench-no-wait {a model that drives 1 at once on enable fails the testbench} -constraints icarus -body {
    expr {[bench_errors no_wait [model_patched no_wait]] > 0}
} -result 1

test verilog-bench-no-fall {a model that keeps 1 after en falls fails the testbench} -constraints icarus -body {
    expr {[bench_errors no_fall [model_patched no_fall]] > 0}
} -result 1

test verilog-bench-one-wait {a model whose first rise ends the wait after a short pulse fails the testbench} -constraints icarus -body {
    expr {[bench_errors one_wait [model_patched one_wait]] > 0}
} -result 1

test verilog-bench-drives-ibias {a model that drives ibias fails the testbench} -constraints icarus -body {
    expr {[bench_errors drives_ibias [model_patched drives_ibias]] > 0}
} -result 1

# SUPPLY RETURN
test verilog-bench-return-wait {a model that starts STARTUP_NS again when the supplies return with en high fails the testbench} -constraints icarus -body {
    expr {[bench_errors return_wait [model_patched return_wait]] > 0}
} -result 1

test verilog-bench-quick-clear {a model that clears the bias as soon as en falls after a return fails the testbench} -constraints icarus -body {
    expr {[bench_errors quick_clear [model_patched quick_clear]] > 0}
} -result 1

test verilog-bench-one-clear {a model that two short lows of en clear together fails the testbench} -constraints icarus -body {
    expr {[bench_errors one_clear [model_patched one_clear]] > 0}
} -result 1

test verilog-bench-low-return {a model that marks the bias only for a return with en high fails the testbench} -constraints icarus -body {
    expr {[bench_errors low_return [model_patched low_return]] > 0}
} -result 1

test verilog-bench-missing {a missing model is an error} -constraints icarus -body {
    bench_errors missing [file join $scratch no_such_model.v]
} -returnCodes error -match glob -result {verilog: no file *no_such_model.v}

test verilog-bench-syntax {a model that does not compile is an error} -constraints icarus -body {
    bench_errors syntax [model_patched syntax]
} -returnCodes error -match glob -result {verilog: iverilog failed on *syntax*vref.v: *syntax error*}

test verilog-bench-no-result {output without the result line is an error} -body {
    ::verilog::errors "VCD info: dumpfile opened\nvref_tb.v:97: \$finish called at 0 (1ps)\n"
} -returnCodes error -match glob -result {verilog: no single result line from the testbench: *}

test verilog-bench-two-results {output with two result lines is an error} -body {
    ::verilog::errors "vref_tb: 0 errors\nvref_tb: 3 errors\n"
} -returnCodes error -match glob -result {verilog: no single result line from the testbench: *}

# START-UP PARAMETER
test verilog-startup-model {the model's STARTUP_NS covers the worst start-up of the committed tables} -body {
    ::verilog::check_startup $model [list [file join $measured spec.csv] [file join $measured models.csv]]
} -match glob -result {STARTUP_NS = * against * us at *}

test verilog-startup-equal {a STARTUP_NS equal to the worst start-up passes} -body {
    ::verilog::check_startup [model_with equal 11318.7] [list [file join $cases verilog_signoff.csv]]
} -result {STARTUP_NS = 11318.7 against 11.3187 us at startup_passives, ss_rhigh temp=-40}

test verilog-startup-below {a STARTUP_NS 1 ps below the worst start-up fails} -body {
    ::verilog::check_startup [model_with below 11318.699] [list [file join $cases verilog_signoff.csv]]
} -returnCodes error -match glob -result {verilog: STARTUP_NS = 11318.699 is below the worst start-up, 11.3187 us at startup_passives, ss_rhigh temp=-40 in *}

test verilog-startup-above {a STARTUP_NS 1 ps above the worst start-up passes} -body {
    ::verilog::check_startup [model_with above 11318.701] [list [file join $cases verilog_signoff.csv]]
} -result {STARTUP_NS = 11318.701 against 11.3187 us at startup_passives, ss_rhigh temp=-40}

test verilog-startup-headroom {a STARTUP_NS at 10% above the worst start-up passes} -body {
    ::verilog::check_startup [model_with headroom 12450.57] [list [file join $cases verilog_signoff.csv]]
} -result {STARTUP_NS = 12450.57 against 11.3187 us at startup_passives, ss_rhigh temp=-40}

test verilog-startup-too-long {a STARTUP_NS 1 ps past 10% above the worst start-up fails} -body {
    ::verilog::check_startup [model_with too_long 12450.571] [list [file join $cases verilog_signoff.csv]]
} -returnCodes error -match glob -result {verilog: STARTUP_NS = 12450.571 is more than 10% above the worst start-up, 11.3187 us at startup_passives, ss_rhigh temp=-40 in *}

test verilog-startup-tables-first {the table with the greater start-up wins when it comes first} -body {
    ::verilog::check_startup [model_with tables_first 10000] [list [file join $cases verilog_models.csv] [file join $cases verilog_greatest_first.csv]]
} -result {STARTUP_NS = 10000 against 9.9 us at startup, sf temp=-40}

test verilog-startup-tables-second {the table with the greater start-up wins when it comes second} -body {
    ::verilog::check_startup [model_with tables_second 10000] [list [file join $cases verilog_greatest_first.csv] [file join $cases verilog_models.csv]]
} -result {STARTUP_NS = 10000 against 9.9 us at startup, sf temp=-40}

test verilog-startup-no-tables {no table is an error} -body {
    ::verilog::check_startup $model {}
} -returnCodes error -result {verilog: no start-up table to check STARTUP_NS against}

test verilog-startup-no-parameter {a model without a complete STARTUP_NS line is an error} -body {
    ::verilog::startup_ns [model_patched syntax]
} -returnCodes error -match glob -result {verilog: 0 STARTUP_NS parameters in *syntax*vref.v, not one}

test verilog-startup-real {a real STARTUP_NS is read} -body {
    set path [file join $scratch real.v]
    write_text $path "module vref;\n    parameter real STARTUP_NS = 9.926e3;\nendmodule\n"
    ::verilog::startup_ns $path
} -result 9.926e3

# CLEARING LOW
proc deck_with {name line} {
    set path [file join $::scratch $name.sp]
    write_text $path "dip\n$line\n.end\n"
    return $path
}

test verilog-clear-dip {the dip bench holds en low for the model's OFF_NS} -body {
    ::verilog::check_clear $model [file join $root designs vref benches dip.sp]
} -result {OFF_NS = 100 as in dip.sp}

test verilog-clear-equal {a deck's off_ns equal to OFF_NS passes} -body {
    ::verilog::check_clear $model [deck_with equal ".param off_ns = 100"]
} -result {OFF_NS = 100 as in equal.sp}

test verilog-clear-shorter {a deck that holds en low 1 ns less than OFF_NS fails} -body {
    ::verilog::check_clear $model [deck_with shorter ".param off_ns = 99"]
} -returnCodes error -match glob -result {verilog: *shorter.sp holds en low for off_ns = 99, not the model's OFF_NS = 100}

test verilog-clear-longer {a deck that holds en low 1 ns more than OFF_NS fails} -body {
    ::verilog::check_clear $model [deck_with longer ".param off_ns = 101"]
} -returnCodes error -match glob -result {verilog: *longer.sp holds en low for off_ns = 101, not the model's OFF_NS = 100}

test verilog-clear-garbled {a deck's off_ns that is not a number fails} -body {
    ::verilog::check_clear $model [deck_with garbled ".param off_ns = 1o0"]
} -returnCodes error -match glob -result {verilog: *garbled.sp holds en low for off_ns = 1o0, not the model's OFF_NS = 100}

test verilog-clear-missing {a deck without off_ns fails} -body {
    ::verilog::check_clear $model [deck_with missing ".param low = 100"]
} -returnCodes error -match glob -result {verilog: 0 off_ns parameters in *missing.sp, not one}

test verilog-clear-no-parameter {a model without OFF_NS fails} -body {
    set path [file join $scratch no_off.v]
    write_text $path "module vref;\n    parameter STARTUP_NS = 11380;\nendmodule\n"
    ::verilog::check_clear $path [deck_with no_off ".param off_ns = 100"]
} -returnCodes error -match glob -result {verilog: 0 OFF_NS parameters in *no_off.v, not one}

# TABLES
test verilog-table-supply-return {a supply_return row above the start-up rows is the worst} -body {
    ::verilog::worst_startup [file join $cases verilog_supply_return.csv]
} -result {11.9 {supply_return, sf temp=125 vdip=0}}

test verilog-table-signoff {signoff's table gives its greatest row of startup, startup_passives and duty_settle} -body {
    ::verilog::worst_startup [file join $cases verilog_signoff.csv]
} -result {11.3187 {startup_passives, ss_rhigh temp=-40}}

test verilog-table-models {the binned-model table gives its greatest startup row} -body {
    ::verilog::worst_startup [file join $cases verilog_models.csv]
} -result {9.9 {startup, sf temp=-40}}

test verilog-table-first {the greatest is picked when it comes first} -body {
    ::verilog::worst_startup [file join $cases verilog_greatest_first.csv]
} -result {9.2542 {startup, sf temp=-40}}

test verilog-table-last {the greatest is picked when it comes last} -body {
    ::verilog::worst_startup [file join $cases verilog_greatest_last.csv]
} -result {9.2542 {startup, sf temp=-40}}

test verilog-table-models-check {STARTUP_NS below the binned table's worst fails} -body {
    ::verilog::check_startup [model_with binned 9260] [list [file join $cases verilog_models.csv]]
} -returnCodes error -match glob -result {verilog: STARTUP_NS = 9260 is below the worst start-up, 9.9 us at startup, sf temp=-40 in *}

test verilog-table-missing {a missing table is an error} -body {
    ::verilog::worst_startup [file join $cases no_such_table.csv]
} -returnCodes error -match glob -result {verilog: no file *no_such_table.csv}

test verilog-table-garbled {a start-up that is not a number is an error} -body {
    ::verilog::worst_startup [file join $cases verilog_garbled.csv]
} -returnCodes error -match glob -result {verilog: *verilog_garbled.csv has a start-up that is not a positive number: startup,sf temp=-40,9.25.42,us,layout}

test verilog-table-short-row {a row with a field missing is an error} -body {
    ::verilog::worst_startup [file join $cases verilog_short_row.csv]
} -returnCodes error -match glob -result {verilog: *verilog_short_row.csv has a row of 4 fields: startup,sf,-40,9.9}

test verilog-table-unknown {a table with another header is an error} -body {
    ::verilog::worst_startup [file join $cases verilog_unknown.csv]
} -returnCodes error -match glob -result {verilog: *verilog_unknown.csv has an unknown header: corner;temp;startup}

test verilog-table-no-startup {a table without start-up rows is an error} -body {
    ::verilog::worst_startup [file join $cases verilog_no_startup.csv]
} -returnCodes error -match glob -result {verilog: *verilog_no_startup.csv has no start-up rows}

test verilog-table-empty {an empty table is an error} -body {
    set path [file join $scratch empty.csv]
    write_text $path ""
    ::verilog::worst_startup $path
} -returnCodes error -match glob -result {verilog: *empty.csv has an unknown header: }

file delete -force $scratch
cleanupTests
