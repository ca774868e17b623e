package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root designs vref sweep.tcl]
set cases [file join $root tests cases]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Result of a run as run_all keeps it, from a log written here.
proc logged {name text status} {
    set dir [file join [temporaryDirectory] $name]
    file delete -force $dir
    file mkdir $dir
    ::models::write [file join $dir run.log] $text
    return [dict create dir $dir status $status output ""]
}

# RESIZE
test sweep-resize {only cr1 takes the new side, in w and l} -body {
    set lines [split [::sweep::resize [read_text [file join $cases sweep_extracted.spice]] 12] \n]
    list [lindex $lines 2] [lindex $lines 3] [lindex $lines 5]
} -result {{X0 x g sky130_fd_pr__cap_mim_m3_1 l=12 w=12} {X1 vref vss sky130_fd_pr__cap_mim_m3_1 l=24 w=24} {X3 x g vss sky130_fd_pr__res_xhigh_po_0p69 l=60}}

test sweep-resize-schematic {the schematic's cr1, plates in the other order and sizes in capitals} -body {
    ::sweep::resize "Xcr1 g x sky130_fd_pr__cap_mim_m3_1 W=13.5 L=13.5 MF=1 m=1" 16
} -result {Xcr1 g x sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1}

test sweep-resize-pieces {cr1 between pieces of x and g, as an extraction with resistance names them} -body {
    ::sweep::resize "X117 g__label1xt2 x__label0xt21 sky130_fd_pr__cap_mim_m3_1 l=13.5 w=13.5\nX2 vref__label10xt24 vss__label8xt193 sky130_fd_pr__cap_mim_m3_1 l=24 w=24" 11
} -result "X117 g__label1xt2 x__label0xt21 sky130_fd_pr__cap_mim_m3_1 l=11 w=11\nX2 vref__label10xt24 vss__label8xt193 sky130_fd_pr__cap_mim_m3_1 l=24 w=24"

test sweep-resize-other-net {a MIM device on a net that only begins with x is not cr1} -body {
    ::sweep::resize "X1 g xb sky130_fd_pr__cap_mim_m3_1 l=13.5 w=13.5" 11
} -returnCodes error -result {sweep: 0 MIM devices between x and g, where cr1 should be the one}

test sweep-resize-none {a netlist without cr1 is an error} -body {
    ::sweep::resize "X1 vref vss sky130_fd_pr__cap_mim_m3_1 l=24 w=24" 12
} -returnCodes error -result {sweep: 0 MIM devices between x and g, where cr1 should be the one}

test sweep-resize-two {two MIM devices between x and g are an error} -body {
    ::sweep::resize [read_text [file join $cases sweep_two_cr1.spice]] 12
} -returnCodes error -result {sweep: 2 MIM devices between x and g, where cr1 should be the one}

test sweep-resize-no-length {a cr1 without its length is an error} -body {
    ::sweep::resize "X0 x g sky130_fd_pr__cap_mim_m3_1 w=13.5" 12
} -returnCodes error -result {sweep: cr1 needs one w and one l: X0 x g sky130_fd_pr__cap_mim_m3_1 w=13.5}

# BEST SIDE
foreach {name results best} {
    first {12 {{tt 27} 9.0 {sf 125} 13.0} 13.5 {{tt 27} 8.0 {sf 125} 11.3}} {13.5 11.3 {sf 125}}
    last {13.5 {{tt 27} 8.0 {sf 125} 11.3} 12 {{tt 27} 9.0 {sf 125} 13.0}} {13.5 11.3 {sf 125}}
} {
    test sweep-best-$name "the side with the least worst start-up, listed $name" -body {
        ::sweep::best $results
    } -result $best
}

test sweep-best-worst-first {a side's worst is its greatest time, wherever it comes} -body {
    ::sweep::best {12 {{sf -40} 14.0 {tt 27} 9.0} 13.5 {{tt 27} 8.0 {sf 125} 11.3}}
} -result {13.5 11.3 {sf 125}}

# FIGURES
test sweep-settle {a clean log gives its start-up time} -body {
    ::sweep::settle 12/tt_27 [logged sweep_clean "vref_continuous = 0.405\nsettle_us = 7.9\n" 0]
} -result 7.9

test sweep-settle-garbled {a start-up time printed as nan is an error} -body {
    ::sweep::settle 12/tt_27 [logged sweep_nan "settle_us = nan\n" 0]
} -returnCodes error -result {sizing: settle_us is printed as nan, not a number}

test sweep-settle-error {an ngspice error voids the run} -body {
    ::sweep::settle 12/sf_125 [logged sweep_error "Error: singular matrix: check node xdut.x\nsettle_us = 7.9\n" 0]
} -returnCodes error -result {sweep: 12/sf_125: Error: singular matrix: check node xdut.x}

test sweep-settle-status {a run exiting non-zero is no figure, though its log looks clean} -body {
    ::sweep::settle 12/ss_-40 [logged sweep_status "settle_us = 7.9\n" 1]
} -returnCodes error -result {sweep: 12/ss_-40: ngspice exited with status 1}

test sweep-settle-no-log {a run without a log is an error} -body {
    set dir [file join [temporaryDirectory] sweep_no_log]
    file mkdir $dir
    ::sweep::settle 12/tt_27 [dict create dir $dir status 1 output ""]
} -returnCodes error -result {sweep: 12/tt_27 wrote no log}

cleanupTests
