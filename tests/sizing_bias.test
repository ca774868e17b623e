package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root designs vref sizing bias.tcl]
set cases [file join $root tests cases]

# The canned runs are of an earlier bias with eight m1 units named m1a to m1h
# and one unit each of m3 and m4; the deck tests use bias.sp itself.
set canned_devices {
    m1a nfet m1b nfet m1c nfet m1d nfet m1e nfet m1f nfet m1g nfet m1h nfet
    m2 nfet mc1 nfet mc2 nfet m3 pfet m4 pfet
}
set netlist_devices $::sizing::bias::devices
set ::sizing::bias::devices $canned_devices

proc bias_case {name} {
    return [file join $::cases sizing_bias_$name.txt]
}

proc bias_text {name} {
    set channel [open [bias_case $name]]
    set text [read $channel]
    close $channel
    return $text
}

# LAW
test bias-law-temperatures {the law keeps the temperatures of the run in order} -body {
    dict get [::sizing::bias::load [bias_case law]] temps
} -result {-40 -15 10 27 50 75 100 125}

test bias-law-current {ib at 27 C is the m3 branch current printed there} -body {
    ::sizing::bias::value_at [::sizing::bias::load [bias_case law]] ib 27
} -result 5.1945061281e-07

test bias-law-copy {the copy into 1.2 V is kept beside ib} -body {
    ::sizing::bias::value_at [::sizing::bias::load [bias_case law]] copy -40
} -result 4.2262036974e-07

test bias-law-keys {the law has exactly the four keys of bias.dict} -body {
    dict keys [::sizing::bias::load [bias_case law]]
} -result {temps ib copy margin}

test bias-law-margin {the margin is the least headroom of any device at each temperature, -40 and 125 C} -body {
    lmap index {0 end} {lindex [dict get [::sizing::bias::load [bias_case law]] margin] $index}
} -result {0.11093 0.089535}

test bias-law-ratio {ib(125)/ib(-40)} -body {
    format %.4f [::sizing::bias::ratio [::sizing::bias::load [bias_case law]]]
} -result 1.5993

test bias-law-limiting {the limiting device, its least headroom, its vds there and the temperature} -body {
    ::sizing::bias::limiting [bias_text law]
} -result {mc2 8.9534656253e-02 2.3327277025e-01 125}

test bias-law-no-point {a temperature the law does not hold is an error} -body {
    ::sizing::bias::value_at [::sizing::bias::load [bias_case law]] ib 0
} -returnCodes error -result {bias: the law has no point at 0 C}

# BROKEN OUTPUT
test bias-missing {a missing output is an error} -body {
    ::sizing::bias::load [bias_case absent]
} -returnCodes error -match glob -result {bias: no output at *sizing_bias_absent.txt}

test bias-garbled {a value that is no number is an error} -body {
    ::sizing::bias::load [bias_case garbled]
} -returnCodes error -result {sizing: ib is printed as 4.93952#4523e-07, not a number}

test bias-truncated {a run cut short at 27 C is an error, not a shorter law} -body {
    ::sizing::bias::load [bias_case truncated]
} -returnCodes error -result {bias: 4 temperatures but 3 values of copy}

test bias-short-device {a device that misses one temperature is an error} -body {
    set lines [split [bias_text law] \n]
    ::sizing::bias::parse [join [lreplace $lines [lsearch $lines {vds_m2 = *}] [lsearch $lines {vds_m2 = *}]] \n]
} -returnCodes error -result {bias: 8 temperatures but 7 values of vds_m2}

test bias-aborted {an aborted op is an error even when values follow} -body {
    ::sizing::bias::parse "op simulation(s) aborted\ntemp = 27\nib = 5e-7\ncopy = 5e-7\n"
} -returnCodes error -result {bias: the run was aborted: op simulation(s) aborted}

test bias-empty {an output without values is an error} -body {
    ::sizing::bias::parse "Circuit: vref bias at tt\n"
} -returnCodes error -result {sizing: the run printed no temp}

# ZERO-CURRENT STATE
test bias-dead {ib below 1 nA is the dead state and is refused} -body {
    ::sizing::bias::load [bias_case dead]
} -returnCodes error -result {bias: ib is 3.1200000000e-13 A at 125 C, the zero-current state}

test bias-dead-copy {a dead copy is refused as well} -body {
    ::sizing::bias::parse [string map {{copy = 4.2262036974e-07} {copy = 2.0e-12}} [bias_text law]]
} -returnCodes error -result {bias: copy is 2.0e-12 A at -40 C, the zero-current state}

# OPERATING POINT
test bias-point-sensitivity {d ib / d vdd and d copy / d vdd in %/V from the two ops} -body {
    set point [::sizing::bias::point_values [bias_text point]]
    list [format %.4f [dict get $point ib_sensitivity]] [format %.4f [dict get $point copy_sensitivity]] [dict get $point node_ncas]
} -result {0.2678 1.0128 9.4114787107e-01}

test bias-point-dead {a dead operating point is refused} -body {
    ::sizing::bias::point_values [join {
        {ib = 4.0e-13} {ib_m2 = 4.0e-13} {copy = 4.0e-13} {ib_low = 3.9e-13} {copy_low = 3.9e-13}
        {node_pbias = 1.8} {node_nbias = 0} {node_ncas = 0} {node_d1 = 0} {node_d2 = 0} {node_s1 = 0}
    } \n]
} -returnCodes error -result {bias: ib is 4.0e-13 A, the zero-current state}

test bias-point-twice {a figure printed twice in the point run is an error} -body {
    ::sizing::bias::point_values [join {
        {ib = 5e-7} {ib = 5e-7} {ib_m2 = 5e-7} {copy = 5e-7} {ib_low = 5e-7} {copy_low = 5e-7}
        {node_pbias = 0.5} {node_nbias = 0.6} {node_ncas = 0.9} {node_d1 = 0.27} {node_d2 = 0.27} {node_s1 = 0.08}
    } \n]
} -returnCodes error -result {bias: the point run printed ib 2 times}

# TIGHTEST CORNER
test bias-tightest {the corner with the least margin, in both orders} -body {
    set laws_a {tt {margin {0.060 0.050}} sf {margin {0.070 0.040}}}
    set laws_b {sf {margin {0.070 0.040}} tt {margin {0.060 0.050}}}
    list [::sizing::bias::tightest $laws_a] [::sizing::bias::tightest $laws_b]
} -result {{sf 0.040} {sf 0.040}}

test bias-tightest-first {the least margin wins when it comes first as well} -body {
    set laws_a {tt {margin {0.030 0.050}} sf {margin {0.070 0.040}}}
    set laws_b {sf {margin {0.070 0.040}} tt {margin {0.030 0.050}}}
    list [::sizing::bias::tightest $laws_a] [::sizing::bias::tightest $laws_b]
} -result {{tt 0.030} {tt 0.030}}

# DECK
set ::sizing::bias::devices $netlist_devices

test bias-deck-threads {every control block starts with one thread} -body {
    set decks [list [::sizing::bias::deck tt] [::sizing::bias::point_deck]]
    lmap deck $decks {
        set lines [split $deck \n]
        lindex $lines [expr {[lsearch -exact $lines .control] + 1}]
    }
} -result {{set num_threads=1} {set num_threads=1}}

test bias-deck-temperatures {the deck loops over the eight temperatures} -body {
    regexp -line -inline {^foreach celsius .*$} [::sizing::bias::deck ss]
} -result {{foreach celsius -40 -15 10 27 50 75 100 125}}

test bias-deck-nodeset {the deck starts the loop at its working point} -body {
    regexp -line -inline {^\.nodeset .*$} [::sizing::bias::deck tt]
} -result {{.nodeset v(pbias)=0.5 v(nbias)=0.6 v(ncas)=0.95}}

test bias-deck-headroom {every bias transistor has a headroom and a vds line} -body {
    set deck [::sizing::bias::deck tt]
    list [llength [regexp -all -line -inline {^print headroom_} $deck]] [llength [regexp -all -line -inline {^print vds_} $deck]]
} -result {23 23}

test bias-deck-branch {ib is the sum of both m3 units' drain currents} -body {
    regexp -line -inline {^let ib = .*$} [::sizing::bias::deck tt]
} -result {{let ib = abs(@m.xbias.xm3_1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xm3_2.msky130_fd_pr__pfet_01v8[id])}}

test bias-deck-branch-missing {a device with no units is an error} -body {
    ::sizing::bias::branch m7
} -returnCodes error -result {bias: the netlist has no unit of m7}

test bias-deck-binned {the binned deck loads the kit's binned library} -body {
    regexp -line -inline {^\.lib .*$} [::sizing::bias::deck sf binned]
} -match glob -result {{.lib "*/libs.tech/ngspice/sky130.lib.spice" sf}}

test bias-deck-set-unknown {a model set that does not exist is an error} -body {
    ::sizing::bias::deck tt nokit
} -returnCodes error -result {sizing: no model set nokit; use continuous or binned}

# TRANSISTORS
test bias-transistors {bias.sp holds sixteen m1 units beside m2, the cascodes and the mirror} -body {
    set found [::sizing::bias::transistors $::sizing::bias::netlist]
    list [llength [lsearch -all -glob [dict keys $found] m1_*]] [lsort [lsearch -all -inline -not -glob [dict keys $found] m1_*]]
} -result {16 {m2 m3_1 m3_2 m4_1 m4_2 mc1 mc2}}

test bias-transistors-missing {a missing netlist is an error} -body {
    ::sizing::bias::transistors [file join $cases nothing.sp]
} -returnCodes error -match glob -result {bias: no netlist at *nothing.sp}

test bias-transistors-none {a netlist without a transistor is an error} -setup {
    set path [file join [temporaryDirectory] resistor_only.sp]
    set channel [open $path w]
    puts $channel "xrb s1 vss vss sky130_fd_pr__res_high_po_0p69 l=55"
    close $channel
} -body {
    ::sizing::bias::transistors $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {bias: * holds no transistor}

# DICT
set ::sizing::bias::devices $canned_devices

test bias-write {bias.dict reads back as the laws} -body {
    set laws [dict create tt [::sizing::bias::load [bias_case law]]]
    set path [file join [temporaryDirectory] sizing_bias.dict]
    ::sizing::bias::write $path $laws
    set channel [open $path]
    set text [read $channel]
    close $channel
    expr {[dict get $text tt ib] eq [dict get $laws tt ib]}
} -cleanup {
    file delete $path
} -result 1

cleanupTests
