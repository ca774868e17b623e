package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require aegra
testConstraint magic [llength [info commands cellname]]

# FRAMES
# nfet 4/2: the contacts sit 2/2 + 0.055 + 0.085 = 1.14 from the gate centre, and
# each side adds 0.085 + 0.06 of diffusion and 0.18 of margin, so 2 (1.14 + 0.325) = 2.93.
# Upward: strip 0.18 to 0.59, 0.27 to the diffusion at 0.86, 4 of width, 0.235 + 0.085
# to the gate contact at 5.18, then 0.085 + 0.08 of pad and 0.105 to the edge, so 5.45.
test leaf-frame-worked {the 4/2 frame} -body {
    set frame [::aegra::leaf::mos_frame nfet_01v8 4 2]
    list [dict get $frame width] [dict get $frame height] [dict get $frame stubs]
} -result {2.930 5.450 {s 0.325 g 1.465 d 2.605}}

test leaf-frame-short-gate {at minimum length the stub pitch sets the width} -body {
    set frame [::aegra::leaf::mos_frame nfet_01v8 0.42 0.15]
    dict get $frame width
} -result 1.450

test leaf-frame-devices-alike {nfet and pfet of one size share a frame} -body {
    string equal [dict remove [::aegra::leaf::mos_frame nfet_01v8 2 4] dev] \
        [dict remove [::aegra::leaf::mos_frame pfet_01v8 2 4] dev]
} -result 1

test leaf-off-grid {a coordinate off the 0.005 um grid is an error} -body {
    ::aegra::leaf::internal 0.0025
} -returnCodes error -result {coordinate 0.0025 um is off the 0.005 um grid}

test leaf-tag {sizes in cell names} -body {
    list [::aegra::leaf::tag 4] [::aegra::leaf::tag 0.42] [::aegra::leaf::tag 2.5]
} -result {4 0p42 2p5}

# CELLS
test leaf-footprint-shared {unit, dummy and tap of one size have one box} -constraints magic -body {
    set dir [file join [temporaryDirectory] leaf_box]
    file delete -force $dir
    file mkdir $dir
    lmap kind {unit dummy tap} {
        load [::aegra::leaf::cell $kind pfet_01v8 2 4 $dir] -silent
        property FIXED_BBOX
    }
} -cleanup {
    file delete -force $dir
} -result {{0 0 986 690} {0 0 986 690} {0 0 986 690}}

cleanupTests
