package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
package require aegra
source [file join $root designs vref sizing ngspice.tcl]
testConstraint magic [llength [info commands cellname]]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

set dev cap_mim_m3_1

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# FRAMES
# 24 x 24: the margin is 0.14 of capm.3 plus half of the 1.2 of capm.2b, so
# 0.74, and the tile 24 + 2 x 0.74 = 25.48 each way. The 1 um strap is centred
# at 12.74. The contact is inset 0.08 and the top plate 0.08 - 0.005 = 0.075.
test mim-frame-worked {the 24 x 24 frame} -body {
    set frame [::aegra::leaf::mim_frame $dev 24 24]
    list [dict get $frame width] [dict get $frame height] [dict get $frame strap_bottom] \
        [dict get $frame strap_top] [dict get $frame contact] [format %.3f [dict get $frame plate]]
} -result {25.480 25.480 12.240 13.240 0.08 0.075}

test mim-frame-rectangle {w runs along x and l along y} -body {
    set frame [::aegra::leaf::mim_frame $dev 2 3]
    list [dict get $frame width] [dict get $frame height] [dict get $frame strap_bottom]
} -result {3.480 4.480 1.740}

test mim-frame-short {a side below the kit's 2 um} -body {
    ::aegra::leaf::mim_frame $dev 1.99 24
} -returnCodes error -result {mim_frame: w 1.99 um of cap_mim_m3_1 is outside the kit's 2 to 30 um}

test mim-frame-long {a side just past 30 um} -body {
    ::aegra::leaf::mim_frame $dev 24 30.01
} -returnCodes error -result {mim_frame: l 30.01 um of cap_mim_m3_1 is outside the kit's 2 to 30 um}

test mim-frame-off-grid {a side off the 0.01 um grid} -body {
    ::aegra::leaf::mim_frame $dev 24.005 24
} -returnCodes error -result {mim_frame: w 24.005 um of cap_mim_m3_1 is not a multiple of 0.01 um}

test mim-frame-device {a device with no MIM leaf} -body {
    ::aegra::leaf::mim_frame cap_mim_m3_2 24 24
} -returnCodes error -result {no capacitor named cap_mim_m3_2}

# REFUSALS
proc refused {args} {
    set dir [file join [temporaryDirectory] capacitor_refused]
    file delete -force $dir
    set code [catch {aegra::capacitor {*}$args -dir $dir} message]
    list $code $message [file exists $dir]
}

test capacitor-refuse-narrow {a width below the kit's minimum} -constraints magic -body {
    refused -dev cap_mim_m3_1 -w 1.99 -l 24
} -result {1 {aegra::capacitor: -w 1.99 is below the kit's minimum of 2 um} 0}

test capacitor-refuse-short {a length below the kit's minimum} -constraints magic -body {
    refused -dev cap_mim_m3_1 -w 24 -l 1.99
} -result {1 {aegra::capacitor: -l 1.99 is below the kit's minimum of 2 um} 0}

test capacitor-refuse-wide {a width just past 30 um} -constraints magic -body {
    refused -dev cap_mim_m3_1 -w 30.01 -l 24
} -result {1 {aegra::capacitor: -w 30.01 is above the kit's maximum of 30 um} 0}

test capacitor-refuse-long {a length just past 30 um} -constraints magic -body {
    refused -dev cap_mim_m3_1 -w 24 -l 30.01
} -result {1 {aegra::capacitor: -l 30.01 is above the kit's maximum of 30 um} 0}

test capacitor-refuse-off-grid {a side off the 0.01 um grid} -constraints magic -body {
    refused -dev cap_mim_m3_1 -w 24.005 -l 24
} -result {1 {aegra::capacitor: -w 24.005 is not a multiple of 0.01 um} 0}

test capacitor-refuse-number {a side that is not a number} -constraints magic -body {
    refused -dev cap_mim_m3_1 -w 24 -l wide
} -result {1 {aegra::capacitor: -l wide is not a number} 0}

test capacitor-refuse-second-mim {the metal-4 MIM has no leaf} -constraints magic -body {
    refused -dev cap_mim_m3_2 -w 24 -l 24
} -result {1 {aegra::capacitor: -dev cap_mim_m3_2 is not a known capacitor (cap_mim_m3_1)} 0}

test capacitor-refuse-transistor {a transistor is not a capacitor} -constraints magic -body {
    refused -dev nfet_01v8 -w 24 -l 24
} -result {1 {aegra::capacitor: -dev nfet_01v8 is not a known capacitor (cap_mim_m3_1)} 0}

test capacitor-refuse-no-device {-dev is required} -constraints magic -body {
    refused -w 24 -l 24
} -result {1 {aegra::capacitor: -dev is required} 0}

test capacitor-refuse-no-units {a units count of zero} -constraints magic -body {
    refused -dev cap_mim_m3_1 -w 24 -l 24 -units 0
} -result {1 {aegra::capacitor: -units 0 must be an integer of at least 1} 0}

test capacitor-refuse-fraction {a units count that is not an integer} -constraints magic -body {
    refused -dev cap_mim_m3_1 -w 24 -l 24 -units 1.5
} -result {1 {aegra::capacitor: -units 1.5 must be an integer of at least 1} 0}

test capacitor-refuse-name {a name that starts with a digit} -constraints magic -body {
    refused -dev cap_mim_m3_1 -w 24 -l 24 -name 2mim
} -result {1 {aegra::capacitor: -name 2mim must start with a letter and hold only letters, digits and _} 0}

test capacitor-refuse-option {an unknown option} -constraints magic -body {
    lindex [refused -dev cap_mim_m3_1 -w 24 -l 24 -rows 2] 1
} -result {aegra::capacitor: unknown option -rows (options: -dev -w -l -units -name -dir)}

# BUILT ARRAYS
proc built {args} {
    set dir [file join [temporaryDirectory] capacitor_built]
    file delete -force $dir
    set pins [aegra::capacitor {*}$args -dir $dir]
    set text [read_text [file join $dir [lindex $pins 0].spice]]
    file delete -force $dir
    return [list $pins $text]
}

test capacitor-pins {top plate first, then bottom} -constraints magic -body {
    lindex [built -dev cap_mim_m3_1 -w 24 -l 24 -units 2 -name mim] 0
} -result {mim top bottom}

test capacitor-subcircuit {one kit device line for each unit} -constraints magic -body {
    lindex [built -dev cap_mim_m3_1 -w 24 -l 24 -units 2 -name mim] 1
} -result {* aegra::capacitor -dev cap_mim_m3_1 -w 24 -l 24 -units 2 -name mim
.subckt mim top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XC2 top bottom sky130_fd_pr__cap_mim_m3_1 w=24 l=24
.ends mim
}

test capacitor-widest {sides of exactly 30 um are accepted} -constraints magic -body {
    lindex [built -dev cap_mim_m3_1 -w 30 -l 30 -name widest] 1
} -result {* aegra::capacitor -dev cap_mim_m3_1 -w 30 -l 30 -units 1 -name widest
.subckt widest top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends widest
}

test capacitor-default-name {without -name the cell is numbered and named in the result} -constraints magic -body {
    set first [lindex [built -dev cap_mim_m3_1 -w 2 -l 2] 0 0]
    set second [lindex [built -dev cap_mim_m3_1 -w 2 -l 2] 0 0]
    list [regexp {^capacitor_[0-9]+$} $first] [expr {[string range $second 10 end] - [string range $first 10 end]}]
} -result {1 1}

# Abutted units of the smallest size are the closest that the plates come.
test capacitor-drc {three abutted 2 x 3 units are clean in Magic's full rules} -constraints magic -body {
    set dir [file join [temporaryDirectory] capacitor_drc]
    file delete -force $dir
    aegra::capacitor -dev cap_mim_m3_1 -w 2 -l 3 -units 3 -name small -dir $dir
    load small -silent
    select top cell
    set style [drc list style]
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    drc style $style
    file delete -force $dir
    set errors
} -result 0

# The flat netlist names the pins, so the order of each device's nodes shows.
test capacitor-extracted {Magic extracts each unit top first, with w along x} -constraints magic -body {
    set dir [file join [temporaryDirectory] capacitor_extract]
    file delete -force $dir
    aegra::capacitor -dev cap_mim_m3_1 -w 2 -l 3 -units 2 -name small -dir $dir
    set here [pwd]
    cd $dir
    try {
        load small -silent
        extract all
        ext2spice hierarchy off
        ext2spice -o small_flat.spice
        ext2spice hierarchy on
    } finally {
        cd $here
    }
    set text [read_text [file join $dir small_flat.spice]]
    file delete -force $dir
    regexp -all -inline -line {\S+ \S+ sky130_fd_pr__cap_mim_m3_1 .*$} $text
} -result {{top bottom sky130_fd_pr__cap_mim_m3_1 l=3 w=2} {top bottom sky130_fd_pr__cap_mim_m3_1 l=3 w=2}}

# BENCH
# The bench deck runs on the emitted subcircuit, with the kit's models at tt
# and one thread, in its own folder.
proc bench {units {include 1}} {
    global root
    set dir [file join [temporaryDirectory] capacitor_bench]
    file delete -force $dir
    aegra::capacitor -dev cap_mim_m3_1 -w 24 -l 24 -units $units -name mim -dir $dir
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa"
    close $channel
    set lines [split [read_text [file join $root designs prims benches mim.sp]] \n]
    set header [list [::sizing::library tt] ".temp 27" ".param vdd=1.8"]
    if {$include} {
        lappend header ".include mim.spice"
    }
    set deck [join [linsert $lines 1 {*}$header] \n]
    try {
        set log [::sizing::run $dir mim $deck]
    } finally {
        file delete -force $dir
    }
    return [lindex [dict get [::sizing::values $log cap_pf] cap_pf] 0]
}

# The continuous card gives C = ca (w + dw) (l + dw), with ca = 2.0 fF/um2 and
# dw = 0.15 um at tt. That is ca of area, ca dw / 2 = 0.15 fF/um of perimeter
# and ca dw^2 at the corners: 576 x 2 + 96 x 0.15 + 0.045 = 1166.445 fF a unit,
# so 2.33289 pF for two.
test capacitor-bench-hand {the two-unit array against the model card} -constraints {magic ngspice} -body {
    set cap [bench 2]
    expr {abs($cap / 2.33289 - 1) < 0.002 ? "pass" : "cap_pf $cap"}
} -result pass

test capacitor-bench-one-unit {one unit reads half of two} -constraints {magic ngspice} -body {
    set cap [bench 1]
    expr {abs($cap / 1.166445 - 1) < 0.002 ? "pass" : "cap_pf $cap"}
} -result pass

test capacitor-bench-no-cell {the bench without its cell fails the run} -constraints {magic ngspice} -body {
    bench 2 0
} -returnCodes error -result {sizing: ngspice failed on mim: child process exited abnormally}

rename refused {}
rename built {}
rename bench {}
rename read_text {}
cleanupTests
