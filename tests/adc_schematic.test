package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root designs adc schematic.tcl]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# COMMITTED VIEW
test cmp-committed {cmp.sch is what the generator writes from its group table} -body {
    expr {[::cmp::text] eq [read_text [file join $root designs adc cmp.sch]]}
} -result 1

test cmp-ports {the port symbols come in the subcircuit's order} -body {
    lmap {match net} [regexp -all -inline {\{name=p\d+ lab=(\S+)\}} [::cmp::text]] {set net}
} -result {vdd vss vin vtap clk en bp q}

test cmp-symbol-order {cmp.sym lists its pins in the port order} -body {
    lmap {match net} [regexp -all -inline {\{name=(\S+) dir=} [read_text [file join $root designs adc cmp.sym]]] {set net}
} -result {vdd vss vin vtap clk en bp q}

# DEVICES
test cmp-count {one instance a unit, 53 in all} -body {
    llength [regexp -all -inline {C \{sky130_fd_pr/[np]fet_01v8.sym\}} [::cmp::text]]
} -result 53

test cmp-pair-units {each side of the input pair is four 8/1 pfet units on tail} -body {
    lmap device [::cmp::devices [::cmp::select $::cmp::groups {in_a in_b}]] {
        list [lindex [regexp -inline {name=\S+ W=\S+ L=\S+} [dict get $device attributes]] 0] [dict get $device pins S]
    }
} -result {{{name=in_a_1 W=8 L=1} tail} {{name=in_a_2 W=8 L=1} tail} {{name=in_a_3 W=8 L=1} tail} {{name=in_a_4 W=8 L=1} tail} {{name=in_b_1 W=8 L=1} tail} {{name=in_b_2 W=8 L=1} tail} {{name=in_b_3 W=8 L=1} tail} {{name=in_b_4 W=8 L=1} tail}}

test cmp-no-mult {no instance carries a multiplier other than 1} -body {
    regexp {mult=[02-9]|\sm=} [::cmp::text]
} -result 0

test cmp-labels {every terminal of every device has its own label} -body {
    llength [regexp -all -inline {C \{lab_pin.sym\}} [::cmp::text]]
} -result [expr {53 * 4}]

# SR LATCH LOADING
proc gate_loads {net} {
    set result {}
    foreach {name kind w l units nets} $::cmp::groups {
        if {[lindex $nets 1] eq $net && $name ni {cross_na cross_nb cross_pa cross_pb}} {
            lappend result [list $kind $w/$l $units [lindex $nets 0] [lindex $nets 2]]
        }
    }
    return $result
}

# A gate whose source moves with the latch's state loads its input differently
# in the two states, so every load outside the StrongARM latch sits on a rail.
test cmp-buffer-load {outside the StrongARM latch, la and lb each drive one minimum inverter} -body {
    list [gate_loads la] [gate_loads lb]
} -result {{{pfet 1/0.15 1 la_n vdd} {nfet 1/0.15 1 la_n vss}} {{pfet 1/0.15 1 lb_n vdd} {nfet 1/0.15 1 lb_n vss}}}

test cmp-sr-nor {the SR latch takes only the inverted outputs and its own nodes} -body {
    lsort -unique [lmap name {q_la_p q_qb_p q_la_n q_qb_n qb_lb_p qb_q_p qb_lb_n qb_q_n} {
        lindex [dict get [::cmp::group $::cmp::groups $name] nets] 1
    }]
} -result {la_n lb_n q q_b}

# GROUP CHECK
test cmp-width-limit {a width of 0.42 passes and 0.415 is refused} -body {
    ::cmp::check {m nfet 0.42 1 1 {d g s vss}}
    ::cmp::check {m nfet 0.415 1 1 {d g s vss}}
} -returnCodes error -result {cmp: group m has w 0.415, below the kit's 0.42}

test cmp-length-limit {a length of 0.15 passes and 0.14 is refused} -body {
    ::cmp::check {m pfet 1 0.15 1 {d g s vdd}}
    ::cmp::check {m pfet 1 0.14 1 {d g s vdd}}
} -returnCodes error -result {cmp: group m has l 0.14, below the kit's 0.15}

test cmp-units-zero {no units is refused} -body {
    ::cmp::check {m nfet 1 1 0 {d g s vss}}
} -returnCodes error -result {cmp: group m has 0 units, not a whole count of at least 1}

test cmp-units-fraction {a unit count of 1.5 is refused} -body {
    ::cmp::check {m nfet 1 1 1.5 {d g s vss}}
} -returnCodes error -result {cmp: group m has 1.5 units, not a whole count of at least 1}

test cmp-kind {a device other than nfet or pfet is refused} -body {
    ::cmp::check {r res 1 1 1 {a b c vss}}
} -returnCodes error -result {cmp: group r is res, not nfet or pfet}

test cmp-nets {three nets are refused} -body {
    ::cmp::check {m nfet 1 1 1 {d g s}}
} -returnCodes error -result {cmp: group m has nets {d g s}, not drain, gate, source and bulk}

test cmp-bulk-n {an nfet with its bulk off vss is refused} -body {
    ::cmp::check {m nfet 1 1 1 {d g s tail}}
} -returnCodes error -result {cmp: group m has its bulk on tail}

test cmp-bulk-p {a pfet with its bulk off vdd is refused} -body {
    ::cmp::check {m pfet 1 1 1 {d g s tail}}
} -returnCodes error -result {cmp: group m has its bulk on tail}

test cmp-twice {a group given twice is refused} -body {
    ::cmp::check {m nfet 1 1 1 {d g s vss} m nfet 1 1 1 {d g s vss}}
} -returnCodes error -result {cmp: group m is given twice}

test cmp-garbled {a table that is not six words a group is refused} -body {
    ::cmp::check {m nfet 1 1 1}
} -returnCodes error -result {cmp: the groups are not NAME KIND W L UNITS NETS}

test cmp-unknown {an unknown group name is an error} -body {
    ::cmp::group $::cmp::groups nothing
} -returnCodes error -result {cmp: no group nothing}

cleanupTests
