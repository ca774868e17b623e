package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require aegra
testConstraint magic [llength [info commands cellname]]
testConstraint signoff [expr {[auto_execok signoff] ne ""}]

# Each refused call must leave its folder unwritten.
proc refused {arguments} {
    set dir [file join [temporaryDirectory] refused]
    file delete -force $dir
    set code [catch {aegra::devices -dir $dir {*}$arguments} message]
    if {[file exists $dir]} {
        return "wrote $dir"
    }
    return [list $code $message]
}

# Every group's centroid against the array centre, and every row's length.
proc off_centre {rows count} {
    set off {}
    set length [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength $row] != $length} {
            lappend off "row {$row} is not $length slots long"
        }
    }
    set centre_x [expr {($length - 1) / 2.0}]
    set centre_y [expr {([llength $rows] - 1) / 2.0}]
    foreach letter [::aegra::place::letters $count] {
        lassign [::aegra::place::centroid $rows $letter] x y
        if {abs($x - $centre_x) > 1e-9 || abs($y - $centre_y) > 1e-9} {
            lappend off "$letter at ($x, $y)"
        }
    }
    return $off
}

proc spice_text {dir name} {
    set channel [open [file join $dir $name.spice]]
    set text [read $channel]
    close $channel
    return $text
}

# The bias of the reference: four groups on nbias, m1 on its own source s1, and
# the cascodes mc1 and mc2 on ncas above d1 and d2.
set bias {m2 {d2 nbias vss} 2 m1 {d1 nbias s1} 16 m6 {vref nbias vss} 2 ms1 {su nbias vss} 4 mc1 {pbias ncas d1} 2 mc2 {nbias ncas d2} 2}
set stack {
    ms2_1 {n1 vss vdd} 1 ms2_2 {n2 vss n1} 1 ms2_3 {n3 vss n2} 1 ms2_4 {n4 vss n3} 1
    ms2_5 {n5 vss n4} 1 ms2_6 {n6 vss n5} 1 ms2_7 {n7 vss n6} 1 ms2_8 {su vss n7} 1
}
set good {-dev nfet_01v8 -w 1 -l 0.5}

# SHARES
test devices-share-one-group {two units to a pair, then two to the emptier middle} -body {
    ::aegra::place::share {4} 3
} -result {{1 2}}

test devices-share-larger-first {6 then 2 in three rows} -body {
    ::aegra::place::share {6 2} 3
} -result {{2 2} {1 0}}

test devices-share-larger-second {2 then 6 in three rows} -body {
    ::aegra::place::share {2 6} 3
} -result {{1 0} {2 2}}

# 5: one unit to the middle, then two and two to the pair (the middle holds one);
# 2: the middle, which holds one against the pair's two.
test devices-share-odd {an odd unit goes to the middle row} -body {
    ::aegra::place::share {5 2} 3
} -result {{2 1} {0 2}}

test devices-share-pairs {an even number of rows has no middle row} -body {
    ::aegra::place::share {16 2} 4
} -result {{4 4} {1 0}}

# CENTROID ROWS
test devices-place-bias {the bias in two rows, the second the first reversed} -body {
    ::aegra::place::devices {2 16 2 4 2 2} 2 1
} -result {{T D B B E B B A C F G B B E B B D T} {T D B B E B B G F C A B B E B B D T}}

test devices-place-one-row {one row is the ratio row of a mirror} -body {
    list [::aegra::place::devices {1 4} 1 1] [::aegra::place::ratio {1 4} 1]
} -result {{{T D B B A B B D T}} {{T D B B A B B D T}}}

test devices-place-centre-dummy {a middle row one short takes a dummy in its centre} -body {
    ::aegra::place::devices {2 2} 3 0
} -result {{T A D T} {T B B T} {T D A T}}

test devices-place-pair-longer {pair rows longer than the middle by one leave it a centre dummy} -body {
    ::aegra::place::devices {6 2} 3 0
} -result {{T A B A T} {T A D A T} {T A B A T}}

test devices-place-widened {an odd group in the centre widens every row instead} -body {
    ::aegra::place::devices {1 2 2} 3 0
} -result {{T B C D T} {T D A D T} {T D C B T}}

test devices-place-every-centroid {every set of counts that tiles puts every group on the centre} -body {
    set off {}
    foreach {counts rows} {
        {2 16 2 4 2 2} 1 {2 16 2 4 2 2} 2 {2 16 2 4 2 2} 3 {2 16 2 4 2 2} 4 {2 16 2 4 2 2} 5
        {1 4} 1 {1 4} 3 {1 4} 5 {4 1} 3 {2 2} 2 {2 2} 3 {2 2} 4 {3} 3 {4} 3 {4} 4
        {5 2 2} 3 {2 2 5} 3 {2 2 2} 5 {16 2} 4 {2 16} 4 {6 2} 3 {2 6} 3 {1 8} 7 {12 4 2} 6
    } {
        foreach problem [off_centre [::aegra::place::devices $counts $rows 1] [llength $counts]] {
            lappend off "$counts in $rows rows: $problem"
        }
    }
    set off
} -result {}

test devices-place-odd-in-even-rows {one odd count in two rows is refused and named} -body {
    ::aegra::place::devices {2 3} 2 1 {m1 m2}
} -returnCodes error -result {group m2 has an odd count, and in 2 rows each unit needs a partner in the mirrored row}

test devices-place-odd-in-even-rows-first {the odd group first} -body {
    ::aegra::place::devices {3 2} 2 1 {m1 m2}
} -returnCodes error -result {group m1 has an odd count, and in 2 rows each unit needs a partner in the mirrored row}

test devices-place-two-odd-in-even-rows {both odd groups are named} -body {
    ::aegra::place::devices {1 3 2} 4 1 {m1 m2 m3}
} -returnCodes error -result {groups m1 and m2 have odd counts, and in 4 rows each unit needs a partner in the mirrored row}

test devices-place-one-odd-in-three-rows {just inside the limit, one odd group takes the centre} -body {
    off_centre [::aegra::place::devices {3 2} 3 1] 2
} -result {}

test devices-place-two-odd-in-three-rows {just past it, two odd groups} -body {
    ::aegra::place::devices {3 1 2} 3 1 {m1 m2 m3}
} -returnCodes error -result {groups m1 and m2 have odd counts, and only one can take the centre of the middle row}

test devices-place-three-odd-in-one-row {three odd groups, named in order} -body {
    ::aegra::place::devices {1 3 5} 1 1 {ma mb mc}
} -returnCodes error -result {groups ma, mb and mc have odd counts, and only one can take the centre of the middle row}

test devices-place-rows-filled {as many units as rows} -body {
    ::aegra::place::devices {3} 3 0
} -result {{T A T} {T A T} {T A T}}

test devices-place-rows-past {one row more than the units} -body {
    ::aegra::place::devices {2} 3 0
} -returnCodes error -result {2 units cannot fill 3 rows}

test devices-place-one-unit-past {the singular} -body {
    ::aegra::place::devices {1} 2 0
} -returnCodes error -result {1 unit cannot fill 2 rows}

# ORDERED ROWS
test devices-order-one-row {one row is the groups side by side} -body {
    list [::aegra::place::in_order {2 3} 1 1] [::aegra::place::side_by_side {2 3} 1]
} -result {{{T D A A B B B D T}} {{T D A A B B B D T}}}

test devices-order-folded {eight units in three rows, the last ending in a dummy} -body {
    ::aegra::place::in_order {1 1 1 1 1 1 1 1} 3 0
} -result {{T A B C T} {T E F G T} {T H J D T}}

test devices-order-even {eight units in two rows} -body {
    ::aegra::place::in_order {1 1 1 1 1 1 1 1} 2 1
} -result {{T D A B C E D T} {T D F G H J D T}}

test devices-order-rows-past {} -body {
    ::aegra::place::in_order {1 1} 3 0
} -returnCodes error -result {2 units cannot fill 3 rows}

# PINS AND MATCHED NETS
test devices-pins {distinct nets in order of first appearance, then the body} -body {
    ::aegra::devices::pins $bias
} -result {d2 nbias vss d1 s1 vref su pbias ncas b}

test devices-matched-bias {the cascodes stacked on d1 and d2 are left out} -body {
    ::aegra::devices::matched $bias
} -result {d2 d1 vref su}

test devices-matched-cascodes-first {the same groups with the cascodes listed first} -body {
    ::aegra::devices::matched {mc1 {pbias ncas d1} 2 mc2 {nbias ncas d2} 2 m2 {d2 nbias vss} 2 m1 {d1 nbias s1} 16}
} -result {d2 d1}

test devices-matched-shared-drain {two groups on one drain are one group} -body {
    ::aegra::devices::matched {ma {d1 g s1} 2 mb {d1 g s2} 2 mc {d2 g s1} 2}
} -result {d1 d2}

test devices-matched-stack {in a series stack only the bottom drain is free} -body {
    ::aegra::devices::matched $stack
} -result n1

test devices-matched-stacked-drain {a drain that a cascode also drives is left out} -body {
    ::aegra::devices::matched {m1 {d1 g vss} 2 m2 {d2 g vss} 2 mc {d2 c d1} 2}
} -result d1

test devices-matched-diode {a device whose drain is its own source is not stacked} -body {
    ::aegra::devices::matched {ma {d1 g d1} 2 mb {d2 g vss} 2}
} -result {d1 d2}

# CALLS
test devices-returns-pins {name first, then the pins in port order} -constraints magic -body {
    set dir [file join [temporaryDirectory] devices_pins]
    file delete -force $dir
    set pins [aegra::devices -dev nfet_01v8 -w 2 -l 8 -rows 2 -groups $bias -name bias_nmos -dir $dir]
    list $pins [lsort [glob -tails -directory $dir *]]
} -cleanup {
    file delete -force $dir
} -result {{bias_nmos d2 nbias vss d1 s1 vref su pbias ncas b} {aegra_nfet_01v8_dummy_w2_l8.mag aegra_nfet_01v8_tap_w2_l8.mag aegra_nfet_01v8_unit_w2_l8.mag bias_nmos.mag bias_nmos.spice}}

test devices-subcircuit-centroid {one line for each unit, the odd group in the centre} -constraints magic -body {
    set dir [file join [temporaryDirectory] devices_spice]
    file delete -force $dir
    aegra::devices {*}$good -dummies 0 -groups {ma {da g s} 1 mb {db g s} 2} -name small -dir $dir
    spice_text $dir small
} -cleanup {
    file delete -force $dir
} -result {* aegra::devices -dev nfet_01v8 -w 1 -l 0.5 -groups {ma {da g s} 1 mb {db g s} 2} -rows 1 -dummies 0 -match centroid -name small
.subckt small da g s db b
XM1 db g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM2 da g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM3 db g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends small
}

test devices-subcircuit-one-line {groups spread over several lines give a one-line comment} -constraints magic -body {
    set dir [file join [temporaryDirectory] devices_lines]
    file delete -force $dir
    aegra::devices {*}$good -dummies 0 -groups {
        ma {da g s} 1
        mb {db g s} 2
    } -name lines -dir $dir
    join [lrange [split [spice_text $dir lines] \n] 0 1] \n
} -cleanup {
    file delete -force $dir
} -result {* aegra::devices -dev nfet_01v8 -w 1 -l 0.5 -groups {ma {da g s} 1 mb {db g s} 2} -rows 1 -dummies 0 -match centroid -name lines
.subckt lines da g s db b}

test devices-subcircuit-in-order {a stack keeps its order, dummies at the ends} -constraints magic -body {
    set dir [file join [temporaryDirectory] devices_order]
    file delete -force $dir
    aegra::devices -dev pfet_01v8 -w 0.42 -l 1 -match none -groups {top {n1 en vdd} 1 bottom {out en n1} 1} -name two -dir $dir
    spice_text $dir two
} -cleanup {
    file delete -force $dir
} -result {* aegra::devices -dev pfet_01v8 -w 0.42 -l 1 -groups {top {n1 en vdd} 1 bottom {out en n1} 1} -rows 1 -dummies 1 -match none -name two
.subckt two n1 en vdd out b
XM1 b b b b sky130_fd_pr__pfet_01v8 w=0.42 l=1
XM2 n1 en vdd b sky130_fd_pr__pfet_01v8 w=0.42 l=1
XM3 out en n1 b sky130_fd_pr__pfet_01v8 w=0.42 l=1
XM4 b b b b sky130_fd_pr__pfet_01v8 w=0.42 l=1
.ends two
}

test devices-declared {the bias declares the drains of its uncascoded groups} -constraints magic -body {
    set dir [file join [temporaryDirectory] devices_declared]
    file delete -force $dir
    aegra::devices -dev nfet_01v8 -w 2 -l 8 -rows 2 -groups $bias -name declared -dir $dir
    load declared -silent
    property aegra_matched
} -cleanup {
    file delete -force $dir
} -result {d2 d1 vref su}

test devices-default-name {without -name the cell is named after the command} -constraints magic -body {
    set dir [file join [temporaryDirectory] devices_default]
    file delete -force $dir
    set first [lindex [aegra::devices {*}$good -groups {ma {d g s} 2} -dir $dir] 0]
    set second [lindex [aegra::devices {*}$good -groups {ma {d g s} 2} -dir $dir] 0]
    expr {[regexp {^devices_[0-9]+$} $first] && $first ne $second}
} -cleanup {
    file delete -force $dir
} -result 1

# CENTROIDS OF DRAWN CELLS
proc drawn_centroid {rows} {
    set dir [file join [temporaryDirectory] devices_rows$rows]
    file delete -force $dir
    aegra::devices -dev nfet_01v8 -w 2 -l 8 -rows $rows -groups $::bias -name bias_rows$rows -dir $dir
    set result [aegra::centroid bias_rows$rows -dir $dir]
    file delete -force $dir
    return [list [dict get $result verdict] [dict get $result problems]]
}

test devices-centroid-two-rows {the extracted bias in two rows} -constraints magic -body {
    drawn_centroid 2
} -result {pass {}}

test devices-centroid-three-rows {three rows, the middle one symmetric by itself} -constraints magic -body {
    drawn_centroid 3
} -result {pass {}}

test devices-centroid-four-rows {two pairs of rows} -constraints magic -body {
    drawn_centroid 4
} -result {pass {}}

# The tap column is a full tile, so a row of four L = 16 units is eight tiles with
# its dummies and six without.
test devices-folded-width {the stack folded into two rows is narrower than the divider} -constraints magic -body {
    set dir [file join [temporaryDirectory] devices_folded]
    file delete -force $dir
    set widths {}
    foreach rows {1 2} {
        aegra::devices -dev pfet_01v8 -w 0.42 -l 16 -match none -rows $rows -dummies 0 \
            -groups $stack -name stack_rows$rows -dir $dir
        load stack_rows$rows -silent
        select top cell
        set old_units [lindex [units] 0]
        units microns
        lassign [box values] x1 y1 x2 y2
        units $old_units
        lappend widths [expr {$x2 - $x1 > 135}]
    }
    set widths
} -cleanup {
    file delete -force $dir
} -result {1 0}

# WHOLE CHECK
# aegra::check and signoff write under the working folder, so the check runs
# from this run's own folder.
proc checked {cell dir} {
    set here [pwd]
    cd [temporaryDirectory]
    try {
        set result [aegra::check $cell -dir $dir]
    } finally {
        cd $here
    }
    return [list [dict get $result verdict] [lmap item [dict get $result items] {lrange $item 0 1}]]
}

test devices-check-bias {the bias passes every check} -constraints {magic signoff} -body {
    set dir [file join [temporaryDirectory] devices_bias]
    file delete -force $dir
    aegra::devices -dev nfet_01v8 -w 2 -l 8 -rows 2 -groups $bias -name bias_nmos -dir $dir
    checked bias_nmos $dir
} -cleanup {
    file delete -force $dir
} -result {pass {{centroid pass} {ring none} {well pass} {drc pass} {lvs pass}}}

test devices-check-stack {the start-up stack matches nothing and passes the rest} -constraints {magic signoff} -body {
    set dir [file join [temporaryDirectory] devices_stack]
    file delete -force $dir
    aegra::devices -dev pfet_01v8 -w 0.42 -l 16 -match none -rows 2 -dummies 0 \
        -groups $stack -name startup_stack -dir $dir
    checked startup_stack $dir
} -cleanup {
    file delete -force $dir
} -result {pass {{centroid none} {ring none} {well pass} {drc pass} {lvs pass}}}

# REFUSED ARGUMENTS
test devices-groups-missing {} -constraints magic -body {
    refused $good
} -result {1 {aegra::devices: -groups {} must list NAME {DRAIN GATE SOURCE} COUNT triples}}

test devices-groups-not-triples {a count left off the second group} -constraints magic -body {
    refused [concat $good {-groups {ma {d g s} 2 mb {d g s}}}]
} -result {1 {aegra::devices: -groups {ma {d g s} 2 mb {d g s}} must list NAME {DRAIN GATE SOURCE} COUNT triples}}

test devices-groups-garbled {not a list} -constraints magic -body {
    set value "ma \{d g s 2"
    set result [refused [concat $good [list -groups $value]]]
    expr {$result eq [list 1 "aegra::devices: -groups {$value} must list NAME {DRAIN GATE SOURCE} COUNT triples"]}
} -result 1

test devices-two-nets {a group without its source} -constraints magic -body {
    refused [concat $good {-groups {ma {d g} 2}}]
} -result {1 {aegra::devices: -groups: group ma has nets {d g}, not three (drain, gate and source)}}

test devices-four-nets {a group with a body net as well} -constraints magic -body {
    refused [concat $good {-groups {ma {d g s b} 2}}]
} -result {1 {aegra::devices: -groups: group ma has nets {d g s b}, not three (drain, gate and source)}}

test devices-count-zero {just past the limit} -constraints magic -body {
    refused [concat $good {-groups {ma {d g s} 2 mb {e g s} 0}}]
} -result {1 {aegra::devices: -groups: count 0 of group mb must be a positive integer}}

test devices-count-garbled {} -constraints magic -body {
    refused [concat $good {-groups {ma {d g s} two}}]
} -result {1 {aegra::devices: -groups: count two of group ma must be a positive integer}}

test devices-count-fraction {} -constraints magic -body {
    refused [concat $good {-groups {ma {d g s} 1.5}}]
} -result {1 {aegra::devices: -groups: count 1.5 of group ma must be a positive integer}}

test devices-net-not-word {} -constraints magic -body {
    refused [concat $good {-groups {ma {d+1 g s} 2}}]
} -result {1 {aegra::devices: -groups: net d+1 of group ma must start with a letter and hold only letters, digits and _}}

test devices-net-leading-digit {} -constraints magic -body {
    refused [concat $good {-groups {ma {d g 1s} 2}}]
} -result {1 {aegra::devices: -groups: net 1s of group ma must start with a letter and hold only letters, digits and _}}

test devices-net-body {b is the body pin} -constraints magic -body {
    refused [concat $good {-groups {ma {d g b} 2}}]
} -result {1 {aegra::devices: -groups: b is the body pin and cannot be a net of group ma}}

test devices-group-name-not-word {} -constraints magic -body {
    refused [concat $good {-groups {m.a {d g s} 2}}]
} -result {1 {aegra::devices: -groups: group name m.a must start with a letter and hold only letters, digits and _}}

test devices-group-twice {} -constraints magic -body {
    refused [concat $good {-groups {ma {d g s} 2 ma {e g s} 2}}]
} -result {1 {aegra::devices: -groups names ma twice}}

proc many {count} {
    set groups {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend groups m$index [list d$index g s] 2
    }
    return $groups
}

test devices-groups-at-limit {21 groups are accepted} -constraints magic -body {
    dict get [::aegra::options::devices [concat $good [list -groups [many 21]]]] name
} -match glob -result devices_*

test devices-groups-past-limit {22 groups are one too many} -constraints magic -body {
    refused [concat $good [list -groups [many 22]]]
} -result {1 {aegra::devices: -groups holds 22 groups, and at most 21 groups can be placed}}

test devices-match-unknown {} -constraints magic -body {
    refused [concat $good {-groups {ma {d g s} 2} -match common}]
} -result {1 {aegra::devices: -match common must be centroid or none}}

test devices-match-value-missing {} -constraints magic -body {
    refused [concat $good {-groups {ma {d g s} 2} -match}]
} -result {1 {aegra::devices: option -match needs a value}}

test devices-odd-in-two-rows {the odd group is named} -constraints magic -body {
    refused [concat $good {-rows 2 -groups {ma {da g s} 2 mb {db g s} 3}}]
} -result {1 {aegra::devices: -groups cannot share the centre with -rows 2: group mb has an odd count, and in 2 rows each unit needs a partner in the mirrored row}}

test devices-two-odd-in-one-row {both odd groups are named} -constraints magic -body {
    refused [concat $good {-groups {ma {da g s} 1 mb {db g s} 3}}]
} -result {1 {aegra::devices: -groups cannot share the centre with -rows 1: groups ma and mb have odd counts, and only one can take the centre of the middle row}}

test devices-two-odd-in-order {the same counts in order are placed} -constraints magic -body {
    dict get [::aegra::options::devices [concat $good {-match none -groups {ma {da g s} 1 mb {db g s} 3}}]] match
} -result none

test devices-rows-zero {just past the limit} -constraints magic -body {
    refused [concat $good {-rows 0 -groups {ma {d g s} 2}}]
} -result {1 {aegra::devices: -rows 0 must be an integer of at least 1}}

test devices-rows-past-units {one row more than the units} -constraints magic -body {
    refused [concat $good {-rows 3 -match none -groups {ma {d g s} 1 mb {e g d} 1}}]
} -result {1 {aegra::devices: -rows 3 is more than the 2 units of -groups can fill}}

test devices-rows-as-units {as many rows as units} -constraints magic -body {
    dict get [::aegra::options::devices [concat $good {-rows 2 -match none -groups {ma {d g s} 1 mb {e g d} 1}}]] rows
} -result 2

test devices-dummies-negative {} -constraints magic -body {
    refused [concat $good {-groups {ma {d g s} 2} -dummies -1}]
} -result {1 {aegra::devices: -dummies -1 must be an integer of at least 0}}

test devices-width-below-minimum {just past the limit} -constraints magic -body {
    refused {-dev nfet_01v8 -w 0.415 -l 1 -groups {ma {d g s} 2}}
} -result {1 {aegra::devices: -w 0.415 is below the kit's minimum of 0.42 um}}

test devices-unknown-device {} -constraints magic -body {
    refused {-dev nfet_05v0 -w 1 -l 1 -groups {ma {d g s} 2}}
} -result {1 {aegra::devices: -dev nfet_05v0 is not a known device (nfet_01v8 or pfet_01v8)}}

test devices-bad-name {} -constraints magic -body {
    refused [concat $good {-groups {ma {d g s} 2} -name 2nd}]
} -result {1 {aegra::devices: -name 2nd must start with a letter and hold only letters, digits and _}}

test devices-unknown-option {} -constraints magic -body {
    refused [concat $good {-groups {ma {d g s} 2} -ratio {1 4}}]
} -result {1 {aegra::devices: unknown option -ratio (options: -dev -w -l -groups -rows -dummies -match -name -dir)}}

test devices-wrong-technology {a technology other than sky130A, by the made-up name nokit} -constraints magic -setup {
    rename ::aegra::options::technology ::aegra::options::technology_kit
    proc ::aegra::options::technology {} {return nokit}
} -body {
    refused [concat $good {-groups {ma {d g s} 2}}]
} -cleanup {
    rename ::aegra::options::technology {}
    rename ::aegra::options::technology_kit ::aegra::options::technology
} -result {1 {aegra::devices: technology nokit is not sky130A}}

cleanupTests
