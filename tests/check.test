package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require aegra
testConstraint magic [llength [info commands cellname]]
testConstraint signoff [expr {[auto_execok signoff] ne ""}]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc layout {args} {
    return [list 0.005 [dict create {*}$args]]
}

# A ring of four bars around the inner box {10 10 90 90}, in units of 0.005 um.
set bottom {0 0 100 5}
set top {0 95 100 100}
set left {0 5 5 95}
set right {95 5 100 95}
set inner {10 10 90 90}

# RING CLOSURE
test check-ring-closed {four bars around the box pass} -body {
    ::aegra::check::ring_closure [layout psubdiff [list $bottom $top $left $right]] ptap $inner
} -result {}

test check-ring-one-gap {the top bar cut from 40 to 60 is open there} -body {
    ::aegra::check::ring_closure [layout psubdiff [list $bottom {0 95 40 100} {60 95 100 100} $left $right]] ptap $inner
} -result {{the ptap ring is open: the outside reaches the inner cell through (0.200, 0.475)-(0.300, 0.500)}}

test check-ring-gap-left {a gap in the left bar is found as well} -body {
    ::aegra::check::ring_closure [layout psubdiff [list $bottom $top {0 5 5 40} {0 60 5 95} $right]] ptap $inner
} -result {{the ptap ring is open: the outside reaches the inner cell through (0.000, 0.200)-(0.025, 0.300)}}

test check-ring-two-gaps {two gaps leave two pieces} -body {
    ::aegra::check::ring_closure [layout psubdiff [list {0 0 40 5} {60 0 100 5} {0 95 40 100} {60 95 100 100} $left $right]] ptap $inner
} -result {{the ptap ring is in 2 pieces} {the ptap ring is open: the outside reaches the inner cell through (0.200, 0.000)-(0.300, 0.500)}}

test check-ring-contacts {contacts count as tap} -body {
    ::aegra::check::ring_closure [layout psubdiff [list $bottom {0 95 40 100} {60 95 100 100} $left $right] \
        psubdiffcont {{40 95 60 100}}] ptap $inner
} -result {}

test check-ring-wrong-kind {an ntap ring does not close a ptap check} -body {
    ::aegra::check::ring_closure [layout nsubdiff [list $bottom $top $left $right]] ptap $inner
} -result {{no ptap lies outside the inner cell (0.050, 0.050)-(0.450, 0.450)}}

# Without the top bar the outline ends at y 95, and the flood crosses it between
# the side bars, from x 5 to 95 and y 90 (the inner box) to 95.
test check-ring-inside-ignored {tap inside the inner box is the array's own} -body {
    ::aegra::check::ring_closure [layout psubdiff [list $bottom $left $right {20 20 80 30}]] ptap $inner
} -result {{the ptap ring is open: the outside reaches the inner cell through (0.025, 0.450)-(0.475, 0.475)}}

test check-ring-elsewhere {a closed ring beside the cell leaves it outside} -body {
    set shifted [lmap bar [list $bottom $top $left $right] {
        lassign $bar x1 y1 x2 y2
        list [expr {$x1 + 200}] $y1 [expr {$x2 + 200}] $y2
    }]
    llength [::aegra::check::ring_closure [layout psubdiff $shifted] ptap $inner]
} -result 1

# WELL TIE
test check-well-tied {a pfet well with an ntap passes} -body {
    ::aegra::check::well_ties [layout nwell {{0 0 100 100}} pmos {{10 10 20 20}} nsubdiff {{60 60 80 80}}]
} -result {}

test check-well-untied {a pfet well without an ntap fails} -body {
    ::aegra::check::well_ties [layout nwell {{0 0 100 100}} pmos {{10 10 20 20}}]
} -result {{n-well at (0.000, 0.000)-(0.500, 0.500) holds a pfet and touches no ntap}}

test check-well-tap-elsewhere {an ntap in another well does not tie this one} -body {
    ::aegra::check::well_ties [layout nwell {{0 0 100 100} {200 0 300 100}} pmos {{10 10 20 20}} \
        nsubdiff {{220 20 240 40}}]
} -result {{n-well at (0.000, 0.000)-(0.500, 0.500) holds a pfet and touches no ntap}}

test check-well-tap-elsewhere-swapped {the same wells in the other order} -body {
    ::aegra::check::well_ties [layout nwell {{200 0 300 100} {0 0 100 100}} pmos {{210 10 220 20}} \
        nsubdiff {{20 20 40 40}}]
} -result {{n-well at (1.000, 0.000)-(1.500, 0.500) holds a pfet and touches no ntap}}

test check-well-joined {two abutting well pieces are one well} -body {
    ::aegra::check::well_ties [layout nwell {{0 0 100 100} {100 0 200 100}} pmos {{10 10 20 20}} \
        nsubdiffcont {{150 20 170 40}}]
} -result {}

test check-well-corner {wells touching only at a corner are two wells} -body {
    llength [::aegra::check::well_ties [layout nwell {{0 0 100 100} {100 100 200 200}} \
        pmos {{10 10 20 20}} nsubdiff {{150 150 170 170}}]]
} -result 1

test check-well-standard-cell {a standard cell's pfet in an untied well fails} -body {
    ::aegra::check::well_ties [layout nwell {{0 0 100 100}} scpmoshvt {{10 10 20 20}}]
} -result {{n-well at (0.000, 0.000)-(0.500, 0.500) holds a pfet and touches no ntap}}

test check-well-empty {a well with no pfet needs no tie} -body {
    ::aegra::check::well_ties [layout nwell {{0 0 100 100}}]
} -result {}

# LAYOUT FILE
test check-mag-read {a written layout reads back in units} -body {
    ::aegra::check::read_mag [file join $cases well_tied.mag]
} -result {0.005 {nwell {{0 0 300 200}} pdiff {{60 80 100 120} {120 80 160 120}} pmos {{100 80 120 120}} poly {{100 54 120 80} {100 120 120 146}} nsubdiff {{220 40 260 160}}}}

test check-mag-missing {a missing layout is an error} -body {
    ::aegra::check::read_mag [file join $cases no_such.mag]
} -returnCodes error -match glob -result {check: layout file */no_such.mag is missing}

test check-mag-garbled {a rectangle cut short is an error} -body {
    ::aegra::check::read_mag [file join $cases layout_garbled.mag]
} -returnCodes error -result {check: line 6 of layout_garbled.mag: cannot read the rectangle}

test check-mag-no-layer {a rectangle before any layer is an error} -body {
    ::aegra::check::read_mag [file join $cases layout_no_layer.mag]
} -returnCodes error -result {check: line 5 of layout_no_layer.mag: rectangle before any layer}

test check-mag-not-magic {another file is not read as a layout} -body {
    ::aegra::check::read_mag [file join $cases spacing_error.spice]
} -returnCodes error -result {check: spacing_error.spice is not a Magic layout}

# Copies of the cases, so the scratch copy is never written into tests/cases.
proc scratch {args} {
    set dir [file join [temporaryDirectory] check_cases]
    file delete -force $dir
    file mkdir $dir
    foreach name $args {
        file copy [file join $::cases $name] $dir
    }
    return $dir
}

test check-well-layout {the drawn pfet fails untied and passes tied} -constraints magic -body {
    set dir [scratch well_untied.mag well_tied.mag]
    list [::aegra::check::well_ties [::aegra::check::flat well_untied $dir save]] \
        [::aegra::check::well_ties [::aegra::check::flat well_tied $dir save]]
} -result {{{n-well at (0.000, 0.000)-(1.500, 1.000) holds a pfet and touches no ntap}} {}}

# SIGNOFF REPORT
# report_no_lvs.json is a drc-only report cut from a signoff run of a clean cell.
test check-report-no-lvs {a report without the lvs item fails that item} -body {
    ::aegra::check::signoff_items [file join $cases report_no_lvs.json] check_clean
} -result {{drc pass {no violation}} {lvs fail {report.json holds no lvs item for check_clean}}}

test check-report-other-cell {items of another cell are not this cell's} -body {
    ::aegra::check::signoff_items [file join $cases report_no_lvs.json] cmp_in
} -result {{drc fail {report.json holds no drc item for cmp_in}} {lvs fail {report.json holds no lvs item for cmp_in}}}

test check-report-missing {a missing report is an error} -body {
    ::aegra::check::signoff_items [file join $cases no_such.json] check_clean
} -returnCodes error -match glob -result {check: signoff wrote no report */no_such.json}

test check-report-garbled {a report cut short is an error} -body {
    ::aegra::check::signoff_items [file join $cases report_garbled.json] check_clean
} -returnCodes error -match glob -result {check: cannot read */report_garbled.json: *}

# WHOLE CHECK
# aegra::check and signoff write under the working folder, so the check runs
# from this run's own folder.
proc check_here {cell dir} {
    set here [pwd]
    cd [temporaryDirectory]
    try {
        return [aegra::check $cell -dir $dir]
    } finally {
        cd $here
    }
}

test check-clean-cell {a fresh pair passes every check} -constraints {magic signoff} -body {
    set dir [file join [temporaryDirectory] check_clean]
    file delete -force $dir
    aegra::pair -dev nfet_01v8 -w 1 -l 0.5 -pattern AB -rows 2 -name check_clean -dir $dir
    set result [check_here check_clean $dir]
    list [dict get $result verdict] [lmap item [dict get $result items] {lrange $item 0 1}]
} -result {pass {{centroid pass} {ring none} {well pass} {drc pass} {lvs pass}}}

test check-one-group {one declared group is too few to compare} -constraints {magic signoff} -body {
    set dir [file join [temporaryDirectory] check_one]
    file delete -force $dir
    aegra::devices -dev nfet_01v8 -w 1 -l 0.5 -groups {ma {da g s} 2} -name check_one -dir $dir
    set result [check_here check_one $dir]
    lindex [dict get $result items] 0
} -result {centroid none {check_one declares fewer than two matched groups}}

test check-spacing-error {a drawn metal-1 spacing error fails drc} -constraints {magic signoff} -body {
    set dir [scratch spacing_error.mag spacing_error.spice]
    set result [check_here spacing_error $dir]
    list [dict get $result verdict] [lmap item [dict get $result items] {lrange $item 0 1}]
} -result {fail {{centroid none} {ring none} {well pass} {drc fail} {lvs pass}}}

cleanupTests
