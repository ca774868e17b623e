set here [file dirname [file normalize [info script]]]
source [file join $here .. .. vref sizing ngspice.tcl]

namespace eval ::tap {
    variable root [file normalize [file join $here .. .. ..]]
    variable segment 1.25meg
}

# REFERENCE RUN
# The converter's ladder is eight equal segments on vref, drawn here as ideal
# 1.25 MOhm resistors, so vref is loaded as in the converter.
proc ::tap::reference_deck {header reference} {
    variable segment
    set lines [list "reference tap 1 under the converter's ladder" \
        ".include \"$header\"" ".include \"$reference\"" \
        "vdd vdd 0 \{vdd\}" "ven en 0 \{vdd\}" "xref vdd 0 en vref vdd vref"]
    set upper vref
    for {set index 7} {$index >= 0} {incr index -1} {
        set lower [expr {$index ? "tap_$index" : "0"}]
        lappend lines "rseg_[expr {$index + 1}] $upper $lower $segment"
        set upper $lower
    }
    lappend lines \
        ".nodeset v(xref.pbias)=0.57 v(xref.nbias)=0.63 v(xref.ncas)=0.92 v(xref.x)=1.32" \
        ".nodeset v(xref.su)=0" \
        .control op "let tap_v = v(tap_1)" {echo "tap_v = $&tap_v"} .endc .end
    return "[join $lines \n]\n"
}

proc ::tap::value {log} {
    set tap [lindex [dict get [::sizing::values $log tap_v] tap_v] 0]
    if {$tap <= 0} {
        error "tap: the reference gives tap 1 at $tap V, so it has not started"
    }
    return $tap
}

# BENCH RUN
# The bench's own deck, with the models and cells that signoff gives and its
# one tap parameter set to the measured tap.
proc ::tap::bench_deck {deck header netlist tap} {
    set lines [split $deck \n]
    set places [lsearch -all -regexp $lines {^\s*\.param\s+tap\s*=}]
    if {[llength $places] != 1} {
        error "tap: the deck sets tap [llength $places] times, not once"
    }
    lset lines [lindex $places 0] ".param tap = $tap"
    set body [lrange $lines 1 end]
    return [join [list [lindex $lines 0] ".include \"$header\"" ".include \"$netlist\"" {*}$body] \n]
}

# MAIN
# Both logs go to standard output, where signoff reads the figures and any
# ngspice error.
proc ::tap::main {arguments} {
    variable root
    if {[llength $arguments] != 1} {
        error "tap: usage: tclsh designs/adc/benches/tap.tcl DECK"
    }
    set paths [::sizing::signoff_paths tap]
    set deck [::sizing::read_text [lindex $arguments 0] "tap: no deck at [lindex $arguments 0]"]
    set reference [file join $root build vref vref.spice]
    if {![file exists $reference]} {
        error "tap: no reference netlist at $reference; run make first"
    }
    dict with paths {}

    set log [::sizing::run $dir reference [reference_deck $header $reference]]
    puts $log
    set tap [value $log]
    puts [::sizing::run $dir bench [bench_deck $deck $header $netlist $tap]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::tap::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
