package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root designs vref sizing solve.tcl]
set cases [file join $root tests cases]

# SHARED READERS
test solve-values-read {printed figures come back in order} -body {
    ::sizing::values "vref = 0.41\nnoise\nvref = 0.42\nx = 1.5e0\n" {vref x}
} -result {vref {0.41 0.42} x 1.5e0}

test solve-values-missing {a figure that was never printed is an error} -body {
    ::sizing::values "vref = 0.41\n" {vref x}
} -returnCodes error -result {sizing: the run printed no x}

test solve-values-garbled {a figure printed as text is an error} -body {
    ::sizing::values "vref = nan\n" {vref}
} -returnCodes error -result {sizing: vref is printed as nan, not a number}

test solve-values-infinite {an infinite figure is an error as well} -body {
    ::sizing::values "vref = -inf\n" {vref}
} -returnCodes error -result {sizing: vref is printed as -inf, not a number}

test solve-line-fit {a line through three points} -body {
    lmap value [::sizing::line {{0 1.0} {1 3.0} {2 5.0}}] {format %.6f $value}
} -result {1.000000 2.000000}

test solve-line-one-point {one point has no slope} -body {
    ::sizing::line {{0 1.0}}
} -returnCodes error -result {sizing: a line needs at least two points, not 1}

test solve-worst-greatest {the largest of unequal values, in both orders} -body {
    list [::sizing::worst {a 1.0 b 2.0}] [::sizing::worst {b 2.0 a 1.0}]
} -result {{b 2.0} {b 2.0}}

test solve-worst-least {the smallest of unequal values, in both orders} -body {
    list [::sizing::worst {a 1.0 b 2.0} least] [::sizing::worst {b 2.0 a 1.0} least]
} -result {{a 1.0} {a 1.0}}

# LOWEST CORNER
test solve-lowest {the corner of lowest VREF, in both orders} -body {
    list [::sizing::solve::lowest {tt {vref 0.40} sf {vref 0.30}}] \
        [::sizing::solve::lowest {sf {vref 0.30} tt {vref 0.40}}]
} -result {sf sf}

# WEIGHT
# VGS,N falls 1 mV/K and VSG,P 2.5 mV/K, so the weight is 2.5.
proc points {slope_n slope_p} {
    set points {}
    foreach temp {-40 27 125} {
        set g [expr {0.5 + $slope_n * ($temp - 27)}]
        set source_gate [expr {0.9 + $slope_p * ($temp - 27)}]
        set x [expr {2.5 * $g}]
        dict set points $temp [list g $g x $x vref [expr {$x - $source_gate}]]
    }
    return $points
}

test solve-weight {the weight is the ratio of the two slopes} -body {
    lmap value [::sizing::solve::weight [points -1e-3 -2.5e-3]] {format %.6g $value}
} -result {2.5 -0.001 -0.0025}

test solve-weight-rising {a VGS that rises with temperature is refused} -body {
    ::sizing::solve::weight [points 1e-3 -2.5e-3]
} -returnCodes error -result {solve: VGS,N slope 0.001 and VSG,P slope -0.0025 V/K must both fall with temperature}

# SEGMENTS
test solve-segments-even {with R2 even, R1 takes the nearest count} -body {
    list [::sizing::solve::segments 2.74 8] [::sizing::solve::segments 2.70 8]
} -result {14 14}

test solve-segments-odd {with R2 odd, R1 stays even so one count is odd} -body {
    ::sizing::solve::segments 2.75 5
} -result 8

# FIGURES
# VREF 0.400, 0.401 and 0.399 V: 2 mV over 165 K at 0.400 V is 30.3 ppm/C.
proc corner_points {x_cold vdsat} {
    dict create -40 [list vref 0.401 x $x_cold vdsat_5 $vdsat] 27 {vref 0.400 x 1.4 vdsat_5 -0.15} \
        125 {vref 0.399 x 1.3 vdsat_5 -0.15}
}

test solve-figures {box TC and headroom from the points} -body {
    set figures [::sizing::solve::figures [corner_points 1.5 -0.15] {vdd 1.8 headroom_extra 0.05}]
    lmap key {tc_ppm headroom headroom_needed headroom_margin} {format %.3f [dict get $figures $key]}
} -result {30.303 0.300 0.200 0.100}

test solve-figures-dead {a VREF at zero is an error, not a TC} -body {
    ::sizing::solve::figures {-40 {vref 0.0 x 0 vdsat_5 0} 27 {vref 0.0 x 0 vdsat_5 0}} {vdd 1.8 headroom_extra 0.05}
} -returnCodes error -result {solve: VREF is 0.000 V at 27 C}

# JUDGE
set limits {tc_ppm 150 headroom_extra 0.05 sigma 2.4e-3}

test solve-judge-holds {a point inside every limit} -body {
    ::sizing::solve::judge {tt {tc_ppm 150.0 headroom 0.3 headroom_margin 0.0}} 2.4e-3 $limits
} -result {}

test solve-judge-tc {a TC one step over is refused} -body {
    ::sizing::solve::judge {tt {tc_ppm 150.1 headroom 0.3 headroom_margin 0.0}} 2.0e-3 $limits
} -result {{tt: box TC 150.1 ppm/C is over 150}}

test solve-judge-headroom {a headroom one step short is refused} -body {
    ::sizing::solve::judge {fs {tc_ppm 20 headroom 0.249 headroom_margin -0.001}} 2.0e-3 $limits
} -result {{fs: m5 has 0.249 V at -40 C, 0.001 V short of VSD,sat + 0.05 V}}

test solve-judge-sigma {a spread just over the budget is refused} -body {
    ::sizing::solve::judge {tt {tc_ppm 20 headroom 0.3 headroom_margin 0.1}} 2.41e-3 $limits
} -result {{sigma of VREF 2.41 mV is over 2.40 mV}}

# SPREAD
# mp: 5.856 mV um / sqrt(10 x 2 x 10) = 0.414 mV. Ratio: 4.64 % / sqrt(0.69 x 50)
# = 0.790 % a segment, times sqrt(1/16 + 1/8) = 0.342 % on R1/R2, times
# V(g) x R1/R2 = 0.5 x 2 = 1.0 V gives 3.42 mV. m5: one 2/8 unit is
# 5.856 / 4 = 1.464 mV, against a reference of two units sqrt(1/2 + 1/6) of
# that, 1.195 mV, times 3.0 x 6 x 5 uS / 100 uS gives 1.076 mV.
test solve-spread-hand {the mp, ratio and m5 terms against the hand figures} -body {
    set design [dict create mn {w 8 l 4 units 16} mp {w 10 l 2 units 10} m3 {units 2} m5 {units 6} m6 {units 1} \
        pmos_unit {w 2 l 8} nmos_unit {w 2 l 4} segment {l 50 r2_segments 8}]
    dict set design bias {k 8 rb_segments 6 rb_length 55}
    set point {g 0.5 gm_n 1e-4 gm_p 2e-5 gm_5 5e-6 gm_6 5e-6 ib 5e-7 copy 5e-7}
    set terms [dict get [::sizing::solve::spread $point $design 3.0 16 8 0.05] terms]
    list [format %.3f [expr {[dict get $terms mp] * 1e3}]] [format %.2f [expr {[dict get $terms ratio] * 1e3}]] \
        [format %.3f [expr {[dict get $terms m5] * 1e3}]]
} -result {0.414 3.42 1.076}

# Hand: 325 ohm/sq x (55 + 0.247) um / 0.689 um = 26059.9 ohm of body, and
# 345.8312 ohm/sq / 0.8448 = 409.4 ohm of head, 26469.3 ohm in all. The kit
# reads 26429 ohm at 27 C in the continuous set, which is 30 C less 3 C of
# the body's coefficient.
test solve-high-po-hand {one res_high_po_0p69 segment of 55 um against the hand figure} -body {
    format %.1f [::sizing::solve::high_po_resistance 55]
} -result 26469.3

# FILES
test solve-read-missing {a missing law is an error that names its script} -body {
    ::sizing::solve::read_dict [file join $cases no_such.dict] "bias law"
} -returnCodes error -match glob -result {solve: bias law */no_such.dict is missing; run its script first}

test solve-read-garbled {a law that is not a dict is an error} -body {
    ::sizing::solve::read_dict [file join $cases sizing_garbled.dict] "bias law"
} -returnCodes error -match glob -result {solve: bias law */sizing_garbled.dict is not a dict}

test solve-dead-law {a law with no current is refused} -body {
    ::sizing::solve::currents {temps {-40 27} ib {0 5e-7} copy {0 5e-7}} {m5 {units 6} m6 {units 1}}
} -returnCodes error -result {solve: the bias law carries no current at -40 C}

cleanupTests
