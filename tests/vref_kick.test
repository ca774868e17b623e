package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root designs vref kick.tcl]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

proc log_of {ms2 m2} {
    return "ms2_na = $ms2\nm2_na = $m2\nms3_na = 0.001\nsu_v = 0.004\n"
}

# UNITS
test kick-units {ms1 units are counted by their nets, other nfets on nbias are not} -body {
    ::kick::units "Xms1_1 su nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=4\nXms1_2 su nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=4\nXm6_1 vref nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=4"
} -result 2

test kick-units-none {a netlist without ms1 is an error} -body {
    ::kick::units "Xm6_1 vref nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=4"
} -returnCodes error -result {kick: no ms1 unit from su to vss on nbias in the netlist}

# RATIO
# Hand: two units of 500 nA each against 100 nA is 10.
test kick-ratio-hand {the ratio is units times I(m2) over I(ms2)} -body {
    format %.3f [dict get [::kick::ratio [log_of 100 500] 2] ratio]
} -result 10.000

test kick-ratio-garbled {a figure printed as nan is an error} -body {
    ::kick::ratio [log_of nan 500] 2
} -returnCodes error -result {sizing: ms2_na is printed as nan, not a number}

test kick-ratio-missing {a run without the ms3 current is an error} -body {
    ::kick::ratio "ms2_na = 100\nm2_na = 500\nsu_v = 0.004\n" 2
} -returnCodes error -result {sizing: the run printed no ms3_na}

test kick-ratio-no-current {ms2 at zero current is an error, not an endless ratio} -body {
    ::kick::ratio [log_of 0 500] 2
} -returnCodes error -result {kick: ms2 carries no current}

# JUDGE
test kick-judge-just-below {2.99 fails the rule of 3} -body {
    ::kick::judge [dict create {ff -40} {ratio 2.99} {tt 27} {ratio 12}]
} -result {fail {ff -40} 2.99}

test kick-judge-at-limit {3.0 passes} -body {
    ::kick::judge [dict create {ff -40} {ratio 3.0} {tt 27} {ratio 12}]
} -result {pass {ff -40} 3.0}

test kick-judge-order {the least is found in either order} -body {
    list [lrange [::kick::judge [dict create a {ratio 4} b {ratio 9}]] 1 2] \
        [lrange [::kick::judge [dict create b {ratio 9} a {ratio 4}]] 1 2]
} -result {{a 4} {a 4}}

# SECOND SIMULATION
# ms1's capability is taken as units times I(m2). With su held at 0.25 V, ms1
# is saturated and its own current is read directly; the two must agree
# within 10% at tt, 27 C.
test kick-capability-direct {units times I(m2) against ms1 with su held} -constraints ngspice -body {
    set path [file join $root build vref vref.spice]
    if {![file exists $path]} {
        error "kick: no netlist at $path; run make first"
    }
    set channel [open $path]
    set netlist [read $channel]
    close $channel
    set units [::kick::units $netlist]
    set device {msky130_fd_pr__nfet_01v8[id]}
    set sum [join [lmap unit [lsearch -all -inline -regexp [split $netlist \n] {(?i)^xms1_\d+ }] {
        format {abs(@m.xdut.%s.%s)} [string tolower [lindex $unit 0]] $device
    }] " + "]
    set deck [::kick::deck tt 27 $netlist]
    set deck [string map [list "xdut vdd 0 en vref vdd vref" "xdut vdd 0 en vref vdd vref\nvsu xdut.su 0 0.25" \
        "op\n" "op\nlet ms1_na = ($sum) * 1e9\necho \"ms1_na = \$&ms1_na\"\n"] $deck]
    set dir [file join [temporaryDirectory] kick_direct]
    file delete -force $dir
    set log [::sizing::run $dir kick $deck]
    set figures [::sizing::values $log {ms1_na m2_na}]
    set direct [lindex [dict get $figures ms1_na] 0]
    set estimate [expr {$units * [lindex [dict get $figures m2_na] 0]}]
    expr {abs($direct / $estimate - 1) < 0.10}
} -result 1

cleanupTests
