package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require aegra
testConstraint magic [llength [info commands cellname]]

# Each refused call must leave its folder unwritten.
proc refused {arguments} {
    set dir [file join [temporaryDirectory] refused]
    file delete -force $dir
    set code [catch {aegra::mirror -dir $dir {*}$arguments} message]
    if {[file exists $dir]} {
        return "wrote $dir"
    }
    return [list $code $message]
}

set good {-dev nfet_01v8 -w 4 -l 2 -ratio {1 4}}

# CALLS
test mirror-returns-pins {name first, then the pins in port order} -constraints magic -body {
    set dir [file join [temporaryDirectory] mirror_pins]
    file delete -force $dir
    set pins [aegra::mirror {*}$good -dummies 1 -name bias_n -dir $dir]
    list $pins [lsort [glob -tails -directory $dir *]]
} -cleanup {
    file delete -force $dir
} -result {{bias_n in out1 s b} {aegra_nfet_01v8_dummy_w4_l2.mag aegra_nfet_01v8_tap_w4_l2.mag aegra_nfet_01v8_unit_w4_l2.mag bias_n.mag bias_n.spice}}

test mirror-default-name {without -name the cell is named after the command} -constraints magic -body {
    set dir [file join [temporaryDirectory] mirror_default]
    file delete -force $dir
    set first [lindex [aegra::mirror {*}$good -dir $dir] 0]
    set second [lindex [aegra::mirror {*}$good -dir $dir] 0]
    expr {[regexp {^mirror_[0-9]+$} $first] && $first ne $second}
} -cleanup {
    file delete -force $dir
} -result 1

test mirror-at-minimum {w and l at the kit's minimum are accepted} -constraints magic -body {
    set dir [file join [temporaryDirectory] mirror_minimum]
    file delete -force $dir
    aegra::mirror -dev pfet_01v8 -w 0.42 -l 0.15 -ratio {1 2} -name small -dir $dir
} -cleanup {
    file delete -force $dir
} -result {small in out1 s b}

test mirror-at-maximum {w at the tap-reach limit is accepted} -constraints magic -body {
    set dir [file join [temporaryDirectory] mirror_maximum]
    file delete -force $dir
    aegra::mirror -dev nfet_01v8 -w 14 -l 2 -ratio {1 4} -name wide -dir $dir
} -cleanup {
    file delete -force $dir
} -result {wide in out1 s b}

# REFUSED ARGUMENTS
test mirror-unknown-device {} -constraints magic -body {
    refused {-dev nfet_03v3 -w 4 -l 2 -ratio {1 4}}
} -result {1 {aegra::mirror: -dev nfet_03v3 is not a known device (nfet_01v8 or pfet_01v8)}}

test mirror-resistor-device {the kit's resistor is no transistor, whatever its width} -constraints magic -body {
    refused {-dev res_xhigh_po_0p69 -w 0.69 -l 2 -ratio {1 4}}
} -result {1 {aegra::mirror: -dev res_xhigh_po_0p69 is not a known device (nfet_01v8 or pfet_01v8)}}

test mirror-capacitor-device {} -constraints magic -body {
    refused {-dev cap_mim_m3_1 -w 4 -l 2 -ratio {1 4}}
} -result {1 {aegra::mirror: -dev cap_mim_m3_1 is not a known device (nfet_01v8 or pfet_01v8)}}

test mirror-device-missing {} -constraints magic -body {
    refused {-w 4 -l 2 -ratio {1 4}}
} -result {1 {aegra::mirror: -dev is required}}

test mirror-width-below-minimum {just past the limit} -constraints magic -body {
    refused {-dev nfet_01v8 -w 0.415 -l 2 -ratio {1 4}}
} -result {1 {aegra::mirror: -w 0.415 is below the kit's minimum of 0.42 um}}

test mirror-width-above-maximum {just past the tap-reach limit} -constraints magic -body {
    refused {-dev pfet_01v8 -w 14.005 -l 2 -ratio {1 4}}
} -result {1 {aegra::mirror: -w 14.005 is above 14 um, beyond which a unit is out of the kit's tap reach (LU.3); use more units}}

test mirror-length-below-minimum {just past the limit} -constraints magic -body {
    refused {-dev pfet_01v8 -w 4 -l 0.14 -ratio {1 4}}
} -result {1 {aegra::mirror: -l 0.14 is below the kit's minimum of 0.15 um}}

test mirror-length-off-grid {} -constraints magic -body {
    refused {-dev pfet_01v8 -w 4 -l 0.155 -ratio {1 4}}
} -result {1 {aegra::mirror: -l 0.155 is not a multiple of 0.01 um}}

test mirror-width-garbled {} -constraints magic -body {
    refused {-dev nfet_01v8 -w four -l 2 -ratio {1 4}}
} -result {1 {aegra::mirror: -w four is not a number}}

test mirror-ratio-not-integers {} -constraints magic -body {
    refused {-dev nfet_01v8 -w 4 -l 2 -ratio {1 x}}
} -result {1 {aegra::mirror: -ratio {1 x} must hold positive integers}}

test mirror-ratio-zero {} -constraints magic -body {
    refused {-dev nfet_01v8 -w 4 -l 2 -ratio {0 4}}
} -result {1 {aegra::mirror: -ratio {0 4} must hold positive integers}}

test mirror-ratio-one-group {} -constraints magic -body {
    refused {-dev nfet_01v8 -w 4 -l 2 -ratio {4}}
} -result {1 {aegra::mirror: -ratio {4} must list at least two unit counts}}

test mirror-ratio-does-not-tile {} -constraints magic -body {
    refused {-dev nfet_01v8 -w 4 -l 2 -ratio {1 3}}
} -result {1 {aegra::mirror: -ratio {1 3} does not tile: groups A and B have odd counts, and only one can take the centre of a row}}

test mirror-dummies-negative {} -constraints magic -body {
    refused [concat $good -dummies -1]
} -result {1 {aegra::mirror: -dummies -1 must be an integer of at least 0}}

test mirror-bad-name {} -constraints magic -body {
    refused [concat $good -name 1st]
} -result {1 {aegra::mirror: -name 1st must start with a letter and hold only letters, digits and _}}

test mirror-unknown-option {} -constraints magic -body {
    refused [concat $good -fingers 2]
} -result {1 {aegra::mirror: unknown option -fingers (options: -dev -w -l -ratio -dummies -name -dir)}}

test mirror-value-missing {} -constraints magic -body {
    refused {-dev nfet_01v8 -w 4 -l 2 -ratio}
} -result {1 {aegra::mirror: option -ratio needs a value}}

test mirror-wrong-technology {a technology other than sky130A, by the made-up name nokit} -constraints magic -setup {
    rename ::aegra::options::technology ::aegra::options::technology_kit
    proc ::aegra::options::technology {} {return nokit}
} -body {
    refused $good
} -cleanup {
    rename ::aegra::options::technology {}
    rename ::aegra::options::technology_kit ::aegra::options::technology
} -result {1 {aegra::mirror: technology nokit is not sky130A}}

cleanupTests
