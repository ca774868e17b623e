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

# Capacitance on each named net in fF, its pieces NET__N included. A
# capacitor between two nets counts on both, one between two pieces of a net
# once.
proc ::wiring::on_nets {capacitors nets} {
    set result [dict create]
    foreach net $nets {
        set sum 0.0
        foreach capacitor $capacitors {
            lassign $capacitor from to value
            if {[piece $from $net] || [piece $to $net]} {
                set sum [expr {$sum + $value * 1e15}]
            }
        }
        dict set result $net $sum
    }
    return $result
}

proc ::wiring::piece {node net} {
    return [expr {$node eq $net || [string match ${net}__* $node]}]
}

proc ::wiring::main {arguments} {
    if {[lindex $arguments 1] eq "-nets"} {
        if {[llength $arguments] < 3} {
            error "usage: tclsh wiring.tcl NETLIST -nets NET ?NET ...?"
        }
        dict for {net value} [on_nets [capacitors [lindex $arguments 0]] [lrange $arguments 2 end]] {
            puts [format "wiring_%s_ff = %.1f" $net $value]
        }
        return
    }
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
