package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root designs adc encoder.tcl]
source [file join $root designs vref sizing ngspice.tcl]
set cases [file join $root tests cases]
set bench [file join $cases encoder_tb.v]
set netlist [file join $root build adc encoder.v]
set scratch [file join [temporaryDirectory] encoder]
file mkdir $scratch

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# COMMITTED VIEW
test encoder-committed {encoder.sch is what the generator writes from its instance table} -body {
    expr {[::encoder::text] eq [read_text [file join $root designs adc encoder.sch]]}
} -result 1

test encoder-ports {the port symbols come in the subcircuit's order} -body {
    lmap {match net} [regexp -all -inline {\{name=p\d+ lab=(\S+)\}} [::encoder::text]] {set net}
} -result {vdd vss clk en q_1 q_2 q_3 q_4 q_5 q_6 q_7 gclk en_sync d_0 d_1 d_2}

test encoder-port-kinds {inputs are ipin, outputs opin and the supplies iopin} -body {
    lmap {match kind net} [regexp -all -inline {C \{(\w+)\.sym\} \S+ \S+ 0 0 \{name=p\d+ lab=(\S+)\}} [::encoder::text]] {
        list $net $kind
    }
} -result {{vdd iopin} {vss iopin} {clk ipin} {en ipin} {q_1 ipin} {q_2 ipin} {q_3 ipin} {q_4 ipin} {q_5 ipin} {q_6 ipin} {q_7 ipin} {gclk opin} {en_sync opin} {d_0 opin} {d_1 opin} {d_2 opin}}

test encoder-symbol-order {encoder.sym lists its pins in the port order} -body {
    lmap {match net} [regexp -all -inline {\{name=(\S+) dir=} [read_text [file join $root designs adc encoder.sym]]] {set net}
} -result {vdd vss clk en q_1 q_2 q_3 q_4 q_5 q_6 q_7 gclk en_sync d_0 d_1 d_2}

# INSTANCES
test encoder-count {ten kit cells: two dfrtp_1, one dlclkp_1, four fa_1, three dfrtn_1} -body {
    set text [::encoder::text]
    lmap cell {dfrtp_1 dlclkp_1 fa_1 dfrtn_1} {
        llength [regexp -all -inline "C \\{sky130_stdcells/$cell.sym\\}" $text]
    }
} -result {2 1 4 3}

test encoder-kit-only {every instance on the sheet is a kit stdcell, a pin or a label} -body {
    lsort -unique [lmap {match path} [regexp -all -inline {\nC \{([^\}]+)\}} [::encoder::text]] {
        regsub {^sky130_stdcells/.*} $path stdcell
    }]
} -result {iopin.sym ipin.sym lab_pin.sym opin.sym stdcell}

test encoder-supplies {every cell has VPWR and VPB on vdd, VGND and VNB on vss, and the kit's prefix} -body {
    set found [lmap {match attributes} [regexp -all -inline {\{name=x\w+ ([^\}]*)\}} [::encoder::text]] {set attributes}]
    list [llength $found] [lsort -unique $found]
} -result {10 {{VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}}}

# Each label follows its instance and must sit on one of the symbol's pin
# boxes, carrying the table's net for that pin.
test encoder-labels {every signal pin has a label at its pin box with the table's net} -body {
    set wrong {}
    set count 0
    foreach line [split [::encoder::text] \n] {
        if {[regexp {^C \{sky130_stdcells/(\w+)\.sym\} (\S+) (\S+) 0 0 \{name=x(\w+) } $line - cell x y name]} {
            set pins [dict get [::encoder::symbol $cell] pins]
            set nets [lindex [::encoder::instance $::encoder::instances $name] 1]
            continue
        }
        if {[regexp {^C \{lab_pin\.sym\} (\S+) (\S+) 0 \d \{name=l\d+ lab=(\S+)\}} $line - lx ly net]} {
            incr count
            set found ""
            dict for {pin position} $pins {
                if {$position eq [list [expr {$lx - $x}] [expr {$ly - $y}]]} {
                    set found $pin
                }
            }
            if {$found eq "" || [dict get $nets $found] ne $net} {
                lappend wrong "$name $net at $lx $ly"
            }
        }
    }
    list $count $wrong
} -result {43 {}}

# SPICE NETLIST
proc kit_subckt {cell} {
    set library [::encoder::kit libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![regexp -line "^\\.subckt sky130_fd_sc_hd__$cell (.*)\$" [read_text $library] - pins]} {
        error "no .subckt of $cell in $library"
    }
    return [string trim $pins]
}

test encoder-spice-lines {xschem writes one X line an instance, in the pin order of the kit's subcircuit} -body {
    set lines [regexp -all -inline -line {^x\S+ .*$} [read_text [file join $root build adc encoder.spice]]]
    set supplies {VGND vss VNB vss VPB vdd VPWR vdd}
    set wrong {}
    foreach {name cell connections} $::encoder::instances {
        set nets [dict merge $supplies $connections]
        set expected [concat x$name [lmap pin [kit_subckt $cell] {dict get $nets $pin}] sky130_fd_sc_hd__$cell]
        set found [lsearch -all -inline $lines "x$name *"]
        if {$found ne [list [join $expected]]} {
            lappend wrong $name $found
        }
    }
    list [llength $lines] $wrong
} -result {10 {}}

test encoder-symbol-pins {each kit symbol has the kit subcircuit's pins less the supplies, in its order} -body {
    lmap cell {dfrtp_1 dlclkp_1 fa_1 dfrtn_1} {
        set symbol [::encoder::symbol $cell]
        set signals [lmap pin [kit_subckt $cell] {
            if {$pin in {VGND VNB VPB VPWR}} continue
            set pin
        }]
        list [expr {[lsort [dict keys [dict get $symbol pins]]] eq [lsort $signals]}] \
            [expr {[dict get $symbol order] eq [kit_subckt $cell]}]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

# With en low the flip-flops are held in reset whatever the solver's start,
# so the operating point has a single answer. The q pattern counts 5.
test encoder-spice-op {ngspice reads the netlist with the kit's cells: code 5 ahead of the register, the outputs cleared} -body {
    set inputs {q_1 1.8 q_2 1.8 q_3 0 q_4 1.8 q_5 0 q_6 1.8 q_7 1.8}
    set deck [list "encoder operating point" [::sizing::library tt] \
        ".include \"[::encoder::kit libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]\"" \
        ".include \"[file join $root build adc encoder.spice]\"" \
        "vdd vdd 0 1.8" "vclk clk 0 0" "ven en 0 0"]
    dict for {net value} $inputs {
        lappend deck "v$net $net 0 $value"
    }
    lappend deck "xenc vdd 0 clk en q_1 q_2 q_3 q_4 q_5 q_6 q_7 gclk en_sync d_0 d_1 d_2 encoder"
    lappend deck ".control" "set num_threads=1" "op"
    set nets {xenc.code_0 xenc.code_1 xenc.code_2 gclk en_sync d_0 d_1 d_2}
    set names {}
    foreach net $nets {
        set name [string map {xenc. {}} $net]_v
        lappend names $name
        lappend deck "let $name = v($net)" "echo \"$name = \$&$name\""
    }
    lappend deck ".endc" ".end" ""
    set log [::sizing::run [file join $::scratch op] op [join $deck \n]]
    set values [::sizing::values $log $names]
    lmap name $names {
        set volts [lindex [dict get $values $name] 0]
        expr {$volts > 1.7 ? 1 : $volts < 0.1 ? 0 : "mid $volts"}
    }
} -result {1 0 1 0 0 0 0 0}

# VERILOG NETLIST
test encoder-verilog-built {build/adc/encoder.v is what the generator writes} -body {
    expr {[::encoder::verilog] eq [read_text $netlist]}
} -result 1

test encoder-verilog-header {the netlist says it is generated, and its module has the ports in order} -body {
    set text [::encoder::verilog]
    regexp {module encoder \((.*?)\);} $text - declarations
    list [string match "// *generated by designs/adc/encoder.tcl*" [lindex [split $text \n] 0]] \
        [lmap {match net} [regexp -all -inline {(?:input|output|inout) (\w+)} $declarations] {set net}]
} -result {1 {vdd vss clk en q_1 q_2 q_3 q_4 q_5 q_6 q_7 gclk en_sync d_0 d_1 d_2}}

test encoder-verilog-cells {one kit cell an instance, named as in the SPICE netlist} -body {
    lmap {match cell name} [regexp -all -inline {\n    (sky130_fd_sc_hd__\w+) (\w+) \(} [::encoder::verilog]] {
        list $name [string range $cell 17 end]
    }
} -result {{xsync_1 dfrtp_1} {xsync_2 dfrtp_1} {xgate dlclkp_1} {xcount_1 fa_1} {xcount_2 fa_1} {xcount_3 fa_1} {xcount_4 fa_1} {xout_0 dfrtn_1} {xout_1 dfrtn_1} {xout_2 dfrtn_1}}

# INSTANCE CHECK
test encoder-check-table {the instance table passes and names every instance} -body {
    ::encoder::check $::encoder::instances
} -result {sync_1 sync_2 gate count_1 count_2 count_3 count_4 out_0 out_1 out_2}

proc table_with {name cell connections} {
    set table $::encoder::instances
    set index [lsearch -exact $table $name]
    return [lreplace $table $index [expr {$index + 2}] $name $cell $connections]
}

test encoder-check-cell {a cell that the kit does not have is refused} -body {
    ::encoder::check [table_with gate dlclkp_9 {CLK clk GATE en_sync GCLK gclk}]
} -returnCodes error -result {encoder: instance gate is of cell dlclkp_9, which the kit does not have}

test encoder-check-pin {a pin that the cell does not have is refused} -body {
    ::encoder::check [table_with gate dlclkp_1 {CLK clk GATE en_sync GCLK gclk SCE vss}]
} -returnCodes error -result {encoder: instance gate has pin SCE, which dlclkp_1 does not have}

test encoder-check-supply {a supply pin in the table is refused, since the sheet ties the supplies} -body {
    ::encoder::check [table_with gate dlclkp_1 {CLK clk GATE en_sync GCLK gclk VPWR vdd}]
} -returnCodes error -result {encoder: instance gate has pin VPWR, which dlclkp_1 does not have}

test encoder-check-left-out {a signal pin left out is refused} -body {
    ::encoder::check [table_with out_2 dfrtn_1 {CLK_N gclk D code_2 Q d_2}]
} -returnCodes error -result {encoder: instance out_2 leaves pin RESET_B of dfrtn_1 out}

test encoder-check-pin-twice {a pin given twice is refused} -body {
    ::encoder::check [table_with out_2 dfrtn_1 {CLK_N gclk D code_2 RESET_B en_sync Q d_2 D code_1}]
} -returnCodes error -result {encoder: instance out_2 has pin D twice}

test encoder-check-net-word {a net with digits and underscores passes, one with a hyphen is refused} -body {
    ::encoder::check [table_with out_2 dfrtn_1 {CLK_N gclk D code_2 RESET_B en_sync Q d_2}]
    ::encoder::check [table_with out_2 dfrtn_1 {CLK_N gclk D code-2 RESET_B en_sync Q d_2}]
} -returnCodes error -result {encoder: instance out_2 has net "code-2" on D, which is not a word}

test encoder-check-net-digit {a net that starts with a digit is refused} -body {
    ::encoder::check [table_with out_2 dfrtn_1 {CLK_N gclk D 2code RESET_B en_sync Q d_2}]
} -returnCodes error -result {encoder: instance out_2 has net "2code" on D, which is not a word}

test encoder-check-odd {connections that are not pairs are refused} -body {
    ::encoder::check [table_with out_2 dfrtn_1 {CLK_N gclk D code_2 RESET_B en_sync Q}]
} -returnCodes error -result {encoder: instance out_2 has connections {CLK_N gclk D code_2 RESET_B en_sync Q}, not PIN NET pairs}

test encoder-check-twice {an instance given twice is refused} -body {
    ::encoder::check [concat $::encoder::instances {gate dlclkp_1 {CLK clk GATE en_sync GCLK gclk}}]
} -returnCodes error -result {encoder: instance gate is given twice}

test encoder-check-port {a port that reaches no pin is refused} -body {
    ::encoder::check [table_with out_2 dfrtn_1 {CLK_N gclk D code_2 RESET_B en_sync Q d_3}]
} -returnCodes error -result {encoder: port d_2 reaches no pin}

test encoder-check-empty {an empty table is refused} -body {
    ::encoder::check {}
} -returnCodes error -result {encoder: the instances are not NAME CELL {PIN NET ...}}

# LOGIC TEST
# The ones count of q_7..q_1, pattern P being q_k = bit k-1 of P.
set expected {
    0 1 1 2 1 2 2 3 1 2 2 3 2 3 3 4
    1 2 2 3 2 3 3 4 2 3 3 4 3 4 4 5
    1 2 2 3 2 3 3 4 2 3 3 4 3 4 4 5
    2 3 3 4 3 4 4 5 3 4 4 5 4 5 5 6
    1 2 2 3 2 3 3 4 2 3 3 4 3 4 4 5
    2 3 3 4 3 4 4 5 3 4 4 5 4 5 5 6
    2 3 3 4 3 4 4 5 3 4 4 5 4 5 5 6
    3 4 4 5 4 5 5 6 4 5 5 6 5 6 6 7
}

# Clean thermometer patterns, pattern first
set clean {0 0 1 1 3 2 7 3 15 4 31 5 63 6 127 7}

proc distance {a b} {
    set bits 0
    for {set value [expr {$a ^ $b}]} {$value} {set value [expr {$value >> 1}]} {
        incr bits [expr {$value & 1}]
    }
    return $bits
}

proc misses {codes} {
    set result {}
    for {set pattern 0} {$pattern < 128} {incr pattern} {
        set code [lindex $codes $pattern]
        if {$code != [lindex $::expected $pattern]} {
            lappend result "pattern $pattern code $code, not [lindex $::expected $pattern]"
        }
    }
    return $result
}

# A copy of the netlist with a planted bug from tests/cases.
proc netlist_patched {name} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file mkdir [file join $dir build adc]
    file copy -force $::netlist [file join $dir build adc encoder.v]
    exec patch -s -p1 -d $dir < [file join $::cases encoder_$name.patch]
    return [file join $dir build adc encoder.v]
}

proc simulate {name path} {
    ::encoder::simulate [file join $::scratch $name] $::bench $path
}

# The testbench runs once for the tests of the netlist as built.
proc output {} {
    if {![info exists ::output]} {
        set ::output [simulate built $::netlist]
    }
    return $::output
}

# The value of a line that the testbench prints exactly once
proc once {output pattern} {
    set found [regexp -all -inline -line "^$pattern (\\S+)\$" $output]
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] lines \"$pattern\" in the testbench's output, not one"
    }
    return [lindex $found 1]
}

test encoder-logic-table {every one of the 128 patterns gives the code of the table} -body {
    misses [::encoder::codes [output]]
} -result {}

test encoder-logic-clean {the eight clean thermometer codes are exact} -body {
    set codes [::encoder::codes [output]]
    set result {}
    dict for {pattern code} $clean {
        if {[lindex $codes $pattern] != $code} {
            lappend result "pattern $pattern code [lindex $codes $pattern], not $code"
        }
    }
    set result
} -result {}

test encoder-logic-bubbles {each of the 36 single-bubble patterns is within one LSB of its nearest clean codes} -body {
    set codes [::encoder::codes [output]]
    set count 0
    set result {}
    for {set pattern 0} {$pattern < 128} {incr pattern} {
        if {[dict exists $clean $pattern]} {
            continue
        }
        set nearest [lmap {thermometer code} $clean {
            if {[distance $pattern $thermometer] != 1} continue
            set code
        }]
        if {![llength $nearest]} {
            continue
        }
        incr count
        set code [lindex $codes $pattern]
        foreach near $nearest {
            if {abs($code - $near) > 1} {
                lappend result "pattern $pattern code $code, clean code $near"
            }
        }
    }
    list $count $result
} -result {36 {}}

test encoder-logic-held {d_2..d_0 stay 0 over clocks while en is low, before and after the window} -body {
    lmap {match code} [regexp -all -inline -line {^held pattern \d+ code (\S+)$} [output]] {set code}
} -result {0 0 0 0 0 0 0}

test encoder-logic-cleared {d_2..d_0 clear before the next rising edge of clk when en falls} -body {
    once [output] "cleared code"
} -result 0

test encoder-logic-sync {en_sync rises on the second rising edge of clk after en} -body {
    once [output] "en_sync edge"
} -result 2

test encoder-logic-gclk {gclk carries no edge while en_sync is low} -body {
    once [output] "gclk edges while disabled"
} -result 0

# PLANTED BUGS
test encoder-bug-count {a count that takes q_6 twice and q_7 never misses the 64 patterns where they differ} -body {
    set misses [misses [::encoder::codes [simulate q7_dropped [netlist_patched q7_dropped]]]]
    list [llength $misses] [lindex $misses 0] [expr {"pattern 63 code 7, not 6" in $misses}]
} -result {64 {pattern 32 code 2, not 1} 1}

test encoder-bug-one-stage {a synchroniser of one stage raises en_sync on the first edge} -body {
    once [simulate one_stage [netlist_patched one_stage]] "en_sync edge"
} -result 1

test encoder-bug-gate {a clock gate on en passes gclk edges before en_sync rises} -body {
    expr {[once [simulate gate_en [netlist_patched gate_en]] "gclk edges while disabled"] > 0}
} -result 1

# SIMULATION FAILURES
test encoder-simulate-missing {a missing netlist fails} -body {
    simulate missing [file join $scratch no_such_netlist.v]
} -returnCodes error -match glob -result {encoder: no file *no_such_netlist.v}

test encoder-simulate-compile {a netlist that does not compile fails} -body {
    simulate unknown_cell [netlist_patched unknown_cell]
} -returnCodes error -match glob -result {encoder: iverilog failed on *encoder_tb.v: *sky130_fd_sc_hd__fa_9*}

# READER
test encoder-codes-127 {127 lines, pattern 64 left out, fail} -body {
    ::encoder::codes [read_text [file join $cases encoder_127.txt]]
} -returnCodes error -result {encoder: no code for pattern 64}

test encoder-codes-garbled {a code of x fails} -body {
    ::encoder::codes [read_text [file join $cases encoder_garbled.txt]]
} -returnCodes error -result {encoder: garbled line "pattern 77 code x"}

test encoder-codes-duplicate {a pattern printed twice fails} -body {
    ::encoder::codes [read_text [file join $cases encoder_duplicate.txt]]
} -returnCodes error -result {encoder: pattern 5 is printed twice}

test encoder-codes-range {pattern 127 is read and pattern 128 fails} -body {
    set text [read_text [file join $cases encoder_127.txt]]
    ::encoder::codes "$text\npattern 64 code 1\n"
    ::encoder::codes "$text\npattern 64 code 1\npattern 128 code 1\n"
} -returnCodes error -result {encoder: garbled line "pattern 128 code 1"}

test encoder-codes-code {a code of 8 fails} -body {
    ::encoder::codes "pattern 3 code 8\n"
} -returnCodes error -result {encoder: garbled line "pattern 3 code 8"}

test encoder-codes-none {output without pattern lines fails} -body {
    ::encoder::codes "encoder_tb.v:85: \$finish called at 0 (1ps)\n"
} -returnCodes error -match glob -result {encoder: no code for pattern 0, 1, 2, *, 127}

file delete -force $scratch
cleanupTests
