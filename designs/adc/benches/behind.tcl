set here [file dirname [file normalize [info script]]]
source [file join $here .. .. vref sizing ngspice.tcl]

namespace eval ::behind {
    variable root [file normalize [file join $here .. .. ..]]
}

# REFERENCE
# The reference is not a cell of the converter's configuration, since every
# bench there would then carry its extracted netlist. Its netlist comes from
# signoff extract, a step apart, so one older than the layout is refused.
proc ::behind::reference {root} {
    set path [file join $root build extracted vref.spice]
    set layout [file join $root build vref vref.mag]
    set hint "run signoff extract signoff/vref.toml vref"
    if {![file exists $path]} {
        error "behind: no extracted reference at $path; $hint"
    }
    if {![file exists $layout]} {
        error "behind: no reference layout at $layout; run make first"
    }
    if {[file mtime $path] < [file mtime $layout]} {
        error "behind: $path is older than $layout; $hint again"
    }
    set text [::sizing::read_text $path "behind: cannot read $path"]
    if {![regexp -line {^\.subckt vref vdd vss en vref ibias$} $text]} {
        error "behind: $path holds no subcircuit vref with the ports vdd vss en vref ibias"
    }
    return $path
}

# DECK
# The title stays first; the models and cells that signoff gives and the
# reference follow it.
proc ::behind::deck {deck header netlist reference} {
    set lines [split $deck \n]
    return [join [list [lindex $lines 0] ".include \"$header\"" ".include \"$netlist\"" \
        ".include \"$reference\"" {*}[lrange $lines 1 end]] \n]
}

# MAIN
# The log goes to standard output, where signoff reads the figures and any
# ngspice error.
proc ::behind::main {arguments} {
    variable root
    if {[llength $arguments] != 1} {
        error "behind: usage: tclsh designs/adc/benches/behind.tcl DECK"
    }
    set paths [::sizing::signoff_paths behind]
    set path [lindex $arguments 0]
    set deck [::sizing::read_text $path "behind: no deck at $path"]
    set reference [reference $root]
    dict with paths {}
    puts [::sizing::run $dir bench [deck $deck $header $netlist $reference]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::behind::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
