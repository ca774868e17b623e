package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root designs adc layout.tcl]

set table $::cmp::groups

# SIZES
test cmp-layout-size {both sides of the input pair give one size} -body {
    ::cmp_layout::size $table {in_a in_b}
} -result {pfet_01v8 8 1}

test cmp-layout-size-length {two lengths in one cell are refused} -body {
    ::cmp_layout::size {a nfet 1 0.15 1 {d g s vss} b nfet 1 0.16 1 {e g s vss}} {a b}
} -returnCodes error -result {cmp_layout: b has l 0.16 and a has l 0.15, in one cell}

test cmp-layout-size-kind {an nfet and a pfet in one cell are refused, in either order} -body {
    set groups {a nfet 1 0.15 1 {d g s vss} b pfet 1 0.15 1 {e g s vdd}}
    list [catch {::cmp_layout::size $groups {a b}} first] $first \
        [catch {::cmp_layout::size $groups {b a}} second] $second
} -result {1 {cmp_layout: b has kind pfet and a has kind nfet, in one cell} 1 {cmp_layout: a has kind nfet and b has kind pfet, in one cell}}

# DEVICE GROUPS
test cmp-layout-groups {the loads become two groups of two on vss} -body {
    ::cmp_layout::device_groups $table {load_a load_b}
} -result {{load_a {pa pa vss} 2 load_b {pb pb vss} 2} vss}

test cmp-layout-groups-bulk {two bulks in one cell are refused} -body {
    ::cmp_layout::device_groups {a nfet 1 1 1 {d g s vss} b nfet 1 1 1 {e g s sub}} {a b}
} -returnCodes error -result {cmp_layout: the groups a b have bulks vss sub, in one cell}

# PAIRS
test cmp-layout-pair {the input pair's pins on the comparator's nets} -body {
    ::cmp_layout::pair_nets $table in_a in_b ABBA 2
} -result {ga vin gb vtap da pa db pb s tail b vdd}

test cmp-layout-pair-count {four units a side need two ABBA rows; one row is refused} -body {
    ::cmp_layout::pair_nets $table in_a in_b ABBA 1
} -returnCodes error -result {cmp_layout: in_a has 4 units and the pattern ABBA in 1 rows gives 2}

test cmp-layout-pair-source {sides on two sources are refused} -body {
    ::cmp_layout::pair_nets {a nfet 1 1 2 {d g s vss} b nfet 1 1 2 {e h t vss}} a b ABBA 1
} -returnCodes error -result {cmp_layout: a and b do not share source and bulk}

# CALLS
test cmp-layout-calls {every group of the table is in exactly one cell} -body {
    dict keys [::cmp_layout::parse_calls $table $::cmp_layout::calls]
} -result {cmp_in preamp_tail loads latch_in cross_n cross_p logic_p logic_n}

test cmp-layout-calls-missing {a group in no cell is refused} -body {
    ::cmp_layout::parse_calls $table [dict remove $::cmp_layout::calls preamp_tail]
} -returnCodes error -result {cmp_layout: group tail is in no cell}

test cmp-layout-calls-twice {a group in two cells is refused} -body {
    ::cmp_layout::parse_calls $table [dict merge $::cmp_layout::calls {extra {devices tail}}]
} -returnCodes error -result {cmp_layout: group tail is in preamp_tail and extra}

test cmp-layout-calls-unknown {a group that the table lacks is refused} -body {
    ::cmp_layout::parse_calls $table {cell {devices nothing}}
} -returnCodes error -result {cmp: no group nothing}

test cmp-layout-calls-pair {a pair of three groups is refused} -body {
    ::cmp_layout::parse_calls $table {cell {pair in_a in_b tail -pattern ABBA -rows 2}}
} -returnCodes error -result {cmp_layout: the pair cell has groups {in_a in_b tail}, not two}

test cmp-layout-logic {the logic cells hold 13 pfet and 11 nfet units of 1/0.15, both inverters among them} -body {
    set calls [::cmp_layout::parse_calls $table $::cmp_layout::calls]
    lmap cell {logic_p logic_n} {
        set names [lindex [dict get $calls $cell] 1]
        set units 0
        foreach {name nets group_units} [lindex [::cmp_layout::device_groups $table $names] 0] {
            incr units $group_units
        }
        list [::cmp_layout::size $table $names] $units [lsearch -all -inline $names inverter_*]
    }
} -result {{{pfet_01v8 1 0.15} 13 {inverter_a_p inverter_b_p}} {{nfet_01v8 1 0.15} 11 {inverter_a_n inverter_b_n}}}

# NETS
test cmp-layout-outside {nets of two cells, ports and probes leave their cells; a net of one cell stays} -body {
    ::cmp_layout::outside_nets {one {a x b y c inner} two {a x d z}} {z}
} -result {z x}

test cmp-layout-column {a column's nets that leave their cells, sorted} -body {
    ::cmp_layout::column_nets {one {a x b y c inner} two {a x d z}} {one two} {z x y}
} -result {x y z}

cleanupTests
