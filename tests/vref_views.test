package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root designs vref sizing ngspice.tcl]
set symbol [file join $root designs vref vref.sym]
set bench [file join $root designs vref benches op.sp]
set netlist [file join $root build vref vref.spice]
set testbench [file join $root build vref op_tb.spice]
set cases [file join $root tests cases]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

proc read_text {path} {
    return [::sizing::read_text $path "views: no file at $path; run make first"]
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# SYMBOL PINS
# xschem orders a symbol's pins by sim_pinnumber where every pin has one, and
# by their order in the file otherwise. pinnumber plays no part.
proc symbol_pins {text} {
    set pins {}
    foreach line [split $text \n] {
        if {![regexp {^B 5 \S+ \S+ \S+ \S+ \{(.*)\}\s*$} $line - attributes]} {
            continue
        }
        if {![regexp {(?:^|\s)name=(\S+)} $attributes - name]} {
            error "views: a pin without a name in \"$line\""
        }
        set direction ""
        regexp {(?:^|\s)dir=(\S+)} $attributes - direction
        set number ""
        regexp {(?:^|\s)sim_pinnumber=(\S+)} $attributes - number
        lappend pins [list $name $direction $number]
    }
    if {![llength $pins]} {
        error "views: the symbol has no pins"
    }
    set numbers [lmap pin $pins {lindex $pin 2}]
    if {"" ni $numbers} {
        set pins [lsort -integer -index 2 $pins]
    } elseif {[lsort -unique $numbers] ne {{}}} {
        error "views: only some pins have a sim_pinnumber"
    }
    return [lmap pin $pins {lrange $pin 0 1}]
}

proc subckt_ports {text} {
    if {![regexp -line {^\.subckt\s+vref\s+(.*\S)\s*$} $text - ports]} {
        error "views: no .subckt vref line"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Directions of the schematic's pins, from xschem's PININFO comment.
proc pin_directions {text} {
    if {![regexp -line {^\*\.PININFO\s+(.*\S)\s*$} $text - fields]} {
        error "views: no PININFO line"
    }
    set directions {}
    foreach field [regexp -all -inline {\S+} $fields] {
        lassign [split $field :] name code
        dict set directions $name [dict get {B inout I in O out} $code]
    }
    return $directions
}

# TESTBENCH DECK
# The element lines of the testbench's top level, by lower-case name, with
# continuation lines joined. Lines inside .subckt and .ends are vref's own.
proc top_elements {text} {
    set elements [dict create]
    set depth 0
    set last ""
    foreach line [split $text \n] {
        set line [string trimright $line]
        set word [string tolower [lindex [regexp -inline {^\S*} $line] 0]]
        if {[string match +* $line]} {
            if {$last ne ""} {
                dict append elements $last " [string trim [string range $line 1 end]]"
            }
            continue
        }
        set last ""
        if {$word eq "" || [string match {\**} $word]} {
            continue
        }
        if {$word eq ".subckt"} {
            incr depth
        } elseif {$word eq ".ends"} {
            incr depth -1
        } elseif {$depth == 0 && ![string match .* $word]} {
            if {[dict exists $elements $word]} {
                error "views: the testbench has $word twice"
            }
            dict set elements $word $line
            set last $word
        }
    }
    return $elements
}

# The op bench with its supply, enable and instance lines replaced by the
# testbench's. Both must hold exactly these four, once each, and the title
# line stays.
proc testbench_deck {bench_text testbench_text} {
    set names {vdd ven vibias xdut}
    set elements [top_elements $testbench_text]
    if {[lsort [dict keys $elements]] ne [lsort $names]} {
        error "views: the testbench holds \"[lsort [dict keys $elements]]\", not \"$names\""
    }
    set bench_lines [split $bench_text \n]
    set lines [lrange $bench_lines 0 0]
    set count [dict create]
    set skipping 0
    foreach line [lrange $bench_lines 1 end] {
        if {$skipping && [string match +* $line]} {
            continue
        }
        set skipping 0
        set word [string tolower [lindex [regexp -inline {^\S*} $line] 0]]
        if {[lsearch -exact $names $word] >= 0} {
            dict incr count $word
            lappend lines [dict get $elements $word]
            set skipping 1
            continue
        }
        lappend lines $line
    }
    foreach name $names {
        if {![dict exists $count $name] || [dict get $count $name] != 1} {
            error "views: the op bench has no single $name line"
        }
    }
    return [join $lines \n]
}

# Runs a deck on the continuous models at tt, 27 C and 1.8 V, with the
# reference's schematic netlist, one thread, and returns vref and idd_ua as
# printed.
proc op_figures {dir name deck} {
    global netlist
    read_text $netlist
    file delete -force $dir
    file mkdir $dir
    write_text [file join $dir .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
    set header [list [::sizing::library tt] ".temp 27" ".param vdd=1.8" ".include \"$netlist\""]
    set deck [join [linsert [split $deck \n] 1 {*}$header] \n]
    set figures [::sizing::values [::sizing::run $dir $name $deck] {vref idd_ua}]
    return [list [join [dict get $figures vref]] [join [dict get $figures idd_ua]]]
}

# The op bench on the testbench's lines and as it stands must print the same
# vref and idd_ua.
proc check_testbench {dir testbench_text} {
    global bench
    set bench_text [read_text $bench]
    set deck [testbench_deck $bench_text $testbench_text]
    lassign [op_figures [file join $dir testbench] op_tb $deck] vref idd
    lassign [op_figures [file join $dir bench] op $bench_text] bench_vref bench_idd
    if {$vref ne $bench_vref || $idd ne $bench_idd} {
        error "views: the testbench reads vref = $vref, idd_ua = $idd where the op bench reads vref = $bench_vref, idd_ua = $bench_idd"
    }
    return [list $vref $idd]
}

# PIN ORDER
test views-pin-order {the symbol's pins are in the order of the netlist's .subckt line} -body {
    list [lmap pin [symbol_pins [read_text $symbol]] {lindex $pin 0}] [subckt_ports [read_text $netlist]]
} -result {{vdd vss en vref ibias} {vdd vss en vref ibias}}

test views-pin-directions {the symbol's pin directions are the schematic's} -body {
    set directions [dict create]
    foreach pin [symbol_pins [read_text $symbol]] {
        dict set directions {*}$pin
    }
    list [lsort -stride 2 $directions] [lsort -stride 2 [pin_directions [read_text $netlist]]]
} -result {{en in ibias inout vdd inout vref out vss inout} {en in ibias inout vdd inout vref out vss inout}}

test views-pin-number {sim_pinnumber orders the pins over their order in the file} -body {
    symbol_pins "B 5 0 0 1 1 {name=b dir=in sim_pinnumber=2}\nB 5 0 0 1 1 {name=a dir=out sim_pinnumber=1}"
} -result {{a out} {b in}}

test views-pin-number-partial {a symbol with some pins numbered is an error} -body {
    symbol_pins "B 5 0 0 1 1 {name=b dir=in sim_pinnumber=2}\nB 5 0 0 1 1 {name=a dir=out}"
} -returnCodes error -result {views: only some pins have a sim_pinnumber}

# OP BENCH ON THE TESTBENCH
test views-ground {ngspice reads the testbench's GND as node 0} -constraints ngspice -setup {
    set dir [file join [temporaryDirectory] views_ground]
    file mkdir $dir
} -body {
    write_text [file join $dir .spiceinit] "set num_threads=1\n"
    set log [::sizing::run $dir ground "ground\nv1 a GND 1\nr1 a 0 1k\n.control\nop\necho \"i_ma = \$&i(v1)\"\n.endc\n.end\n"]
    expr {[lindex [dict get [::sizing::values $log i_ma] i_ma] 0] * 1000}
} -cleanup {
    file delete -force $dir
} -result -1.0

test views-op-testbench {the testbench netlist gives the op bench's vref and idd_ua to the printed digit} -constraints ngspice -setup {
    set dir [file join [temporaryDirectory] views_testbench]
} -body {
    lassign [check_testbench $dir [read_text $testbench]] vref idd
    list [expr {$vref > 0.3 && $vref < 0.5}] [expr {$idd > 1 && $idd < 20}]
} -cleanup {
    file delete -force $dir
} -result {1 1}

test views-op-swapped {a testbench with en and vss swapped at the instance reads other figures} -constraints ngspice -setup {
    set dir [file join [temporaryDirectory] views_swapped]
} -body {
    check_testbench $dir [read_text [file join $cases views_tb_swapped.spice]]
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {views: the testbench reads vref = 1.8*, idd_ua = * where the op bench reads vref = 0.4*, idd_ua = *}

test views-missing-symbol {a testbench netlisted without the symbol is an error} -body {
    testbench_deck [read_text $bench] [read_text [file join $cases views_tb_missing_symbol.spice]]
} -returnCodes error -result {views: the testbench holds "vdd ven vibias", not "vdd ven vibias xdut"}

test views-missing-netlist {a missing testbench netlist is an error} -body {
    testbench_deck [read_text $bench] [read_text [file join $cases no_such_testbench.spice]]
} -returnCodes error -match glob -result {views: no file at *no_such_testbench.spice; run make first}

test views-element-twice {a testbench with an element twice is an error} -body {
    testbench_deck [read_text $bench] "vdd vdd GND 1\nven en GND 1\nxdut vdd GND en vref vref\nXDUT vdd GND en vref vref\n"
} -returnCodes error -result {views: the testbench has xdut twice}

test views-subckt-skipped {elements inside a subcircuit are not the testbench's} -body {
    top_elements ".subckt vref a b\nr1 a b 1\n+ m=1\n.ends\nvdd vdd GND {vdd}\n+ dc 1\n"
} -result {vdd {vdd vdd GND {vdd} dc 1}}

cleanupTests
