namespace eval ::wiring {}

# READER
# Capacitor lines of an extracted netlist as {from to farads}.
proc ::wiring::capacitors {path} {
    if {![file exists $path]} {
        error "wiring: no netlist at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^c} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields - from to value
        if {[llength $fields] != 4 || ![string is double -strict $value] || $value < 0} {
            error "wiring: $path line $number is not NAME NODE NODE FARADS: $line"
        }
        lappend found [list $from $to $value]
    }
    if {![llength $found]} {
        error "wiring: $path holds no capacitor"
    }
    return $found
}

# TOTALS
# Capacitance to the body nets and between the other nets, in fF.
proc ::wiring::totals {capacitors bodies} {
    set body 0.0
    set between 0.0
    foreach capacitor $capacitors {
        lassign $capacitor from to value
        if {$from in $bodies || $to in $bodies} {
            set body [expr {$body + $value * 1e15}]
        } else {
            set between [expr {$between + $value * 1e15}]
        }
    }
    return [dict create total_ff [expr {$body + $between}] body_ff $body between_ff $between]
}

proc ::wiring::main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: tclsh wiring.tcl NETLIST BODY ?BODY ...?"
    }
    set totals [totals [capacitors [lindex $arguments 0]] [lrange $arguments 1 end]]
    dict for {name value} $totals {
        puts [format "wiring_%s = %.1f" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::wiring::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
