package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root designs vref crossings.tcl]

# Result of a run as run_all keeps it, from a log written here.
proc logged {name text status} {
    set dir [file join [temporaryDirectory] $name]
    file delete -force $dir
    file mkdir $dir
    ::models::write [file join $dir run.log] $text
    return [dict create dir $dir status $status output ""]
}

# HEADER
test crossings-header-continuous {the continuous set takes the process's parameters and the passives' files} -body {
    set lines [::crossings::header continuous sf low]
    list [llength [lsearch -all -glob $lines *parameters_fet_sf.spice*]] \
        [llength [lsearch -all -glob $lines *parameters_res_low.spice*]] \
        [llength [lsearch -all -glob $lines *rescap/res_low__cap_low__lin.spice*]] \
        [llength [lsearch -all -glob $lines *corners/sf.spice*]]
} -result {1 1 1 1}

test crossings-header-binned {the binned set takes its corner file and the passives' r+c files} -body {
    set lines [::crossings::header binned fs high]
    list [llength [lsearch -all -glob $lines *ngspice/corners/fs.spice*]] \
        [llength [lsearch -all -glob $lines *r+c/res_high__cap_high.spice*]] \
        [llength [lsearch -all -glob $lines *continuous*]]
} -result {1 1 0}

test crossings-header-set {an unknown model set is an error} -body {
    ::crossings::header discrete tt typical
} -returnCodes error -result {crossings: no model set discrete}

test crossings-header-missing {a kit without the files is an error} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) /nokit
} -body {
    ::crossings::header binned tt typical
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result {crossings: no model file /nokit/sky130A/libs.tech/ngspice/corners/tt.spice}

# RUNS
test crossings-runs {tc runs once a point, the other benches at each temperature} -body {
    set texts [dict create]
    foreach bench {op startup psrr tc} {
        dict set texts $bench "$bench title\nvdd vdd 0 {vdd}\n.control\nop\n.endc\n.end"
    }
    set runs [::crossings::runs /cells/vref.spice [temporaryDirectory] $texts]
    list [llength $runs] [llength [lsearch -all -glob [lmap run $runs {lindex $run 0}] */tc/*]] \
        [lindex $runs 0 0]
} -result {176 32 continuous/ss_cold/1.8/op/-40}

# FIGURES
test crossings-figures {a clean log gives its figures} -body {
    ::crossings::figures_of run [logged crossings_clean "vref = 0.29\nidd_ua = 5.1\n" 0] {vref idd_ua}
} -result {vref 0.29 idd_ua 5.1}

test crossings-figures-missing {a log without a figure is an error} -body {
    ::crossings::figures_of run [logged crossings_missing "vref = 0.29\n" 0] {vref idd_ua}
} -returnCodes error -result {sizing: the run printed no idd_ua}

test crossings-figures-error {an ngspice error voids the run} -body {
    ::crossings::figures_of ss_cold [logged crossings_error "Error: singular matrix\nvref = 0.29\n" 0] vref
} -returnCodes error -result {crossings: ss_cold: Error: singular matrix}

test crossings-figures-status {a run exiting non-zero is no figure} -body {
    ::crossings::figures_of ff_hot [logged crossings_status "vref = 0.29\n" 2] vref
} -returnCodes error -result {crossings: ff_hot: ngspice exited with status 2}

# TABLE
foreach {name value limit result} {
    max-past 20.01 {max 20} {20.01 (missed)}
    max-inside 19.99 {max 20} 19.99
    min-past 39.99 {min 40} {39.99 (missed)}
    min-inside 40.01 {min 40} 40.01
    failed {} {max 20} failed
} {
    test crossings-mark-$name "a figure of {$value} against $limit" -body {
        ::crossings::mark $value $limit
    } -result $result
}

test crossings-limits {the binding rows give the four limits the table marks} -body {
    ::crossings::limits [file join $root signoff vref.limits.toml]
} -result {idd_ua {max 10} tc_ppm {max 150} psrr_100hz_db {min 40} settle_us {max 20}}

cleanupTests
