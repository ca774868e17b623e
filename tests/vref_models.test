package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root designs vref models.tcl]
set script [file join $root designs vref models.tcl]
set limits [file join $root signoff vref.limits.toml]
set cases [file join $root tests cases]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc row_names {rows} {
    return [lmap row $rows {dict get $row name}]
}

# Runs the check as make does, and returns {status output}.
proc run_check {args} {
    set channel [open |[list {*}[auto_execok tclsh] $::script {*}$args 2>@1]]
    set text [read $channel]
    set status 0
    if {[catch {close $channel} - options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [string trimright $text]]
}

# Result of an ngspice run as collect keeps it, from a canned log in tests/cases.
proc logged {name log status} {
    set dir [file join [temporaryDirectory] $name]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $::cases $log] [file join $dir run.log]
    return [dict create dir $dir status $status output ""]
}

# LIMITS FILE
test models-toml-rows {the limits file yields every spec row in order} -body {
    row_names [dict get [::models::toml_read $limits] spec]
} -result {idd tc psrr_100hz startup idd_off spread duty_settle tc_stretch psrr_100hz_stretch psrr_10mhz_stretch area_stretch tc_passives idd_passives startup_passives vref_value duty_current}

test models-toml-corners {the limits file yields its seven corners and the passive extremes} -body {
    set corners [dict get [::models::toml_read $limits] corner]
    list [row_names $corners] [dict get [lindex $corners 5] res] [dict get [lindex $corners 0] vdd]
} -result {{tt ss ff sf fs ss_rhigh ff_rlow} high 1.8}

test models-toml-inline {inline tables hold a list or a single temperature} -body {
    set specs [dict get [::models::toml_read $limits] spec]
    list [dict get [lindex $specs 0] at] [dict get [lindex $specs 4] at]
} -result {{temp {-40 27 125}} {temp 27}}

test models-toml-values {strings, numbers, booleans, arrays and comments} -body {
    ::models::toml_parse [join {
        {kind = "analog"  # a comment after a value}
        {[[spec]]}
        {name = "a \"quoted\" row"}
        {max = -1.5e-3}
        {stretch = true}
        {corners = ["tt", "ss",]}
        {at = {temp = [-40, 27], vdd = 1.8}}
    } \n] inline
} -result {kind analog spec {{name {a "quoted" row} max -1.5e-3 stretch 1 corners {tt ss} at {temp {-40 27} vdd 1.8}}}}

test models-toml-garbled {an unclosed array is an error naming its line} -body {
    ::models::toml_read [file join $cases models_garbled.toml]
} -returnCodes error -match glob -result {models: *models_garbled.toml line 9: an array needs a comma or "\]" after each item: corners = \["tt", "ss"}

test models-toml-bare-word {a bare word is no value} -body {
    ::models::toml_parse "kind = analog" inline
} -returnCodes error -result {models: inline line 1: no value: kind = analog}

test models-toml-trailing {text after a value is an error} -body {
    ::models::toml_parse "\n\nmax = 10 uA" inline
} -returnCodes error -result {models: inline line 3: unexpected "uA" after the value: max = 10 uA}

test models-toml-table {a plain table header is not read} -body {
    ::models::toml_parse "\[spice\]" inline
} -returnCodes error -result {models: inline line 1: not a key, a value or an array table: [spice]}

test models-toml-twice {a key given twice in one table is an error} -body {
    ::models::toml_parse "\[\[corner\]\]\nname = \"tt\"\nname = \"ss\"" inline
} -returnCodes error -result {models: inline line 3: name is given twice in this corner: name = "ss"}

test models-toml-string {an unterminated string is an error} -body {
    ::models::toml_parse "name = \"tt" inline
} -returnCodes error -result {models: inline line 1: unterminated string: name = "tt}

# ROWS
test models-pick-real {the op, tc and start-up binding rows run; spread and the stretch rows do not} -body {
    lmap part [::models::pick [::models::toml_read $limits]] {row_names $part}
} -result {{idd tc startup} spread {tc_stretch tc_passives idd_passives startup_passives vref_value}}

test models-pick-no-limit {a binding row with neither max nor min is an error} -body {
    ::models::pick {spec {{name idd figure op.idd_ua corners tt}}}
} -returnCodes error -result {models: row idd needs one limit, max or min}

test models-plan-real {the real rows take 35 runs, tc once a corner at 27 C} -body {
    set table [::models::toml_read $limits]
    lassign [::models::plan $table [lindex [::models::pick $table] 0]] points runs
    list [llength $points] [dict size $runs] [lsort [lmap {run setting} $runs {
        expr {[dict get $setting bench] eq "tc" ? $run : [continue]}
    }]]
} -result {35 35 {tc/ff_temp_27 tc/fs_temp_27 tc/sf_temp_27 tc/ss_temp_27 tc/tt_temp_27}}

test models-plan-shared {two rows on the op bench at the same points share its runs} -body {
    set table [::models::toml_read [file join $cases models_shared.toml]]
    lassign [::models::plan $table [lindex [::models::pick $table] 0]] points runs
    list [llength $points] [dict keys $runs] [dict get $runs op/tt_temp_-40]
} -result {8 {op/tt_temp_-40 op/tt_temp_27 op/tt_temp_125 tc/tt_temp_27 tc/ss_temp_27} {bench op corner tt process tt vdd 1.8 temp -40}}

test models-corner-passives {a corner with passives off typical is refused} -body {
    ::models::corner [::models::toml_read $limits] ss_rhigh
} -returnCodes error -result {models: corner ss_rhigh sets res = high; the binned set's corner sections hold typical passives only}

test models-corner-unknown {a row naming no known corner is an error} -body {
    ::models::corner [::models::toml_read $limits] nokit
} -returnCodes error -result {models: no corner named nokit}

test models-temperatures-tc {temperatures given to the tc bench are an error} -body {
    ::models::temperatures {name tc figure tc.tc_ppm max 150 at {temp {-40 125}}} {temp 27}
} -returnCodes error -result {models: row tc gives temperatures to the tc bench, which sets its own}

test models-item {an item is the row and the corner} -body {
    ::models::item tc sf
} -result tc/sf

# DECKS
test models-deck-header {title, models, corner, cell, then the bench with one thread} -body {
    ::models::deck "bench title\nvdd vdd 0 {vdd}\n.control\nop\n.endc\n.end" /lib/sky130.lib.spice sf -40 1.8 /cells/vref.spice
} -result "bench title\n.lib \"/lib/sky130.lib.spice\" sf\n.temp -40\n.param vdd=1.8\n.include \"/cells/vref.spice\"\nvdd vdd 0 {vdd}\n.control\nset num_threads=1\nop\n.endc\n.end"

test models-deck-no-control {a bench without a control block is an error} -body {
    ::models::deck "bench title\nvdd vdd 0 {vdd}\n.op\n.end" /lib/sky130.lib.spice tt 27 1.8 /cells/vref.spice
} -returnCodes error -result {models: the bench has no .control block}

test models-deck-own-models {a bench loading models of its own is an error} -body {
    ::models::deck "bench title\n.lib /nokit/models.lib tt\n.control\nop\n.endc" /lib/sky130.lib.spice tt 27 1.8 /cells/vref.spice
} -returnCodes error -result {models: the bench loads models of its own: .lib /nokit/models.lib tt}

test models-library-nokit {a kit without the binned library is an error} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) /nokit
} -body {
    ::models::library
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result {models: no binned model library at /nokit/sky130A/libs.tech/ngspice/sky130.lib.spice}

# LIMITS AND WORST
foreach {name row value verdict} {
    max-past {name idd max 10} 10.001 missed
    max-inside {name idd max 10} 9.999 met
    min-past {name psrr_100hz min 40} 39.99 missed
    min-inside {name psrr_100hz min 40} 40.01 met
} {
    test models-judge-$name "a figure of $value against [lrange $row 2 3] is $verdict" -body {
        ::models::judge $row $value
    } -result $verdict
}

foreach {name row pairs worst} {
    max-first {name idd max 10} {-40 7.1 27 4.6 125 3.3} {-40 7.1}
    max-last {name idd max 10} {-40 3.3 27 4.6 125 7.1} {125 7.1}
    min-first {name psrr_100hz min 40} {-40 41.2 27 45.0 125 52.3} {-40 41.2}
    min-last {name psrr_100hz min 40} {-40 52.3 27 45.0 125 41.2} {125 41.2}
} {
    test models-worst-$name "the worst of a [lindex $row 2] row, $name" -body {
        ::models::worst $row $pairs
    } -result $worst
}

# FIGURES
test models-figure-read {a figure is read from its line in the log} -body {
    ::models::figure [read_text [file join $cases models_op.txt]] idd_ua
} -result 4.65203

test models-figure-garbled {a figure printed as no number is an error} -body {
    ::models::figure [read_text [file join $cases models_op_garbled.txt]] idd_ua
} -returnCodes error -result {models: idd_ua is printed as "4.65#203", not a number}

test models-figure-missing {a figure the log lacks is an error} -body {
    ::models::figure [read_text [file join $cases models_op_missing.txt]] idd_ua
} -returnCodes error -result {models: the run printed no idd_ua}

test models-figure-twice {a figure printed twice is an error} -body {
    ::models::figure "idd_ua = 4.6\nidd_ua = 4.7" idd_ua
} -returnCodes error -result {models: the run printed idd_ua 2 times}

test models-outcome-clean {a clean log is no failure} -body {
    lindex [::models::outcome [logged outcome_clean models_op.txt 0]] 0
} -cleanup {
    file delete -force [file join [temporaryDirectory] outcome_clean]
} -result {}

test models-outcome-nan {a log printing nan fails the run, whatever the figure} -body {
    lindex [::models::outcome [logged outcome_nan models_op_nan.txt 0]] 0
} -cleanup {
    file delete -force [file join [temporaryDirectory] outcome_nan]
} -result {headroom_v is printed as nan}

test models-outcome-error {an error line fails the run} -body {
    lindex [::models::outcome [logged outcome_error models_op_error.txt 0]] 0
} -cleanup {
    file delete -force [file join [temporaryDirectory] outcome_error]
} -result {ngspice: Error: singular matrix: check node xdut.x}

test models-outcome-status {a run exiting non-zero fails, though its log looks clean} -body {
    lindex [::models::outcome [logged outcome_status models_op.txt 1]] 0
} -cleanup {
    file delete -force [file join [temporaryDirectory] outcome_status]
} -result {ngspice exited with status 1}

test models-run-error {a deck with an ngspice error fails the run} -constraints ngspice -body {
    set dir [file join [temporaryDirectory] models_error]
    set results [::models::run_all [list [list error $dir [read_text [file join $cases models_error.sp]]]] 1]
    lindex [::models::outcome [dict get $results error]] 0
} -cleanup {
    file delete -force $dir
} -result {ngspice: Error: RHS "v(missing)" invalid}

# WHOLE CHECK
test models-netlist-missing {a missing netlist fails the check before any run} -body {
    lassign [run_check /nokit/vref.spice -out [file join [temporaryDirectory] models_missing]] status text
    list $status [lrange [split $text \n] end-1 end]
} -result {1 {{models: no netlist at /nokit/vref.spice; make netlists writes the schematic's} {MODELS FAIL}}}

test models-options-jobs {no workers is an error} -body {
    ::models::options {vref.spice -jobs 0}
} -returnCodes error -result {models: -jobs takes a count of 1 or more, not 0}

# One run of the whole check on a netlist without vref serves the next two
# tests: its op run fails and its resistor run stands.
proc fake_check {} {
    global fake
    if {![info exists fake]} {
        set out [file join [temporaryDirectory] models_fake]
        set fake [concat [run_check [file join $::cases models_no_vref.spice] -limits [file join $::cases models_one_row.toml] \
            -out $out -jobs 2] [list $out]]
    }
    return $fake
}

test models-netlist-fake {a netlist that does not define vref fails the check} -constraints ngspice -body {
    lassign [fake_check] status text
    set lines [split $text \n]
    list $status [expr {"failure: run op/tt_temp_27 failed: ngspice exited with status 1: Error: unknown subckt: xdut vdd 0 en vref vref" in $lines}] \
        [lindex $lines end]
} -result {1 1 {MODELS FAIL}}

# RESISTOR AGAINST THE CARD
# The binned set's card, sky130_fd_pr__res_xhigh_po__base in libs.ref: rsheet
# 2000 ohm/sq at w 0.69 um, tc1 -1.47e-3 and tc2 2.7e-6 on the body. The card's
# tnom line is commented out, so ngspice's 27 C holds. The heads, one element
# of rcon = -46.62/w^2 + 331.73/w + 20.576 = 403.4 ohm, carry no coefficient.
# At 1 V the voltage terms scale the body by 0.999 and the heads by 1.0608:
# body 173739 ohm and heads 428 ohm at 27 C.
# R(-40) = 173739 (1 + 98.49e-3 + 12.12e-3) + 428 = 193384 ohm
# R(125) = 173739 (1 - 144.06e-3 + 25.93e-3) + 428 = 153643 ohm
test models-resistor-hand {the xhigh_po segment against the hand figures, within 1%} -constraints ngspice -body {
    set out [lindex [fake_check] 2]
    set ohms [::models::resistances [read_text [file join $out resistors run.log]]]
    list [expr {abs([dict get $ohms xhigh_po -40] / 193384.0 - 1) < 0.01}] \
        [expr {abs([dict get $ohms xhigh_po 125] / 153643.0 - 1) < 0.01}] \
        [::models::resistor_check $ohms]
} -result {1 1 {}}

test models-resistor-flat {a flat xhigh_po, as in the continuous set, fails the check} -body {
    ::models::resistor_check {xhigh_po {-40 189270 27 189270 125 189270}}
} -result {res_xhigh_po moves 0.0% from 27 to 125 C, less than 5%: the binned set with its coefficient is not the one loaded}

test models-resistor-small {a move of 4% is still too small} -body {
    ::models::resistor_check {xhigh_po {-40 180000 27 174000 125 167040}}
} -result {res_xhigh_po moves -4.0% from 27 to 125 C, less than 5%: the binned set with its coefficient is not the one loaded}

# PENDING
test models-pending-read {only models:vref_binned rows are read, with their globs} -body {
    ::models::pending_read [file join $cases models_pending.txt]
} -result {{models:vref_binned:tc/sf tc/sf} {models:vref_binned:*/fs */fs}}

test models-pending-reason {a row needs a reason of three words} -body {
    ::models::pending_read [file join $cases models_pending_bare.txt]
} -returnCodes error -match glob -result {models: *models_pending_bare.txt line 2: models:vref_binned:tc/sf needs its reason, in three words or more}

test models-pending-open {a covered miss is open} -body {
    set settled [::models::settle {tc/sf tc/fs} [::models::pending_read [file join $cases models_pending.txt]]]
    list [dict get $settled open] [::models::verdict {} $settled]
} -result {{tc/sf models:vref_binned:tc/sf tc/fs models:vref_binned:*/fs} OPEN}

test models-pending-uncovered {a miss no row covers fails} -body {
    set settled [::models::settle {tc/tt tc/sf} {{models:vref_binned:tc/sf tc/sf}}]
    list [dict get $settled uncovered] [dict get $settled stale] [::models::verdict {} $settled]
} -result {tc/tt {} FAIL}

test models-pending-stale {a row with nothing under it fails} -body {
    set settled [::models::settle {tc/sf} [::models::pending_read [file join $cases models_pending.txt]]]
    list [dict get $settled stale] [::models::verdict {} $settled]
} -result {models:vref_binned:*/fs FAIL}

test models-pending-whole {the bare key covers every item} -body {
    set settled [::models::settle {tc/tt idd/fs startup/ss} {{models:vref_binned ""}}]
    list [dict get $settled uncovered] [dict get $settled stale] [::models::verdict {} $settled]
} -result {{} {} OPEN}

test models-pending-glob {a glob row covers its items only} -body {
    list [lmap item {idd/fs tc/fs tc/sf idd/ss} {::models::covers */fs $item}] \
        [lmap item {tc/sf tc/ss idd/sf} {::models::covers tc/sf $item}] \
        [::models::covers tc/? tc/s] [::models::covers {a[1]/*} {a[1]/tt}]
} -result {{1 1 0 0} {1 0 0} 0 1}

test models-pending-failed-run {a failed run fails the check though every miss is covered} -body {
    ::models::verdict {{run op/tt_temp_27 failed: ngspice exited with status 1}} [::models::settle {tc/tt} {{models:vref_binned ""}}]
} -result FAIL

test models-verdict-pass {nothing missed and nothing pending passes} -body {
    ::models::verdict {} [::models::settle {} {}]
} -result PASS

file delete -force [file join [temporaryDirectory] models_fake]
cleanupTests
