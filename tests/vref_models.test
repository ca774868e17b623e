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
    ::models::toml_read [file join $cases models_values.toml]
} -result {kind analog spec {{name {a "quoted" row} max -0.0015 stretch true corners {tt ss} at {temp {-40 27} vdd 1.8}}}}

test models-toml-stretch {a true stretch key reads as true in Tcl} -body {
    expr {[dict get [lindex [dict get [::models::toml_read [file join $cases models_values.toml]] spec] 0] stretch] ? 1 : 0}
} -result 1

test models-toml-garbled {an unclosed array is an error naming the file} -body {
    ::models::toml_read [file join $cases models_garbled.toml]
} -returnCodes error -match glob -result {models: *models_garbled.toml: Unclosed array (at end of document)}

test models-toml-twice {a key given twice in one table is an error naming its line} -body {
    ::models::toml_read [file join $cases models_twice.toml]
} -returnCodes error -match glob -result {models: *models_twice.toml: Cannot overwrite a value (at line 3, column 12)}

test models-toml-missing {a missing limits file is an error} -body {
    ::models::toml_read /nokit/vref.limits.toml
} -returnCodes error -result {models: no limits file at /nokit/vref.limits.toml}

test models-toml-no-python {without python3 on PATH the limits file is not read} -setup {
    set saved $env(PATH)
    set env(PATH) /nokit
    unset -nocomplain ::auto_execs(python3)
} -body {
    ::models::toml_read $limits
} -cleanup {
    set env(PATH) $saved
    unset -nocomplain ::auto_execs(python3)
} -returnCodes error -result {models: python3 is not on PATH; the limits file is read with its tomllib}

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

# CORNER RUNS
test models-by-corner-shared {each corner takes its sections in plan order, and tt the resistor check} -body {
    set table [::models::toml_read [file join $cases models_shared.toml]]
    lassign [::models::plan $table [lindex [::models::pick $table] 0]] points runs
    ::models::by_corner $table $runs
} -result {tt {process tt vdd 1.8 temp 27 sections {{op/tt_temp_-40 -40 op} {op/tt_temp_27 27 op} {op/tt_temp_125 125 op} {tc/tt_temp_27 27 tc} {resistors 27 resistors}}} ss {process ss vdd 1.8 temp 27 sections {{tc/ss_temp_27 27 tc}}}}

test models-by-corner-no-tt {a plan without a tt corner has nowhere to run the resistor check} -body {
    ::models::by_corner {corner {{name ss process ss vdd 1.8 temp 27}}} {tc/ss_temp_27 {bench tc corner ss process ss vdd 1.8 temp 27}}
} -returnCodes error -result {models: no corner at the tt process to carry the resistor check}

test models-by-corner-real {the real rows make five corner runs of 35 sections and the resistor check} -body {
    set table [::models::toml_read $limits]
    lassign [::models::plan $table [lindex [::models::pick $table] 0]] points runs
    set corners [::models::by_corner $table $runs]
    list [dict keys $corners] [lmap {name entry} $corners {llength [dict get $entry sections]}]
} -result {{tt ss ff sf fs} {8 7 7 7 7}}

# DECKS
test models-bench-parts {circuit lines with their continuations, then the control lines} -body {
    ::models::bench_parts op "bench title\nvdd vdd 0 {vdd}\n* a comment\nxdut vdd 0 en vref\n+ vref\n\n.control\nop\necho \"vref = \$&v(vref)\"\n.endc\n.end"
} -result {{{vdd vdd 0 {vdd}} {xdut vdd 0 en vref
+ vref}} {op {echo "vref = $&v(vref)"}}}

foreach {name text message} {
    no-control "title\nvdd vdd 0 1\n.op\n.end" {the op bench has no .control block}
    no-endc "title\nvdd vdd 0 1\n.control\nop\n.end" {the op bench has no .endc}
    own-models "title\n.lib /nokit/models.lib tt\n.control\nop\n.endc" {the op bench loads models of its own: .lib /nokit/models.lib tt}
    temp "title\n.temp 125\n.control\nop\n.endc" {the op bench sets .temp, which would hold for every bench of its corner's run}
    options "title\n.options reltol=1e-4\n.control\nop\n.endc" {the op bench sets .options, which would hold for every bench of its corner's run}
    two-control "title\n.control\nop\n.endc\n.control\nop\n.endc" {the op bench has two .control blocks}
    after-control "title\n.control\nop\n.endc\nvdd vdd 0 1" {the op bench has circuit lines after its .control block: vdd vdd 0 1}
    bare-continuation "title\n+ vref\n.control\nop\n.endc" {the op bench continues no line: + vref}
} {
    test models-bench-parts-$name "a bench that breaks the deck's form is an error, $name" -body {
        ::models::bench_parts op [subst -nocommands -novariables $text]
    } -returnCodes error -result "models: $message"
}

test models-merge-shared {a line two benches share is kept once, in first order} -body {
    ::models::merge {op {{vdd vdd 0 {vdd}} {xdut vdd 0 en vref vref}} startup {{vdd vdd 0 {vdd}} {.ic v(vref)=0} {xdut vdd 0 en vref vref}}}
} -result {{vdd vdd 0 {vdd}} {xdut vdd 0 en vref vref} {.ic v(vref)=0}}

test models-merge-element {an element two benches give differently is an error} -body {
    ::models::merge {op {{ven en 0 {vdd}}} startup {{ven en 0 dc {vdd} pulse(0 {vdd} 1u 1n 1n 1 2)}}}
} -returnCodes error -result {models: the op and startup benches give ven differently}

test models-merge-ic {an initial value two benches give differently is an error, whatever the case} -body {
    ::models::merge {startup {{.ic v(xdut.x)=0 v(vref)=0}} other {{.IC V(VREF)=0.4}}}
} -returnCodes error -result {models: the startup and other benches give .ic v(vref) differently}

test models-merge-real {the op, tc and start-up benches merge into one circuit} -body {
    set parts {}
    foreach bench {op tc startup} {
        lappend parts $bench [lindex [::models::bench_parts $bench [read_text [file join $root designs vref benches $bench.sp]]] 0]
    }
    set circuit [::models::merge $parts]
    list [llength [lsearch -all -regexp $circuit {^ven }]] [llength [lsearch -all -regexp $circuit {^\.ic }]]
} -result {1 2}

test models-corner-deck {title, models, corner, cell and circuit, then each section at its temperature} -body {
    ::models::corner_deck sf /lib/sky130.lib.spice sf 27 1.8 /cells/vref.spice {{vdd vdd 0 {vdd}}} {{op/sf_temp_-40 -40 {op {echo "vref = $&v(vref)"}}} {tc/sf_temp_27 27 tc_lines}}
} -result {binned-set check at corner sf
.lib "/lib/sky130.lib.spice" sf
.temp 27
.param vdd=1.8
.include "/cells/vref.spice"
vdd vdd 0 {vdd}
.control
set num_threads=1
echo "models section op/sf_temp_-40"
destroy all
option temp=-40
op
echo "vref = $&v(vref)"
echo "models section tc/sf_temp_27"
destroy all
option temp=27
tc_lines
.endc
.end}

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


# OUTCOMES
set sections {op/tt_temp_27 tc/tt_temp_27}

test models-outcome-clean {a clean corner log gives each section's text and no failure} -body {
    lassign [::models::outcome tt [logged outcome_clean models_corner.txt 0] $sections] failures logs
    list $failures [dict keys $logs] [::models::figure [dict get $logs tc/tt_temp_27] tc_ppm]
} -cleanup {
    file delete -force [file join [temporaryDirectory] outcome_clean]
} -result {{} {op/tt_temp_27 tc/tt_temp_27} 61.8637}

test models-outcome-nan {a section printing nan fails alone, whatever the figure} -body {
    lassign [::models::outcome tt [logged outcome_nan models_corner_nan.txt 0] $sections] failures logs
    list $failures [dict keys $logs]
} -cleanup {
    file delete -force [file join [temporaryDirectory] outcome_nan]
} -result {{{corner tt, section tc/tt_temp_27: tc_ppm is printed as nan}} op/tt_temp_27}

test models-outcome-error {an error line fails its section} -body {
    lassign [::models::outcome tt [logged outcome_error models_corner_error.txt 0] $sections] failures logs
    list $failures [dict keys $logs]
} -cleanup {
    file delete -force [file join [temporaryDirectory] outcome_error]
} -result {{{corner tt, section op/tt_temp_27: ngspice: Error: singular matrix: check node xdut.x}} tc/tt_temp_27}

test models-outcome-head {an error before the first section fails the whole corner} -body {
    ::models::outcome tt [logged outcome_head models_corner_head.txt 1] $sections
} -cleanup {
    file delete -force [file join [temporaryDirectory] outcome_head]
} -result {{{corner tt: ngspice exited with status 1: Error: unknown subckt: xdut vdd 0 en vref vref}} {}}

test models-outcome-status {a run exiting non-zero fails its last section, though the log looks clean} -body {
    lassign [::models::outcome tt [logged outcome_status models_corner.txt 1] $sections] failures logs
    list $failures [dict keys $logs]
} -cleanup {
    file delete -force [file join [temporaryDirectory] outcome_status]
} -result {{{corner tt: ngspice exited with status 1 in section tc/tt_temp_27}} op/tt_temp_27}

test models-outcome-stopped {a log that stops before a section fails that section} -body {
    lassign [::models::outcome tt [logged outcome_stopped models_corner.txt 0] [linsert $sections end startup/tt_temp_27]] failures logs
    list $failures [dict keys $logs]
} -cleanup {
    file delete -force [file join [temporaryDirectory] outcome_stopped]
} -result {{{corner tt: ngspice stopped before section startup/tt_temp_27}} {op/tt_temp_27 tc/tt_temp_27}}

test models-outcome-no-log {a run that wrote no log fails the corner} -body {
    set dir [file join [temporaryDirectory] outcome_no_log]
    file mkdir $dir
    ::models::outcome ff [dict create dir $dir status 1 output "ngspice: not found"] $sections
} -cleanup {
    file delete -force $dir
} -result {{{corner ff: ngspice wrote no log: ngspice: not found}} {}}

test models-run-error {a section with an ngspice error fails, the one before it stands} -constraints ngspice -body {
    set dir [file join [temporaryDirectory] models_error]
    set results [::models::run_all [list [list tt $dir [read_text [file join $cases models_error.sp]]]] 1]
    lassign [::models::outcome tt [dict get $results tt] {first second}] failures logs
    list $failures [dict keys $logs]
} -cleanup {
    file delete -force $dir
} -result {{{corner tt, section second: ngspice: Error: RHS "v(missing)" invalid}} first}

test models-run-midway {a run that dies midway fails its section and every later one, naming the corner} -constraints ngspice -body {
    set dir [file join [temporaryDirectory] models_midway]
    set results [::models::run_all [list [list sf $dir [read_text [file join $cases models_midway.sp]]]] 1]
    lassign [::models::outcome sf [dict get $results sf] {first second third}] failures logs
    list $failures [dict keys $logs]
} -cleanup {
    file delete -force $dir
} -result {{{corner sf: ngspice exited with status 3 in section second} {corner sf: ngspice exited with status 3 before section third}} first}


# WHOLE CHECK
test models-netlist-missing {a missing netlist fails the check before any run} -body {
    lassign [run_check /nokit/vref.spice -out [file join [temporaryDirectory] models_missing]] status text
    list $status [lrange [split $text \n] end-1 end]
} -result {1 {{models: no netlist at /nokit/vref.spice; make netlists writes the schematic's} {MODELS FAIL}}}

test models-options-jobs {no workers is an error} -body {
    ::models::options {vref.spice -jobs 0}
} -returnCodes error -result {models: -jobs takes a count of 1 or more, not 0}

test models-netlist-fake {a netlist that does not define vref fails the check, naming the corner} -constraints ngspice -body {
    set out [file join [temporaryDirectory] models_fake]
    lassign [run_check [file join $cases models_no_vref.spice] -limits [file join $cases models_one_row.toml] \
        -out $out -jobs 1] status text
    file delete -force $out
    set lines [split $text \n]
    list $status [expr {"failure: corner tt: ngspice exited with status 1: Error: unknown subckt: xdut vdd 0 en vref ibias vref" in $lines}] \
        [lindex $lines end]
} -result {1 1 {MODELS FAIL}}

# ONE CORNER RUN AGAINST SINGLE RUNS
# The tt corner's run of op at 27 C, tc and startup at -40 C, against each
# bench run alone with the models loaded for it, as the check ran them before
# it ran a corner in one process. The same run serves the resistor test below.
proc single_deck {bench library netlist temp} {
    set lines [split [read_text [file join $::root designs vref benches $bench.sp]] \n]
    set head [list [lindex $lines 0] ".lib \"$library\" tt" ".temp $temp" ".param vdd=1.8" ".include \"$netlist\""]
    set body [lsearch -all -inline -not -exact [lrange $lines 1 end] ""]
    set at [lsearch -exact $body .control]
    return [join [concat $head [linsert $body [expr {$at + 1}] "set num_threads=1"]] \n]
}

proc compared {} {
    global compared
    if {[info exists compared]} {
        return $compared
    }
    set netlist [file join $::root build vref vref.spice]
    set out [file join [temporaryDirectory] models_compare]
    file delete -force $out
    lassign [run_check $netlist -limits [file join $::cases models_compare.toml] -out $out -jobs 1] status text
    if {$status != 0} {
        error "models: the corner run failed:\n$text"
    }
    lassign [::models::split_log [read_text [file join $out tt run.log]]] - sections
    set library [::models::library]
    set runs {}
    foreach {bench temp} {op 27 tc 27 startup -40} {
        lappend runs [list $bench [file join $out single_$bench] [single_deck $bench $library $netlist $temp]]
    }
    set results [::models::run_all $runs 2]
    set single {}
    foreach bench {op tc startup} {
        dict set single $bench [read_text [file join $out single_$bench run.log]]
    }
    file delete -force $out
    set compared [dict create corner $sections single $single]
    return $compared
}

foreach {name bench section figure tolerance} {
    vref op op/tt_temp_27 vref {0.001 relative}
    idd op op/tt_temp_27 idd_ua {0.001 relative}
    tc tc tc/tt_temp_27 tc_ppm {1 absolute}
    startup startup startup/tt_temp_-40 settle_us {0.2 absolute}
} {
    test models-compare-$name "$figure of the corner run against the single run, within [lindex $tolerance 0]" -constraints ngspice -body {
        set both [compared]
        set together [::models::figure [dict get $both corner $section] $figure]
        set alone [::models::figure [dict get $both single $bench] $figure]
        lassign $tolerance allowed kind
        set off [expr {$kind eq "relative" ? abs($together / $alone - 1) : abs($together - $alone)}]
        expr {$off <= $allowed ? "within" : "off by $off: $together against $alone"}
    } -result within
}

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
    set ohms [::models::resistances [dict get [compared] corner resistors]]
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
    ::models::verdict {{corner tt: ngspice exited with status 1 before section op/tt_temp_27}} [::models::settle {tc/tt} {{models:vref_binned ""}}]
} -result FAIL

test models-verdict-pass {nothing missed and nothing pending passes} -body {
    ::models::verdict {} [::models::settle {} {}]
} -result PASS

cleanupTests