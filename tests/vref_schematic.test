package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root designs vref schematic.tcl]

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set result_path [file join $root designs vref sizing result.tcl]
set bias_path [file join $root designs vref sizing bias.sp]

# COMMITTED VIEW
test schematic-committed {vref.sch is what the generator writes from the committed sizing} -body {
    set path [file join [temporaryDirectory] vref_regenerated.sch]
    ::schematic::write $result_path $bias_path $path
    expr {[read_text $path] eq [read_text [file join $root designs vref vref.sch]]}
} -cleanup {
    file delete $path
} -result 1

# SIZING
test schematic-sizing-missing {no result file is an error} -body {
    ::schematic::sizing [file join [temporaryDirectory] nothing.tcl]
} -returnCodes error -match glob -result {schematic: no sizing result at *nothing.tcl}

test schematic-sizing-key {a result without the mp size is an error} -setup {
    set path [file join [temporaryDirectory] no_mp.tcl]
    set text [read_text $result_path]
    regsub {\n\s*mp \{[^\}]*\}} $text "" text
    write_text $path $text
} -body {
    ::schematic::sizing $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {schematic: * has no mp w}

test schematic-sizing-count {a unit count of 1.5 is an error} -setup {
    set path [file join [temporaryDirectory] half_unit.tcl]
    write_text $path [string map {"m6 {units 1}" "m6 {units 1.5}"} [read_text $result_path]]
} -body {
    ::schematic::sizing $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {schematic: m6 units in * is 1.5, not a whole count}

test schematic-sizing-garbled {a result that does not run is an error} -setup {
    set path [file join [temporaryDirectory] garbled.tcl]
    write_text $path "set vref_sizing \{mn \{w 4"
} -body {
    ::schematic::sizing $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {schematic: * does not run: *}

# BIAS
test schematic-bias-rows {bias.sp gives one row for each comment} -body {
    lmap row [::schematic::bias $bias_path] {llength $row}
} -result {4 2 16 1 22}

test schematic-bias-ports {a bias with other ports is an error} -setup {
    set path [file join [temporaryDirectory] bias_ports.sp]
    write_text $path ".subckt vref_bias vdd vss pbias nbias\n.ends vref_bias\n"
} -body {
    ::schematic::bias $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {schematic: vref_bias in * has ports vdd vss pbias nbias}

test schematic-bias-open {a bias without .ends is an error} -setup {
    set path [file join [temporaryDirectory] bias_open.sp]
    write_text $path ".subckt vref_bias vdd vss pbias nbias ncas\nxm3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16\n"
} -body {
    ::schematic::bias $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {schematic: * holds no complete vref_bias}

test schematic-bias-device {a device the generator cannot draw is an error} -body {
    ::schematic::bias_device "xq c b e sky130_fd_pr__npn_05v5_W1p00L1p00"
} -returnCodes error -result {schematic: bias line "xq c b e sky130_fd_pr__npn_05v5_W1p00L1p00" uses sky130_fd_pr__npn_05v5_W1p00L1p00}

test schematic-bias-high-po {a res_high_po segment of the bias keeps its model} -body {
    dict get [::schematic::bias_device "xrb_1 s1 rb1 vss sky130_fd_pr__res_high_po_0p69 l=55"] attributes
} -result {name=rb_1 L=55 mult=1 model=res_high_po_0p69 spiceprefix=X}

test schematic-bias-wrapped {the long bias rows wrap before they reach the core, drawn from x = 2800} -body {
    set path [file join [temporaryDirectory] wrapped.sch]
    ::schematic::write $result_path $bias_path $path
    set widest 0
    foreach line [split [read_text $path] \n] {
        if {[regexp {^C \{sky130_fd_pr/\S+\} (-?\d+) -?\d+ .*\{name=(m1_|rb_|rc_)} $line - x]} {
            set widest [expr {max($widest, $x)}]
        }
    }
    expr {$widest > 0 && $widest < 2800 - 260}
} -cleanup {
    file delete $path
} -result 1

# DEVICES
test schematic-chain {a chain of three runs from one end to the other through numbered nodes} -body {
    lmap segment [::schematic::chain r1 x g 3 20] {dict get $segment pins}
} -result {{P x M r1_1 B vss} {P r1_1 M r1_2 B vss} {P r1_2 M g B vss}}

cleanupTests
