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

# ENCODER
set cases [file join $root tests cases]
set cells_lef [::encoder_layout::read_lef [file join $cases encoder_cells.lef]]
set inv [::encoder_layout::macro $cells_lef kit__inv]
set kit_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]

proc access_list {access} {
    list [dict get $access layer] [dict get $access pad] [dict get $access mcon]
}

# KIT LEF
test encoder-lef {sizes, pin shapes and obstructions of each macro} -body {
    list [dict keys $cells_lef] [dict get $inv size] [dict get $inv pins A] [dict get $inv obstructions]
} -result {{kit__inv kit__tap} {1.380 2.720} {{li1 0.085 0.995 0.455 1.325}} {{li1 0.000 -0.085 1.380 0.085} {met1 0.600 1.600 1.300 1.740}}}

test encoder-lef-missing {a missing LEF is refused} -body {
    ::encoder_layout::read_lef [file join $cases nowhere.lef]
} -returnCodes error -match glob -result {encoder_layout: no LEF at */nowhere.lef}

test encoder-lef-rectangle {a rectangle of three numbers is refused} -body {
    ::encoder_layout::parse_lef "MACRO x\n SIZE 1 BY 2 ;\n OBS\n  LAYER met1 ;\n  RECT 0 0 1 ;\n END\nEND x"
} -returnCodes error -result {encoder_layout: garbled rectangle in x: RECT 0 0 1 ;}

test encoder-lef-size {a size without BY is refused} -body {
    ::encoder_layout::parse_lef "MACRO x\n SIZE 1 2 ;\nEND x"
} -returnCodes error -result {encoder_layout: garbled size of x: SIZE 1 2 ;}

test encoder-lef-open {a LEF that ends inside a macro is refused} -body {
    ::encoder_layout::parse_lef "MACRO x\n SIZE 1 BY 2 ;\n"
} -returnCodes error -result {encoder_layout: the LEF ends inside x}

test encoder-lef-no-size {a macro without a size is refused where it is used} -body {
    ::encoder_layout::macro [::encoder_layout::parse_lef "MACRO x\nEND x"] x
} -returnCodes error -result {encoder_layout: the LEF gives no size for x}

test encoder-lef-no-macro {a cell that the LEF lacks is refused} -body {
    ::encoder_layout::macro $cells_lef kit__nand
} -returnCodes error -result {encoder_layout: the LEF has no macro kit__nand}

# PIN ACCESS
test encoder-access-metal {a metal-1 pin takes a pad along its metal} -body {
    access_list [::encoder_layout::pin_access $inv inv Y {0.95 1.19}]
} -result {met1 {0.790 1.060 1.110 1.320} {}}

test encoder-access-local {a local-interconnect pin takes an mcon under the via} -body {
    access_list [::encoder_layout::pin_access $inv inv A {0.22 1.10}]
} -result {li1 {0.075 0.940 0.365 1.260} {0.22 1.100}}

test encoder-access-moved {the mcon moves down onto the pin and stays on the pad} -body {
    access_list [::encoder_layout::pin_access $inv inv A {0.22 1.27}]
} -result {li1 {0.075 1.110 0.365 1.430} {0.22 1.240}}

test encoder-access-mcon {an mcon that would leave the pad is refused} -body {
    ::encoder_layout::pin_access $inv inv A {0.22 1.30}
} -returnCodes error -result {encoder_layout: inv A at (0.22, 1.30) leaves its mcon off the pad}

test encoder-access-clear {a pad exactly the spacing from other metal 1 passes} -body {
    dict get [::encoder_layout::pin_access $inv inv A {0.315 1.10}] pad
} -result {0.170 0.940 0.460 1.260}

test encoder-access-close {a pad 5 nm nearer to other metal 1 is refused} -body {
    ::encoder_layout::pin_access $inv inv A {0.32 1.10}
} -returnCodes error -result {encoder_layout: the pad of inv A at (0.32, 1.10) comes within 0.14 um of other metal 1 at {0.600 1.120 1.300 1.260}}

test encoder-access-off {a point beside the pin is refused} -body {
    ::encoder_layout::pin_access $inv inv Y {0.95 1.30}
} -returnCodes error -result {encoder_layout: inv Y at (0.95, 1.30) lies on none of its shapes}

test encoder-access-no-pin {a pin that the cell lacks is refused} -body {
    ::encoder_layout::pin_access $inv inv Z {0.95 1.19}
} -returnCodes error -result {encoder_layout: inv has no pin Z}

test encoder-access-kit {every access point of the table's cells lies on its pin and clears the cell in the kit's LEF} -body {
    set lef [::encoder_layout::read_lef $kit_lef]
    set result {}
    dict for {cell points} $::encoder_layout::access {
        set layers {}
        dict for {pin point} $points {
            lappend layers $pin [dict get [::encoder_layout::pin_access \
                [::encoder_layout::macro $lef sky130_fd_sc_hd__$cell] $cell $pin $point] layer]
        }
        lappend result $cell $layers
    }
    set result
} -result {fa_1 {A met1 B met1 CIN li1 COUT li1 SUM li1} dfrtp_1 {CLK li1 D li1 RESET_B met1 Q li1} dfrtn_1 {CLK_N li1 D li1 RESET_B met1 Q li1} dlclkp_1 {CLK met1 GATE li1 GCLK li1}}

test encoder-pins-flipped {pins of a cell in an odd row are mirrored about the row's middle} -body {
    set pins [::encoder_layout::pin_points {{inv_1 inv 1 0.46 1.38}} {inv_1 inv {A a Y y}} \
        $cells_lef {inv {A {0.22 1.10} Y {0.95 1.19}}} kit]
    lmap pin $pins {
        list [dict get $pin net] [dict get $pin x] [dict get $pin y] [dict get $pin pad] [dict get $pin mcon]
    }
} -result {{a 0.680 4.340 {0.535 4.180 0.825 4.500} {0.680 4.340}} {y 1.410 4.250 {1.250 4.120 1.570 4.380} {}}}

test encoder-pins-no-access {a pin without an access point is refused} -body {
    ::encoder_layout::pin_points {{inv_1 inv 0 0.0 1.38}} {inv_1 inv {A a Y y}} $cells_lef {inv {A {0.22 1.10}}} kit
} -returnCodes error -result {encoder_layout: no access point for inv Y}

# PLACEMENT
set widths {inv 7.0 tap 0.46}

test encoder-place {a tap starts the row, and another goes in before a cell that would end past the reach} -body {
    ::encoder_layout::place_rows {{a b c}} {a inv b inv c inv} $widths tap 15.0
} -result {{tap_0_1 tap 0 0.000 0.46} {a inv 0 0.460 7.0} {b inv 0 7.460 7.0} {tap_0_2 tap 0 14.460 0.46} {c inv 0 14.920 7.0}}

test encoder-place-unknown {an instance that the table lacks is refused} -body {
    ::encoder_layout::place_rows {{a z}} {a inv} $widths tap 15.0
} -returnCodes error -result {encoder_layout: row 0 names z, which is not in the table}

test encoder-place-twice {an instance in two rows is refused} -body {
    ::encoder_layout::place_rows {{a b} {a c}} {a inv b inv c inv} $widths tap 15.0
} -returnCodes error -result {encoder_layout: a is in row 0 and row 1}

test encoder-place-missing {an instance in no row is refused} -body {
    ::encoder_layout::place_rows {{a b}} {a inv b inv c inv} $widths tap 15.0
} -returnCodes error -result {encoder_layout: c is in no row}

# TAP REACH
test encoder-taps-inside {a cell ending 14.99 um past its tap passes} -body {
    format %.3f [::encoder_layout::check_taps {{t tap 0 0.0 0.46} {a inv 0 0.46 14.99}} tap 15.0]
} -result 14.990

test encoder-taps-past {a cell ending 15.01 um past its tap is refused} -body {
    ::encoder_layout::check_taps {{t tap 0 0.0 0.46} {a inv 0 0.46 15.01}} tap 15.0
} -returnCodes error -result {encoder_layout: a in row 0 reaches 15.010 um from a tap, past 15.0 um}

test encoder-taps-past-left {the same row with its tap at the right end is refused alike} -body {
    ::encoder_layout::check_taps {{a inv 0 0.0 15.01} {t tap 0 15.01 0.46}} tap 15.0
} -returnCodes error -result {encoder_layout: a in row 0 reaches 15.010 um from a tap, past 15.0 um}

test encoder-taps-between {a cell between two taps reaches half their gap} -body {
    ::encoder_layout::tap_distance {{t tap 0 0.0 0.46} {a inv 0 0.46 20.0} {u tap 0 20.46 0.46}} tap
} -result {10.0 0 a}

test encoder-taps-worst {the worse row is named whichever row comes first} -body {
    set short {{t tap 0 0.0 0.46} {a inv 0 0.46 12.0}}
    set long {{u tap 1 0.0 0.46} {b inv 1 0.46 14.0}}
    list [::encoder_layout::tap_distance [concat $short $long] tap] \
        [::encoder_layout::tap_distance [concat $long $short] tap]
} -result {{14.0 1 b} {14.0 1 b}}

test encoder-taps-none {a row without a tap is refused} -body {
    ::encoder_layout::tap_distance {{t tap 0 0.0 0.46} {a inv 0 0.46 1.0} {b inv 1 0.0 1.0}} tap
} -returnCodes error -result {encoder_layout: row 1 has no tap}

foreach row {0 1 2} reach {{6.440 0 gate} {9.200 1 out_0} {14.720 2 count_2}} {
    test encoder-taps-row-$row "the farthest point of row $row from its taps" -body {
        set lef [::encoder_layout::read_lef $kit_lef]
        set placements [dict get [::encoder_layout::plan $lef $::encoder::instances sky130_fd_sc_hd] placements]
        lassign [::encoder_layout::tap_distance [lsearch -all -inline -index 2 $placements $row] \
            $::encoder_layout::tap] distance at name
        list [format %.3f $distance] $at $name
    } -result $reach
}

# STUBS
proc stub_pin {row x name} {
    dict create instance $name pin A net n row $row x $x
}

test encoder-stubs {stubs a pitch apart in a row, or at one x in two rows, pass} -body {
    ::encoder_layout::check_stubs [list [stub_pin 0 1.0 a] [stub_pin 0 1.42 b] [stub_pin 1 1.0 c]] 0.42
} -result {}

test encoder-stubs-close {stubs 5 nm under the pitch in a row are refused} -body {
    ::encoder_layout::check_stubs [list [stub_pin 0 1.415 b] [stub_pin 0 1.0 a]] 0.42
} -returnCodes error -result {encoder_layout: a A and b A in row 0 stand 0.415 um apart, under the stub pitch of 0.42 um}

# COLUMNS
proc net_pin {net row x} {
    dict create net $net row $row x $x
}

test encoder-columns-inner {a row between others pulls the column to its stub} -body {
    set pins [list [net_pin n 0 1.0] [net_pin n 0 2.0] [net_pin n 1 8.0] [net_pin n 2 5.0]]
    list [::encoder_layout::columns $pins 3] [::encoder_layout::columns $pins 4]
} -result {{n 8.000} {n 5.000}}

test encoder-columns-pitch {columns that share a row keep a pitch apart, right first} -body {
    ::encoder_layout::columns [list [net_pin a 0 3.0] [net_pin a 1 3.0] [net_pin b 0 3.0] [net_pin b 1 3.0] \
        [net_pin c 0 3.0] [net_pin c 1 3.0]] 2
} -result {a 3.000 b 3.680 c 2.320}

test encoder-columns-apart {columns in different rows may share an x, and a net in one row has none} -body {
    ::encoder_layout::columns [list [net_pin a 0 3.0] [net_pin a 1 3.0] [net_pin b 2 3.0] [net_pin b 3 3.0] \
        [net_pin c 0 1.0] [net_pin c 0 6.0]] 4
} -result {a 3.000 b 3.000}

# TRACKS
test encoder-spans-short {a track over one stub grows to the shortest length} -body {
    ::encoder_layout::spans [list [net_pin n 0 1.0]] {}
} -result {0 {n {0.640 1.360}}}

test encoder-spans-column {a track runs on to its net's column} -body {
    ::encoder_layout::spans [list [net_pin n 0 1.0] [net_pin n 1 2.0]] {n 3.0}
} -result {0 {n {0.800 3.200}} 1 {n {1.800 3.200}}}

test encoder-tracks-gap {tracks the gap apart share a height, and 50 nm closer do not} -body {
    ::encoder_layout::tracks {1 {a {0.0 2.0} b {2.4 4.0} c {2.35 5.0}}} 3
} -result {1 {a 3.060 c 3.740 b 3.060}}

set five {a {0.0 1.0} b {0.0 1.0} c {0.0 1.0} d {0.0 1.0} e {0.0 1.0}}

test encoder-tracks-inner {a row between others takes no fifth track} -body {
    ::encoder_layout::tracks [dict create 1 $five] 3
} -returnCodes error -result {encoder_layout: row 1 needs 5 tracks, and its band holds 4}

test encoder-tracks-outer {the top row adds a track above its band and the bottom row one below} -body {
    list [dict get [::encoder_layout::tracks [dict create 2 $five] 3] 2 e] \
        [dict get [::encoder_layout::tracks [dict create 0 $five] 3] 0 e]
} -result {8.500 -0.340}

# WIRING
test encoder-wiring-space {metal of two nets exactly the spacing apart passes} -body {
    ::encoder_layout::check_wiring {{m2 0 0 1 1 a} {m2 1.14 0 2 1 b} {m2 0 0.5 1 1.5 a}}
} -result {}

test encoder-wiring-close {metal of two nets 5 nm under the spacing is refused} -body {
    ::encoder_layout::check_wiring {{m2 0 0 1 1 a} {m2 1.135 0 2 1 b}}
} -returnCodes error -result {encoder_layout: m2 of a at {0 0 1 1} comes within 0.14 um of b at {1.135 0 2 1}}

test encoder-wiring-via {a via2 is metal 3 as well} -body {
    ::encoder_layout::check_wiring {{via2 0 0 0.28 0.28 a} {m3 0.57 0 2 0.34 b}}
} -returnCodes error -result {encoder_layout: m3 of a at {0 0 0.28 0.28} comes within 0.30 um of b at {0.57 0 2 0.34}}

test encoder-rails {VGND on the even edges to a left spine, VPWR on the odd ones to a right spine} -body {
    lassign [::encoder_layout::rails 3 10.0] shapes spines
    list [lrange $shapes 0 3] $spines
} -result {{{m1 -1.200 -0.240 10.000 0.240 vss} {m1 0.000 2.480 11.200 2.960 vdd} {m1 -1.200 5.200 10.000 5.680 vss} {m1 0.000 7.920 11.200 8.400 vdd}} {vss {m1 -1.200 -0.240 -0.720 5.680 vss} vdd {m1 10.720 2.480 11.200 8.400 vdd}}}

# PLAN
test encoder-plan {the table's plan keeps every track within the rows and wires every port} -body {
    set lef [::encoder_layout::read_lef $kit_lef]
    set plan [::encoder_layout::plan $lef $::encoder::instances sky130_fd_sc_hd]
    set heights {}
    dict for {row nets} [dict get $plan tracks] {
        lappend heights {*}[dict values $nets]
    }
    set unwired {}
    foreach net $::encoder::ports {
        if {$net ni {vdd vss} && ![dict exists [::encoder_layout::row_spans [dict get $plan pins]] $net]} {
            lappend unwired $net
        }
    }
    list [llength [dict get $plan pins]] [dict keys [dict get $plan columns]] \
        [tcl::mathfunc::min {*}$heights] [tcl::mathfunc::max {*}$heights] [dict get $plan width] $unwired
} -result {43 {code_0 code_1 code_2 en_sync gclk} 0.340 7.820 30.36 {}}

cleanupTests
