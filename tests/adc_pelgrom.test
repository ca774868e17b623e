package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root designs adc pelgrom.tcl]
set cases [file join $root tests cases]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

set case_parameters [dict create \
    nfet_01v8 {3.356e-03 {(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}} \
    pfet_01v8 {5.856e-03 1}]

# The three groups of the estimate, fixed here so that the hand figures do
# not follow the design's table
set case_groups {
    in_a       pfet 8    1    4 {pa vin tail vdd}
    load_a     nfet 0.42 16   2 {pa pa vss vss}
    latch_in_a nfet 2    0.5  2 {drain_a pa latch_tail vss}
}

# COEFFICIENTS
test pelgrom-coefficient {the nfet and pfet threshold coefficients are read} -body {
    lmap device {nfet_01v8 pfet_01v8} {
        ::pelgrom::coefficient [file join $cases pelgrom_global.spice] $device
    }
} -result {3.356e-03 5.856e-03}

test pelgrom-coefficient-missing-file {a missing parameter file is an error} -body {
    ::pelgrom::coefficient [file join $cases no_such_global.spice] nfet_01v8
} -returnCodes error -match glob -result {pelgrom: no parameter file at *no_such_global.spice}

test pelgrom-coefficient-absent {a device the file does not name is an error} -body {
    ::pelgrom::coefficient [file join $cases pelgrom_global.spice] nfet_01v8_lvt
} -returnCodes error -result {pelgrom: pelgrom_global.spice has no sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt}

test pelgrom-coefficient-garbled {a coefficient that is no number is an error} -body {
    ::pelgrom::coefficient [file join $cases pelgrom_garbled.spice] nfet_01v8
} -returnCodes error -result {pelgrom: sw_mm_vth0_sky130_fd_pr__nfet_01v8 is three, not a number}

test pelgrom-coefficient-kit {the installed kit gives the coefficients of the pair's notes} -body {
    lmap device {nfet_01v8 pfet_01v8} {
        expr {[::pelgrom::coefficient [file join [::pelgrom::models] models_global.spice] $device] * 1e3}
    }
} -result {3.356 5.856}

# GEOMETRY FACTORS
test pelgrom-factor-nfet {the nfet draw sits in swx_vth, so the delvto factor applies} -body {
    ::pelgrom::factor [file join $cases pelgrom_fet.spice] nfet_01v8
} -result {(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}

test pelgrom-factor-pfet {the pfet draw is added to delvto on its own, so no factor applies} -body {
    ::pelgrom::factor [file join $cases pelgrom_fet.spice] pfet_01v8
} -result 1

test pelgrom-factor-no-draw {a device without a threshold draw is an error} -body {
    ::pelgrom::factor [file join $cases pelgrom_fet.spice] nfet_03v3_nvt
} -returnCodes error -result {pelgrom: sky130_fd_pr__nfet_03v3_nvt draws no threshold mismatch that this script reads}

test pelgrom-factor-no-device {a device the file lacks is an error} -body {
    ::pelgrom::factor [file join $cases pelgrom_fet.spice] pfet_01v8_hvt
} -returnCodes error -result {pelgrom: pelgrom_fet.spice has no subcircuit sky130_fd_pr__pfet_01v8_hvt}

test pelgrom-factor-missing-file {a missing model file is an error} -body {
    ::pelgrom::factor [file join $cases no_such_fet.spice] nfet_01v8
} -returnCodes error -match glob -result {pelgrom: no model file at *no_such_fet.spice}

test pelgrom-factor-kit {the installed kit's nfet factor is the one of the case} -body {
    ::pelgrom::factor [file join [::pelgrom::models] models_fet.spice] nfet_01v8
} -result {(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}

# SIGMA
# Hand: an nfet of 2/0.5 has the factor (0.064/0.5 + 0.992)(0.245/2 + 0.965)
# (0.056/1 + 0.999) = 1.120 x 1.0875 x 1.055 = 1.28499, so its threshold
# sigma is 3.356 mV um x 1.28499 / sqrt(1 um2) = 4.312 mV.
test pelgrom-unit-hand {one 2/0.5 nfet unit} -body {
    format %.3f [expr {[::pelgrom::unit 3.356e-3 [lindex [dict get $case_parameters nfet_01v8] 1] 2 0.5] * 1e3}]
} -result 4.312

# Hand: four 8/1 pfet units a side give 5.856 / sqrt(8) x sqrt(2/4) = 1.464 mV.
test pelgrom-pair-hand {the cmp_in pair, four 8/1 units a side} -body {
    format %.3f [expr {[::pelgrom::pair 5.856e-3 1 8 1 4] * 1e3}]
} -result 1.464

test pelgrom-pair-one-unit {a side of one unit passes and none is refused} -body {
    ::pelgrom::pair 5.856e-3 1 8 1 1
    ::pelgrom::pair 5.856e-3 1 8 1 0
} -returnCodes error -result {pelgrom: a side of 0 units}

test pelgrom-unit-no-area {a unit of no width is refused} -body {
    ::pelgrom::unit 5.856e-3 1 0 1
} -returnCodes error -result {pelgrom: a unit of 0 by 1 um has no area}

# ESTIMATE
# Hand, with a gm ratio of 0.5 and a gain of 2: the pair 1.464 mV; the loads,
# two 0.42/16 nfet units a side with the factor 0.996 x 1.54833 x 1.00733 =
# 1.55345, 3.356 x 1.55345 / sqrt(6.72) = 2.011 mV, times 0.5 is 1.006 mV; the
# latch 4.312 / 2 = 2.156 mV; in all sqrt(1.464^2 + 1.006^2 + 2.156^2) =
# 2.794 mV.
test pelgrom-estimate-hand {the three terms at the input and their sum} -body {
    set result [::pelgrom::estimate $case_parameters $case_groups 0.5 2]
    set figures [lmap name {pair loads latch} {dict get $result $name input}]
    lmap value [list {*}$figures [dict get $result total]] {format %.3f [expr {$value * 1e3}]}
} -result {1.464 1.006 2.156 2.794}

test pelgrom-estimate-no-gain {a gain of 0 is refused} -body {
    ::pelgrom::estimate $case_parameters $case_groups 0.5 0
} -returnCodes error -result {pelgrom: gain 0 and gm ratio 0.5 must both be positive}

test pelgrom-estimate-negative-ratio {a negative gm ratio is refused} -body {
    ::pelgrom::estimate $case_parameters $case_groups -0.5 2
} -returnCodes error -result {pelgrom: gain 2 and gm ratio -0.5 must both be positive}

test pelgrom-estimate-missing-group {a table without the latch pair is an error} -body {
    ::pelgrom::estimate $case_parameters [lrange $case_groups 0 11] 0.5 2
} -returnCodes error -result {cmp: no group latch_in_a}

# OPERATING POINT
# The gain measured with a 2 mV step and the gm ratio of the same point are
# two readings of one figure, gm(pair) / gm(loads); they agree within 10%.
test pelgrom-bias-gain {the gain and the gm ratio agree at tt, 27 C} -constraints ngspice -body {
    set bias [::pelgrom::bias [file join [temporaryDirectory] pelgrom_bias]]
    set product [expr {[dict get $bias gain] * [dict get $bias gm_load] / [dict get $bias gm_pair]}]
    expr {abs($product - 1) < 0.10}
} -cleanup {
    file delete -force [file join [temporaryDirectory] pelgrom_bias]
} -result 1

cleanupTests
