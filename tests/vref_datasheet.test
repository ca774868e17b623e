package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root designs vref datasheet.tcl]
set script [file join $root designs vref datasheet.tcl]
set config [file join $root signoff vref.toml]
set measured [file join $root designs vref measured]
set lef [file join $root designs vref views vref.lef]
set cases [file join $root tests cases]
set corners {tt ss ff sf fs ss_rhigh ff_rlow}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc records {args} {
    return [lmap {corner temp value} $args {dict create row idd corner $corner temp $temp value $value where $corner}]
}

# The committed tables in a scratch folder, with one figure replaced.
proc measured_copy {name row where value} {
    set dir [file join [temporaryDirectory] $name]
    file delete -force $dir
    file copy $::measured $dir
    set lines {}
    foreach line [split [read_text [file join $dir spec.csv]] \n] {
        if {[string match "$row,$where,*" $line]} {
            set fields [split $line ,]
            set line [join [lreplace $fields 2 2 $value] ,]
        }
        lappend lines $line
    }
    write_text [file join $dir spec.csv] [join $lines \n]
    return $dir
}

proc result_line {text row} {
    foreach line [split $text \n] {
        if {[string match "| `$row` |*" $line]} {
            return $line
        }
    }
    return ""
}

proc run_generator {args} {
    set channel [open |[list {*}[auto_execok tclsh] $::script {*}$args 2>@1]]
    set text [read $channel]
    set status 0
    if {[catch {close $channel} - options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [string trimright $text]]
}

# WORST
test datasheet-worst-max-first {against a max, the greatest wins when it comes first} -body {
    dict get [::datasheet::worst {name idd max 10} [records tt 27 7.1 ss 27 5.2]] value
} -result 7.1

test datasheet-worst-max-second {against a max, the greatest wins when it comes second} -body {
    dict get [::datasheet::worst {name idd max 10} [records tt 27 5.2 ss 27 7.1]] value
} -result 7.1

test datasheet-worst-min-first {against a min, the least wins when it comes first} -body {
    dict get [::datasheet::worst {name psrr min 40} [records tt -40 43.4 ss -40 52.1]] value
} -result 43.4

test datasheet-worst-min-second {against a min, the least wins when it comes second} -body {
    dict get [::datasheet::worst {name psrr min 40} [records tt -40 52.1 ss -40 43.4]] value
} -result 43.4

test datasheet-worst-no-limit {a row without a limit has no worst} -body {
    ::datasheet::worst {name vref_value} [records tt 27 0.4]
} -returnCodes error -result {datasheet: row vref_value has no limit, so no worst}

test datasheet-worst-no-figures {a row without figures is refused} -body {
    ::datasheet::worst {name idd max 10} {}
} -returnCodes error -result {datasheet: row idd has no figures}

# STATUS
test datasheet-status-max-at-limit {a figure on a max is met} -body {
    ::datasheet::status {max 20} 20
} -result met

test datasheet-status-max-just-past {a figure just over a max is missed} -body {
    ::datasheet::status {max 20} 20.001
} -result missed

test datasheet-status-min-just-past {a figure just under a min is missed} -body {
    ::datasheet::status {min 40} 39.999
} -result missed

test datasheet-status-no-limit {a row without a limit is only measured} -body {
    ::datasheet::status {unit V} 0.4
} -result measured

# TABLES
test datasheet-table-read {places give a corner and a temperature, or a corner, or neither} -body {
    lmap record [::datasheet::spec_table [file join $cases datasheet_small.csv] $corners] {
        list [dict get $record row] [dict get $record corner] [dict get $record temp]
    }
} -result {{idd tt 27} {tc ff {}} {spread sf {}} {area_stretch {} {}}}

test datasheet-table-missing {a missing table is refused} -body {
    ::datasheet::spec_table [file join $cases datasheet_nothing.csv] $corners
} -returnCodes error -match glob -result {models: no sign-off values at *datasheet_nothing.csv}

test datasheet-table-header {a table with another header is refused} -body {
    ::datasheet::spec_table [file join $cases datasheet_header.csv] $corners
} -returnCodes error -match glob -result {datasheet: *datasheet_header.csv does not start with the sign-off values header row,where,value,unit,netlist}

test datasheet-table-fields {a short line is refused} -body {
    ::datasheet::spec_table [file join $cases datasheet_fields.csv] $corners
} -returnCodes error -match glob -result {datasheet: *datasheet_fields.csv line 3 is not a sign-off values line: idd,ss temp=27,5.8,uA}

test datasheet-table-text {a value that is not a number is refused} -body {
    ::datasheet::spec_table [file join $cases datasheet_text.csv] $corners
} -returnCodes error -match glob -result {datasheet: *datasheet_text.csv line 3 has no number: *}

test datasheet-table-place {a garbled temperature is refused} -body {
    ::datasheet::spec_table [file join $cases datasheet_place.csv] $corners
} -returnCodes error -match glob -result {datasheet: *datasheet_place.csv has a garbled place "ss temp=warm"}

test datasheet-table-settings {a place with a setting beside the temperature keeps it} -body {
    lmap record [::datasheet::spec_table [file join $cases datasheet_settings.csv] $corners] {
        list [dict get $record corner] [dict get $record temp] [dict get $record settings] [::datasheet::place $record]
    }
} -result {{sf 125 vdip=0 {125 C, vdip=0}} {sf 125 vdip=0.8 {125 C, vdip=0.8}} {tt 27 vdip=0.8 {27 C, vdip=0.8}}}

test datasheet-table-setting-garbled {a setting that is not a number is refused} -body {
    ::datasheet::spec_table [file join $cases datasheet_setting_garbled.csv] $corners
} -returnCodes error -match glob -result {datasheet: *datasheet_setting_garbled.csv has a garbled place "sf temp=125 vdip=low"}

test datasheet-table-settings-worst {the worst of a row with settings names its place} -body {
    set records [::datasheet::spec_table [file join $cases datasheet_settings.csv] $corners]
    ::datasheet::result_lines [list {name supply_return max 11.38 unit us}] $records {tt sf}
} -result {{`supply_return` {at most 11.38 us} {6.505 (27 C, vdip=0.8)} {7.841 (125 C, vdip=0)} {7.841 us} {sf 125 C, vdip=0} met}}

test datasheet-table-corner {an unknown corner is refused} -body {
    ::datasheet::spec_table [file join $cases datasheet_corner.csv] $corners
} -returnCodes error -match glob -result {datasheet: *datasheet_corner.csv has a garbled place "nokit temp=27"}

test datasheet-table-empty {a table without figures is refused} -body {
    ::datasheet::spec_table [file join $cases datasheet_empty.csv] $corners
} -returnCodes error -match glob -result {datasheet: *datasheet_empty.csv holds no figures}

test datasheet-models-temperature {a binned table with a garbled temperature is refused} -body {
    ::datasheet::models_table [file join $cases datasheet_models_temp.csv] $corners
} -returnCodes error -match glob -result {datasheet: *datasheet_models_temp.csv has a garbled temperature hot}

test datasheet-run-garbled {a garbled run record is refused} -body {
    ::datasheet::run_record [file join $cases datasheet_run_garbled.txt]
} -returnCodes error -match glob -result {datasheet: *datasheet_run_garbled.txt has a garbled line: models: make models}

test datasheet-run-short {a run record without the models run is refused} -body {
    ::datasheet::run_record [file join $cases datasheet_run_short.txt]
} -returnCodes error -match glob -result {datasheet: *datasheet_run_short.txt names no models}

# PINS
test datasheet-pins {the LEF gives the five pins in order with their directions} -body {
    ::datasheet::lef_pins $lef
} -result {{vdd inout power} {vss inout ground} {en input signal} {vref output signal} {ibias inout analog}}

test datasheet-pins-macro-name {a pin named as the macro ends at its own END, and the pins after it are read} -body {
    ::datasheet::lef_pins [file join $cases datasheet_macro_pin.lef]
} -result {{vref output signal} {ibias inout analog}}

test datasheet-pins-no-direction {a pin without a direction is refused} -body {
    ::datasheet::lef_pins [file join $cases datasheet_no_direction.lef]
} -returnCodes error -match glob -result {datasheet: pin en of *datasheet_no_direction.lef has no direction}

test datasheet-pins-none {a LEF without pins is refused} -body {
    ::datasheet::lef_pins [file join $cases datasheet_no_pins.lef]
} -returnCodes error -match glob -result {datasheet: *datasheet_no_pins.lef has no pins}

# DOCUMENT
test datasheet-document-generated {the datasheet says it is generated and holds every binding row} -body {
    set text [::datasheet::document $config [file join $measured spec.csv] [file join $measured models.csv] \
        [file join $measured run.txt] $lef vref_temperature.svg]
    list [string match "*This file is generated by `make datasheet`*" $text] \
        [lmap row {idd tc psrr_100hz startup idd_off spread duty_settle} {expr {[result_line $text $row] ne ""}}]
} -result {1 {1 1 1 1 1 1 1}}

test datasheet-document-just-past {a start-up just over 20 us shows as missed} -body {
    set dir [measured_copy past startup "sf temp=-40" 20.001]
    set text [::datasheet::document $config [file join $dir spec.csv] [file join $dir models.csv] \
        [file join $dir run.txt] $lef vref_temperature.svg]
    lrange [split [result_line $text startup] |] end-3 end-1
} -cleanup {file delete -force $dir} -result {{ 20 us } { sf -40 C } { missed }}

test datasheet-document-at-limit {a start-up of exactly 20 us shows as met} -body {
    set dir [measured_copy at startup "sf temp=-40" 20]
    set text [::datasheet::document $config [file join $dir spec.csv] [file join $dir models.csv] \
        [file join $dir run.txt] $lef vref_temperature.svg]
    lindex [split [result_line $text startup] |] end-1
} -cleanup {file delete -force $dir} -result { met }

test datasheet-document-missing-row {a table without a binding row is refused} -body {
    set dir [measured_copy short idd "" ""]
    set lines [lsearch -all -inline -not [split [read_text [file join $dir spec.csv]] \n] idd,*]
    write_text [file join $dir spec.csv] [join $lines \n]
    ::datasheet::document $config [file join $dir spec.csv] [file join $dir models.csv] \
        [file join $dir run.txt] $lef vref_temperature.svg
} -cleanup {file delete -force $dir} -returnCodes error -result {datasheet: the table has no figures for row idd}

# The spread in mV is sigma/mean times VREF at 27 C: 0.007993 x 0.2948 V at sf.
test datasheet-spread-in-millivolts {the spread in mV equals sigma/mean times VREF at 27 C} -body {
    set text [::datasheet::document $config [file join $measured spec.csv] [file join $measured models.csv] \
        [file join $measured run.txt] $lef vref_temperature.svg]
    set sigma [dict get [lindex [::datasheet::of_corner [::datasheet::of_row \
        [::datasheet::spec_table [file join $measured spec.csv] $corners] spread] sf] 0] value]
    set spread [string range $text [string first "## Spread" $text] end]
    set line [lsearch -inline [split $spread \n] {| sf | *}]
    expr {abs([string trim [lindex [split $line |] 4]] - 1000 * $sigma * 0.2948) < 0.01}
} -result 1

# PLOT
test datasheet-plot-scale {each corner is drawn in mV from its own 27 C value} -body {
    set curve [records tt -40 0.40 tt 125 0.45 ss -40 0.45 ss 125 0.40]
    set svg [::datasheet::plot $curve {tt ss} {tt 0.40 ss 0.45}]
    regexp -all -inline {polyline points="[^"]*"} $svg
} -result {{polyline points="70.0,185.0 530.0,20.0"} {polyline points="70.0,185.0 530.0,350.0"}}

test datasheet-plot-no-nominal {a corner without its 27 C value is refused} -body {
    ::datasheet::plot [records tt -40 0.40 tt 125 0.45] {tt} {ss 0.45}
} -returnCodes error -result {datasheet: no VREF at 27 C for the curve at tt}

test datasheet-plot-one-point {a corner with one point is refused} -body {
    ::datasheet::plot [records tt -40 0.40 tt 125 0.45 ss 27 0.41] {tt ss} {tt 0.40 ss 0.41}
} -returnCodes error -result {datasheet: the VREF curve has fewer than two points at ss}

# FRESHNESS
test datasheet-compare-same {a table equals itself} -body {
    set table [::datasheet::spec_table [file join $cases datasheet_small.csv] $corners]
    ::datasheet::compare $table $table {row where}
} -result {}

test datasheet-compare-within {a figure 0.75% away passes} -body {
    ::datasheet::compare [::datasheet::spec_table [file join $cases datasheet_small_near.csv] $corners] \
        [::datasheet::spec_table [file join $cases datasheet_small.csv] $corners] {row where}
} -result {}

test datasheet-compare-moved {a figure 1.1% away fails} -body {
    ::datasheet::compare [::datasheet::spec_table [file join $cases datasheet_small_moved.csv] $corners] \
        [::datasheet::spec_table [file join $cases datasheet_small.csv] $corners] {row where}
} -result {{tc/ff: committed 53.0, measured now 53.6}}

test datasheet-compare-moved-other-order {a figure 1.1% away fails with the tables swapped} -body {
    ::datasheet::compare [::datasheet::spec_table [file join $cases datasheet_small.csv] $corners] \
        [::datasheet::spec_table [file join $cases datasheet_small_moved.csv] $corners] {row where}
} -result {{tc/ff: committed 53.6, measured now 53.0}}

# A start-up of 4.356 us against 4.456 us is one sample of the bench apart,
# 2.2% of the figure; the binned start-up at fs, -40 C read 9.24042 and
# 9.34043 us on two fresh clones, one sample and 10 ps. The allowance is 1%
# of the greater and 0.1 us: 0.14456 us at 4.456 and 0.19340 at 9.34.
proc settle_record {value {unit us}} {
    dict create row startup where {fs temp=-40} value $value unit $unit netlist layout
}

proc binned_record {value {figure startup.settle_us}} {
    dict create row startup corner fs temp -40 figure $figure value $value
}

test datasheet-compare-settle-step {settling times one sample apart pass, either way round} -body {
    list [::datasheet::compare [list [settle_record 4.356]] [list [settle_record 4.456]] {row where}] \
        [::datasheet::compare [list [settle_record 4.456]] [list [settle_record 4.356]] {row where}] \
        [::datasheet::compare [list [binned_record 9.24042]] [list [binned_record 9.34043]] {row corner temp}] \
        [::datasheet::compare [list [binned_record 9.34043]] [list [binned_record 9.24042]] {row corner temp}]
} -result {{} {} {} {}}

test datasheet-compare-settle-at {settling times apart by 1% and one sample pass, either way round} -body {
    list [::datasheet::compare [list [settle_record 4.356]] [list [settle_record 4.501]] {row where}] \
        [::datasheet::compare [list [settle_record 4.501]] [list [settle_record 4.356]] {row where}]
} -result {{} {}}

test datasheet-compare-settle-past {settling times just over 1% and one sample apart fail, either way round} -body {
    list [llength [::datasheet::compare [list [settle_record 4.356]] [list [settle_record 4.5011]] {row where}]] \
        [llength [::datasheet::compare [list [settle_record 4.5011]] [list [settle_record 4.356]] {row where}]]
} -result {1 1}

test datasheet-compare-settle-volts {a figure in volts gets no step} -body {
    llength [::datasheet::compare [list [settle_record 4.356 V]] [list [settle_record 4.456 V]] {row where}]
} -result 1

test datasheet-compare-settle-binned {the binned table's settling figure gets the step, its TC does not} -body {
    list [::datasheet::compare [list [binned_record 9.83]] [list [binned_record 9.93]] {row corner temp}] \
        [llength [::datasheet::compare [list [binned_record 9.83 tc.tc_ppm]] [list [binned_record 9.93 tc.tc_ppm]] {row corner temp}]]
} -result {{} 1}

test datasheet-compare-missing {a figure on one side only fails, either side} -body {
    set short [::datasheet::spec_table [file join $cases datasheet_small_short.csv] $corners]
    set full [::datasheet::spec_table [file join $cases datasheet_small.csv] $corners]
    list [::datasheet::compare $short $full {row where}] [::datasheet::compare $full $short {row where}]
} -result {{{spread/sf, sigma/mean of 40 samples: committed but not measured now}} {{spread/sf, sigma/mean of 40 samples: measured now but not committed}}}

test datasheet-compare-twice {a figure given twice is refused} -body {
    set twice [::datasheet::spec_table [file join $cases datasheet_small_twice.csv] $corners]
    ::datasheet::compare $twice $twice {row where}
} -returnCodes error -result {datasheet: the figure idd/tt temp=27 is given twice}

# COMMAND
test datasheet-command-check-clean {the committed tables pass against themselves} -body {
    run_generator -check [list [file join $measured spec.csv] [file join $measured models.csv]]
} -result {0 {DATASHEET PASS}}

test datasheet-command-check-stale {a table with one moved figure fails} -body {
    set dir [measured_copy stale tc ff 60]
    lassign [run_generator -check [list [file join $dir spec.csv] [file join $measured models.csv]]] status text
    list $status [lindex [split $text \n] end]
} -cleanup {file delete -force $dir} -result {1 {DATASHEET FAIL}}

test datasheet-command-check-missing {a missing fresh table fails} -body {
    lassign [run_generator -check [list [file join $cases datasheet_nothing.csv] [file join $measured models.csv]]] status text
    list $status [lindex [split $text \n] end]
} -result {1 {DATASHEET FAIL}}

test datasheet-command-usage {an unknown option fails} -body {
    lindex [run_generator -colour red] 0
} -result 1

cleanupTests
