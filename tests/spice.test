package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require aegra
testConstraint magic [llength [info commands cellname]]

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# SUBCIRCUIT TEXT
test spice-subckt-lines {one kit device line a unit, with no m=} -body {
    ::aegra::spice::subckt pair_x {a b g s} {
        {pfet_01v8 a g s s 8 1}
        {pfet_01v8 b g s s 8 1}
    } {made for a test}
} -result {* made for a test
.subckt pair_x a b g s
XM1 a g s s sky130_fd_pr__pfet_01v8 w=8 l=1
XM2 b g s s sky130_fd_pr__pfet_01v8 w=8 l=1
.ends pair_x
}

test spice-mirror-case {bias_n as emitted equals the expected subcircuit} -constraints magic -body {
    set dir [file join [temporaryDirectory] spice_case]
    file delete -force $dir
    aegra::mirror -dev nfet_01v8 -w 4 -l 2 -ratio {1 4} -dummies 1 -name bias_n -dir $dir
    string equal [read_file [file join $dir bias_n.spice]] \
        [read_file [file join [testsDirectory] cases bias_n.spice]]
} -cleanup {
    file delete -force $dir
} -result 1

test spice-pfet-mirror-pins {a second output group gets its own pin} -constraints magic -body {
    set dir [file join [temporaryDirectory] spice_pfet]
    file delete -force $dir
    aegra::mirror -dev pfet_01v8 -w 2 -l 4 -ratio {1 2 2} -dummies 1 -name bias_p -dir $dir
    lindex [split [read_file [file join $dir bias_p.spice]] \n] 1
} -cleanup {
    file delete -force $dir
} -result {.subckt bias_p in out1 out2 s b}

cleanupTests
