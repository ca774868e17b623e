package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root designs prims wiring.tcl]
source $script
set cases [file join $root tests cases]

proc run_script {args} {
    set channel [open |[list {*}[auto_execok tclsh] $::script {*}$args 2>@1]]
    set text [read $channel]
    set status 0
    if {[catch {close $channel} - options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [string trimright $text]]
}

# SUMS
# wiring_small.spice: 1 fF from a to b, 2.5 fF from a to sub, 0.5 fF from sub to b.
test wiring-small {the body takes 3 fF from either end of a line, 1 fF lies between nets} -body {
    set totals [::wiring::totals [::wiring::capacitors [file join $cases wiring_small.spice]] sub]
    lmap name {total_ff body_ff between_ff} {format %.2f [dict get $totals $name]}
} -result {4.00 3.00 1.00}

test wiring-two-bodies {every net named as a body counts as one} -body {
    set totals [::wiring::totals [::wiring::capacitors [file join $cases wiring_small.spice]] {sub b}]
    lmap name {body_ff between_ff} {format %.2f [dict get $totals $name]}
} -result {4.00 0.00}

test wiring-script {the script prints the three sums} -body {
    run_script [file join $cases wiring_small.spice] sub
} -result {0 {wiring_total_ff = 4.0
wiring_body_ff = 3.0
wiring_between_ff = 1.0}}

# PER NET
# wiring_pieces.spice: x holds 1 fF to g, 2 fF on its piece x__1 and 0.5 fF
# between its pieces; g holds the 1 fF and 4 fF on g__2; gx is another net.
test wiring-nets {a net takes its pieces' capacitance, and a shared capacitor counts on both nets} -body {
    set sums [::wiring::on_nets [::wiring::capacitors [file join $cases wiring_pieces.spice]] {x g}]
    lmap net {x g} {format %.2f [dict get $sums $net]}
} -result {3.50 5.00}

test wiring-nets-script {the script prints one line a net} -body {
    run_script [file join $cases wiring_pieces.spice] -nets g x
} -result {0 {wiring_g_ff = 5.0
wiring_x_ff = 3.5}}

test wiring-nets-none {-nets without a net is a usage error} -body {
    run_script [file join $cases wiring_pieces.spice] -nets
} -result {1 {usage: tclsh wiring.tcl NETLIST -nets NET ?NET ...?}}

# BAD INPUT
test wiring-missing {a missing netlist fails} -body {
    run_script [file join $cases no_such.spice] sub
} -match glob -result {1 {wiring: no netlist at */no_such.spice}}

test wiring-garbled {a value that is not a number fails, naming the line} -body {
    ::wiring::capacitors [file join $cases wiring_garbled.spice]
} -returnCodes error -match glob -result {wiring: */wiring_garbled.spice line 2 is not NAME NODE NODE FARADS: Cw0 a b 1.2x}

test wiring-short-line {a capacitor line without a value fails} -body {
    ::wiring::capacitors [file join $cases wiring_short.spice]
} -returnCodes error -match glob -result {wiring: */wiring_short.spice line 2 is not NAME NODE NODE FARADS: Cw0 a 1e-15}

test wiring-bare {a netlist without capacitors fails rather than reading zero} -body {
    ::wiring::capacitors [file join $cases wiring_bare.spice]
} -returnCodes error -match glob -result {wiring: */wiring_bare.spice holds no capacitor}

test wiring-no-body {the body net must be named} -body {
    run_script [file join $cases wiring_small.spice]
} -result {1 {usage: tclsh wiring.tcl NETLIST BODY ?BODY ...?}}

cleanupTests
