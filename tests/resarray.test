package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require aegra
testConstraint magic [llength [info commands cellname]]

proc centred {row letter} {
    set centre [expr {([llength $row] - 1) / 2.0}]
    lassign [::aegra::place::centroid [list $row] $letter] x
    return [expr {abs($x - $centre) < 1e-9}]
}

# INTERLEAVING
test resarray-interleave-seven-four {R1 7 and R2 4, R1 odd in the centre} -body {
    ::aegra::place::ratio {7 4} 2 {R1 R2}
} -result {{T D D A B A B A A A B A B A D D T}}

test resarray-interleave-two-three {counts 2 and 3 of the example call, R2 odd in the centre} -body {
    ::aegra::place::ratio {2 3} 2 {R1 R2}
} -result {{T D D B A B A B D D T}}

test resarray-interleave-centred {every count that tiles puts both resistors on the centre} -body {
    set off {}
    foreach counts {{7 4} {2 3} {2 2} {1 4} {4 4} {3 6} {5 8} {1 2 2}} {
        set row [lindex [::aegra::place::ratio $counts 2] 0]
        foreach letter [::aegra::place::letters [llength $counts]] {
            if {![centred $row $letter]} {
                lappend off "$counts $letter"
            }
        }
    }
    set off
} -result {}

test resarray-interleave-two-odd {two odd counts are refused, named by resistor} -body {
    ::aegra::place::ratio {3 5} 2 {R1 R2}
} -returnCodes error -result {groups R1 and R2 have odd counts, and only one can take the centre of a row}

test resarray-side-by-side {without interleaving the resistors stand in order} -body {
    ::aegra::place::side_by_side {2 3} 1
} -result {{T D A A B B B D T}}

# MIRRORED ROWS
test resarray-mirrored-two {each resistor's units together, the upper row reversed} -body {
    ::aegra::place::mirrored {4 2} 2 1 {R1 R2}
} -result {{T D A A B D T} {T D B A A D T}}

test resarray-mirrored-four-rows {rows pair from the outside in} -body {
    ::aegra::place::mirrored {4 4} 4 0
} -result {{T A B T} {T A B T} {T B A T} {T B A T}}

test resarray-mirrored-centred {the ladder's eight segments of eight all sit on the centre} -body {
    set rows [::aegra::place::mirrored [lrepeat 8 8] 2 1]
    set centre [expr {([llength [lindex $rows 0]] - 1) / 2.0}]
    set off {}
    foreach letter [::aegra::place::letters 8] {
        lassign [::aegra::place::centroid $rows $letter] x y
        if {abs($x - $centre) > 1e-9 || abs($y - 0.5) > 1e-9} {
            lappend off $letter
        }
    }
    set off
} -result {}

test resarray-mirrored-odd-rows {three rows cannot pair} -body {
    ::aegra::place::mirrored {3 3} 3 1
} -returnCodes error -result {3 rows cannot be mirrored in pairs}

test resarray-mirrored-uneven {a count that the rows do not share evenly is refused by name} -body {
    ::aegra::place::mirrored {4 3 6 5} 2 1 {R1 R2 R3 R4}
} -returnCodes error -result {groups R2 and R4 have counts that 2 rows do not share evenly}

# CHAIN
test resarray-chain-nets {segments join left to right, from NAME_a to NAME_b} -body {
    ::aegra::resarray::chain [::aegra::place::ratio {2 3} 1] {R1 2 R2 3}
} -result {{{T D B1 A1 B2 A2 B3 D T}} {B1 {R2_a {} R2_1} A1 {R1_a {} R1_1} B2 {R2_1 {} R2_2} A2 {R1_1 {} R1_b} B3 {R2_2 {} R2_b}}}

test resarray-chain-rows {a chain runs on from the lower row into the upper one} -body {
    ::aegra::resarray::chain [::aegra::place::mirrored {4 2} 2 0] {R1 4 R2 2}
} -result {{{T A1 A2 B1 T} {T B2 A3 A4 T}} {A1 {R1_a {} R1_1} A2 {R1_1 {} R1_2} B1 {R2_a {} R2_1} B2 {R2_1 {} R2_b} A3 {R1_2 {} R1_3} A4 {R1_3 {} R1_b}}}

test resarray-chain-single {a one-segment resistor runs from NAME_a to NAME_b} -body {
    lindex [::aegra::resarray::chain {{T A T}} {R 1}] 1
} -result {A1 {R_a {} R_b}}

# REFUSALS
proc refused {args} {
    set dir [file join [temporaryDirectory] resarray_refused]
    file delete -force $dir
    set code [catch {aegra::resarray {*}$args -dir $dir} message]
    list $code $message [file exists $dir]
}

test resarray-refuse-two-odd {the command names -units and both resistors} -constraints magic -body {
    refused -dev res_xhigh_po_0p69 -units {R1 3 R2 5} -interdigitate
} -result {1 {aegra::resarray: -units {R1 3 R2 5} does not tile: groups R1 and R2 have odd counts, and only one can take the centre of a row} 0}

test resarray-refuse-device {a made-up kit device} -constraints magic -body {
    refused -dev res_nokit -units {R1 2 R2 2}
} -result {1 {aegra::resarray: -dev res_nokit is not a known resistor (res_xhigh_po_0p69)} 0}

test resarray-refuse-transistor {a transistor is not a resistor} -constraints magic -body {
    refused -dev nfet_01v8 -units {R1 2 R2 2}
} -result {1 {aegra::resarray: -dev nfet_01v8 is not a known resistor (res_xhigh_po_0p69)} 0}

test resarray-refuse-odd-list {units must come in pairs} -constraints magic -body {
    refused -dev res_xhigh_po_0p69 -units {R1 2 R2}
} -result {1 {aegra::resarray: -units {R1 2 R2} must list NAME COUNT pairs} 0}

test resarray-refuse-count {a count of zero} -constraints magic -body {
    refused -dev res_xhigh_po_0p69 -units {R1 0 R2 2}
} -result {1 {aegra::resarray: -units {R1 0 R2 2}: count 0 of R1 must be a positive integer} 0}

test resarray-refuse-twice {a resistor named twice} -constraints magic -body {
    refused -dev res_xhigh_po_0p69 -units {R1 2 R1 4}
} -result {1 {aegra::resarray: -units {R1 2 R1 4} names R1 twice} 0}

test resarray-refuse-body-name {b is the body pin} -constraints magic -body {
    refused -dev res_xhigh_po_0p69 -units {R1 2 b 4}
} -result {1 {aegra::resarray: -units {R1 2 b 4}: b is the body pin and cannot name a resistor} 0}

test resarray-refuse-short {a segment below the kit's minimum length} -constraints magic -body {
    refused -dev res_xhigh_po_0p69 -l 0.4 -units {R1 2 R2 2}
} -result {1 {aegra::resarray: -l 0.4 is below the kit's minimum of 0.5 um} 0}

test resarray-refuse-body {the kit's shortest segment leaves a body that Magic's width rule refuses} -constraints magic -body {
    refused -dev res_xhigh_po_0p69 -l 0.5 -units {R1 2 R2 2}
} -result {1 {aegra::resarray: -l 0.5 um of res_xhigh_po_0p69 draws a 0.34 um body, shorter than the 0.35 um minimum width that Magic checks along it} 0}

test resarray-refuse-rows-uneven {an odd count in two rows names -units, the rows and the resistor} -constraints magic -body {
    refused -dev res_xhigh_po_0p69 -l 2 -units {s1 3 s2 4} -rows 2
} -result {1 {aegra::resarray: -units {s1 3 s2 4} does not tile in 2 rows: group s1 has a count that 2 rows do not share evenly} 0}

test resarray-refuse-rows-zero {no rows} -constraints magic -body {
    refused -dev res_xhigh_po_0p69 -l 2 -units {s1 2 s2 2} -rows 0
} -result {1 {aegra::resarray: -rows 0 must be an integer of at least 1} 0}

test resarray-refuse-option {an unknown option} -constraints magic -body {
    lindex [refused -dev res_xhigh_po_0p69 -units {R1 2 R2 2} -columns 2] 1
} -result {aegra::resarray: unknown option -columns (options: -dev -l -units -interdigitate -rows -dummies -name -dir)}

# BUILT ARRAYS
proc built {args} {
    set dir [file join [temporaryDirectory] resarray_built]
    file delete -force $dir
    set pins [aegra::resarray {*}$args -dir $dir]
    set channel [open [file join $dir [lindex $pins 0].spice]]
    set text [read $channel]
    close $channel
    file delete -force $dir
    return [list $pins $text]
}

test resarray-pins {pins are both ends of each resistor, then the body} -constraints magic -body {
    lindex [built -dev res_xhigh_po_0p69 -l 2 -units {R1 2 R2 3} -interdigitate -dummies 1 -name two_three] 0
} -result {two_three R1_a R1_b R2_a R2_b b}

test resarray-subcircuit {segments in slot order, dummies on the body} -constraints magic -body {
    lindex [built -dev res_xhigh_po_0p69 -l 2 -units {R1 2 R2 3} -interdigitate -dummies 1 -name two_three] 1
} -result {* aegra::resarray -dev res_xhigh_po_0p69 -l 2 -units {R1 2 R2 3} -interdigitate -dummies 1 -name two_three
.subckt two_three R1_a R1_b R2_a R2_b b
XR1 b b b sky130_fd_pr__res_xhigh_po_0p69 l=2
XR2 R2_a R2_1 b sky130_fd_pr__res_xhigh_po_0p69 l=2
XR3 R1_a R1_1 b sky130_fd_pr__res_xhigh_po_0p69 l=2
XR4 R2_1 R2_2 b sky130_fd_pr__res_xhigh_po_0p69 l=2
XR5 R1_1 R1_b b sky130_fd_pr__res_xhigh_po_0p69 l=2
XR6 R2_2 R2_b b sky130_fd_pr__res_xhigh_po_0p69 l=2
XR7 b b b sky130_fd_pr__res_xhigh_po_0p69 l=2
.ends two_three
}

test resarray-subcircuit-rows {two rows: the call names them, and the segments follow row by row} -constraints magic -body {
    lindex [built -dev res_xhigh_po_0p69 -l 2 -units {R1 2 R2 2} -rows 2 -dummies 0 -name two_rows] 1
} -result {* aegra::resarray -dev res_xhigh_po_0p69 -l 2 -units {R1 2 R2 2} -rows 2 -dummies 0 -name two_rows
.subckt two_rows R1_a R1_b R2_a R2_b b
XR1 R1_a R1_1 b sky130_fd_pr__res_xhigh_po_0p69 l=2
XR2 R2_a R2_1 b sky130_fd_pr__res_xhigh_po_0p69 l=2
XR3 R2_1 R2_b b sky130_fd_pr__res_xhigh_po_0p69 l=2
XR4 R1_1 R1_b b sky130_fd_pr__res_xhigh_po_0p69 l=2
.ends two_rows
}

test resarray-default-name {without -name the cell is numbered and named in the result} -constraints magic -body {
    set first [lindex [built -dev res_xhigh_po_0p69 -l 2 -units {R1 1 R2 2}] 0 0]
    set second [lindex [built -dev res_xhigh_po_0p69 -l 2 -units {R1 1 R2 2}] 0 0]
    list [regexp {^resarray_[0-9]+$} $first] [expr {[string range $second 9 end] - [string range $first 9 end]}]
} -result {1 1}

test resarray-centroid {an interleaved array passes the centroid check by resistor chain} -constraints magic -body {
    set dir [file join [temporaryDirectory] resarray_centroid]
    file delete -force $dir
    aegra::resarray -dev res_xhigh_po_0p69 -l 2 -units {R1 7 R2 4} -interdigitate -dummies 1 -name seven_four -dir $dir
    set result [aegra::centroid seven_four -dir $dir]
    file delete -force $dir
    list [dict get $result verdict] [dict keys [dict get $result centroids]] \
        [lmap point [dict values [dict get $result centroids]] {lindex $point 2}]
} -result {pass {R1_a R2_a} {7 4}}

test resarray-rows-centroid {three resistors in two mirrored rows pass the centroid check} -constraints magic -body {
    set dir [file join [temporaryDirectory] resarray_rows]
    file delete -force $dir
    aegra::resarray -dev res_xhigh_po_0p69 -l 2 -units {R1 2 R2 4 R3 2} -rows 2 -name three_rows -dir $dir
    set result [aegra::centroid three_rows -dir $dir]
    file delete -force $dir
    list [dict get $result verdict] [dict keys [dict get $result centroids]] \
        [lmap point [dict values [dict get $result centroids]] {lindex $point 2}]
} -result {pass {R1_a R2_a R3_a} {2 4 2}}

# Before packing, every link had its own full-width track and this cell was
# 116.36 um high.
test resarray-divider-height {the reference's divider packs under 75 um high} -constraints magic -body {
    set dir [file join [temporaryDirectory] resarray_divider]
    file delete -force $dir
    aegra::resarray -dev res_xhigh_po_0p69 -l 60 -units {R1 59 R2 40} -interdigitate -dummies 2 -name divider -dir $dir
    load divider -silent
    select top cell
    lassign [box values] x1 y1 x2 y2
    file delete -force $dir
    format "%.2f x %.2f" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]
} -result {135.45 x 68.36}

test resarray-side-by-side-centroid {side by side, the centroids part} -constraints magic -body {
    set dir [file join [temporaryDirectory] resarray_apart]
    file delete -force $dir
    aegra::resarray -dev res_xhigh_po_0p69 -l 2 -units {R1 2 R2 2} -dummies 1 -name apart -dir $dir
    set result [aegra::centroid apart -dir $dir -groups {R1_a R2_a}]
    file delete -force $dir
    dict get $result verdict
} -result fail

cleanupTests
