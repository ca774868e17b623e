package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require aegra
testConstraint magic [llength [info commands cellname]]

set cases [file join [file dirname [file normalize [info script]]] cases]

# Builds a pair from slot rows that aegra::pair may refuse, then checks it.
proc tiled {name rows groups args} {
    set dir [file join [temporaryDirectory] centroid_$name]
    file delete -force $dir
    file mkdir $dir
    set grid {}
    foreach row $rows {
        lappend grid [concat T [split $row ""] T]
    }
    ::aegra::pair::tile $name $dir nfet_01v8 4 2 $grid test
    set result [aegra::centroid $name -dir $dir -groups $groups]
    file delete -force $dir
    return $result
}

proc verdict {result} {
    return [dict get $result verdict]
}

# COMPARE
test centroid-compare-inside {0.009 um apart in x passes} -body {
    ::aegra::check::compare {da {1.000 2.000 2} db {1.009 2.000 2}} 0.01
} -result {}

test centroid-compare-past-x {0.011 um apart in x fails, A left of B} -body {
    ::aegra::check::compare {da {1.000 2.000 2} db {1.011 2.000 2}} 0.01
} -result {{centroid of da at (1.000, 2.000) and of db at (1.011, 2.000) differ by 0.011 um in x}}

test centroid-compare-past-x-reversed {0.011 um apart in x fails, A right of B} -body {
    ::aegra::check::compare {da {1.011 2.000 2} db {1.000 2.000 2}} 0.01
} -result {{centroid of da at (1.011, 2.000) and of db at (1.000, 2.000) differ by 0.011 um in x}}

test centroid-compare-past-y {0.011 um apart in y fails, in both orders} -body {
    list [llength [::aegra::check::compare {da {1.000 2.011 2} db {1.000 2.000 2}} 0.01]] \
        [llength [::aegra::check::compare {db {1.000 2.000 2} da {1.000 2.011 2}} 0.01]]
} -result {1 1}

test centroid-compare-three-groups {the odd one out of three is named} -body {
    ::aegra::check::compare {in {5.000 0.860 1} out1 {5.000 0.860 4} out2 {5.020 0.860 4}} 0.01
} -result {{centroid of in at (5.000, 0.860) and of out2 at (5.020, 0.860) differ by 0.020 um in x} {centroid of out1 at (5.000, 0.860) and of out2 at (5.020, 0.860) differ by 0.020 um in x}}

# EXTRACTION FILE
# The three cases are the header and device lines of Magic's extraction of a
# one-row ABBA nfet 4/2 pair, cut down; the garbled one loses its drain fields
# on line 10 and the other its scale line.
# 0.005 um a unit: da at 679 and 2437, db at 1265 and 1851, so both at 1558 (7.790 um).
test centroid-read-hand {centroids of a written extraction against the hand figures} -body {
    set devices [::aegra::check::read_ext [file join $cases centroid_abba.ext]]
    ::aegra::check::judge $devices {da db} 0.01
} -result {verdict pass centroids {da {7.790 0.860 2} db {7.790 0.860 2}} problems {}}

test centroid-read-missing {a missing extraction is an error} -body {
    ::aegra::check::read_ext [file join $cases no_such.ext]
} -returnCodes error -match glob -result {centroid: extraction file */no_such.ext is missing}

test centroid-read-garbled {a device line cut short is an error} -body {
    ::aegra::check::read_ext [file join $cases centroid_garbled.ext]
} -returnCodes error -result {centroid: line 10 of centroid_garbled.ext: device sky130_fd_pr__nfet_01v8 has 5 terminal fields, not a gate and two diffusion terminals of three each}

test centroid-read-no-scale {an extraction without its scale line is an error} -body {
    ::aegra::check::read_ext [file join $cases centroid_no_scale.ext]
} -returnCodes error -result {centroid: line 7 of centroid_no_scale.ext: device before the scale line}

test centroid-group-empty {a declared group with no device fails} -body {
    set devices [::aegra::check::read_ext [file join $cases centroid_abba.ext]]
    dict get [::aegra::check::judge $devices {da dc} 0.01] problems
} -result {{no device belongs to dc}}

test centroid-read-chain-garbled {a resistor line without its second end is an error} -body {
    ::aegra::check::read_ext [file join $cases chain_garbled.ext]
} -returnCodes error -result {centroid: line 7 of chain_garbled.ext: device sky130_fd_pr__res_xhigh_po_0p69 has 6 terminal fields, not a body and two ends of three each}

# CHAINS
# R1 runs R1_a, R1_1, R1_b through segments at x 1 and 5; R2 is one segment at x 3.
test centroid-chain-groups {segments join the group of their series chain} -body {
    set devices {
        {res 1.0 2.0 chain {R1_a R1_1}}
        {res 3.0 2.0 chain {R2_a R2_b}}
        {res 5.0 2.0 chain {R1_1 R1_b}}
        {res 7.0 2.0 chain {b b}}
    }
    ::aegra::check::judge $devices {R1_a R2_a} 0.01
} -result {verdict pass centroids {R1_a {3.000 2.000 2} R2_a {3.000 2.000 1}} problems {}}

test centroid-chain-short {a link shorted to the other resistor is named} -body {
    set devices {
        {res 1.0 2.0 chain {R1_a R1_1}}
        {res 3.0 2.0 chain {R2_a R1_1}}
        {res 5.0 2.0 chain {R1_1 R1_b}}
    }
    dict get [::aegra::check::judge $devices {R1_a R2_a} 0.01] problems
} -result {{device at (1.000, 2.000) joins R1_a and R2_a} {device at (3.000, 2.000) joins R1_a and R2_a} {device at (5.000, 2.000) joins R1_a and R2_a} {no device belongs to R1_a} {no device belongs to R2_a}}

# LAYOUTS
# nfet 4/2 tiles are 2.930 um wide and Magic places each device at the lower
# left of its gate, 0.465 um into the tile and 0.860 um up. In T A A B B T, A sits
# in slots 1 and 2 and B in 3 and 4: A at 1.5 x 2.930 + 0.465 = 4.860,
# B at 3.5 x 2.930 + 0.465 = 10.720.
test centroid-one-row-hand {one-row AABB against the hand figures} -constraints magic -body {
    tiled aabb {AABB} {da db}
} -result {verdict fail centroids {da {4.860 0.860 2} db {10.720 0.860 2}} problems {{centroid of da at (4.860, 0.860) and of db at (10.720, 0.860) differ by 5.860 um in x}}}

test centroid-one-row-reversed {one-row BBAA fails, B left of A, groups in either order} -constraints magic -body {
    list [verdict [tiled bbaa {BBAA} {da db}]] [verdict [tiled bbaa {BBAA} {db da}]]
} -result {fail fail}

test centroid-abba-passes {one-row ABBA passes, groups in either order} -constraints magic -body {
    list [verdict [tiled abba {ABBA} {da db}]] [verdict [tiled abba {ABBA} {db da}]]
} -result {pass pass}

test centroid-mirrored-rows {AABB over BBAA passes} -constraints magic -body {
    verdict [tiled mirrored {AABB BBAA} {da db}]
} -result pass

test centroid-repeated-rows {AABB over AABB fails} -constraints magic -body {
    verdict [tiled repeated {AABB AABB} {da db}]
} -result fail

test centroid-wrong-net {an A unit whose drain is wired to db is caught} -constraints magic -body {
    set dir [file join [temporaryDirectory] centroid_wrong]
    file delete -force $dir
    file mkdir $dir
    set frame [::aegra::leaf::mos_frame nfet_01v8 4 2]
    set unit [::aegra::leaf::cell unit nfet_01v8 4 2 $dir]
    set slot_map [dict create \
        T [list [::aegra::leaf::cell tap nfet_01v8 4 2 $dir] {"" b ""}] \
        A [list $unit {s ga da}] B [list $unit {s gb db}] X [list $unit {s ga db}]]
    ::aegra::array::build wrong $dir $frame {{T A B B X T}} $slot_map {ga gb da db s b} {ga gb da db s b} {da db}
    dict get [aegra::centroid wrong -dir $dir] centroids
} -cleanup {
    file delete -force $dir
} -result {da {3.395 0.860 1} db {9.255 0.860 3}}

test centroid-declared-groups {without -groups the generator's declaration is read} -constraints magic -body {
    set dir [file join [temporaryDirectory] centroid_declared]
    file delete -force $dir
    aegra::pair -dev pfet_01v8 -w 1 -l 0.5 -pattern ABBA -rows 2 -name declared -dir $dir
    set result [aegra::centroid declared -dir $dir]
    list [dict get $result verdict] [dict keys [dict get $result centroids]]
} -cleanup {
    file delete -force $dir
} -result {pass {da db}}

# The reader takes transistors and resistor segments only, so a MIM array is
# refused, and the refusal still clears the scratch copy.
test centroid-capacitor-refused {a MIM unit is an error, and no scratch folder is left} -constraints magic -body {
    set dir [file join [temporaryDirectory] centroid_mim]
    file delete -force $dir
    aegra::capacitor -dev cap_mim_m3_1 -w 4 -l 4 -units 2 -name mim_pair -dir $dir
    set code [catch {aegra::centroid mim_pair -dir $dir -groups {top bottom}} message]
    list $code [string match {*cap_mim_m3_1 is of kind csubckt*} $message] [glob -nocomplain -directory $dir aegra_check_*]
} -cleanup {
    file delete -force $dir
} -result {1 1 {}}

test centroid-no-cell {a cell that is not there is an error} -constraints magic -body {
    set dir [file join [temporaryDirectory] centroid_none]
    file mkdir $dir
    aegra::centroid absent -dir $dir
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {check: no cell absent in */centroid_none}

cleanupTests
