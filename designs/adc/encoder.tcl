set here [file dirname [file normalize [info script]]]
source [file join $here .. sheet.tcl]

namespace eval ::encoder {
    variable ports {vdd vss clk en q_1 q_2 q_3 q_4 q_5 q_6 q_7 gclk en_sync d_0 d_1 d_2}
    variable directions {
        vdd inout vss inout clk input en input q_1 input q_2 input q_3 input q_4 input
        q_5 input q_6 input q_7 input gclk output en_sync output d_0 output d_1 output
        d_2 output
    }

    # INSTANCES
    # Each is NAME CELL {PIN NET ...} with the kit cell's signal pins; every
    # cell's VPWR and VPB are on vdd and its VGND and VNB on vss.
    # The code is the count of comparators that are high, so one comparator
    # out of order moves it by one LSB at most. The enable is cleared at
    # once when en falls and set two rising edges of clk after en rises; the
    # clock gate takes it only while clk is low.
    variable instances {
        sync_1   dfrtp_1  {CLK clk D en RESET_B en Q sync_1}
        sync_2   dfrtp_1  {CLK clk D sync_1 RESET_B en Q en_sync}
        gate     dlclkp_1 {CLK clk GATE en_sync GCLK gclk}

        count_1  fa_1     {A q_1 B q_2 CIN q_3 SUM sum_1 COUT carry_1}
        count_2  fa_1     {A q_4 B q_5 CIN q_6 SUM sum_2 COUT carry_2}
        count_3  fa_1     {A sum_1 B sum_2 CIN q_7 SUM code_0 COUT carry_3}
        count_4  fa_1     {A carry_1 B carry_2 CIN carry_3 SUM code_1 COUT code_2}

        out_0    dfrtn_1  {CLK_N gclk D code_0 RESET_B en_sync Q d_0}
        out_1    dfrtn_1  {CLK_N gclk D code_1 RESET_B en_sync Q d_1}
        out_2    dfrtn_1  {CLK_N gclk D code_2 RESET_B en_sync Q d_2}
    }

    variable library sky130_fd_sc_hd

    # Instances drawn together in the schematic, one row each
    variable blocks {
        {SYNCHRONISER AND CLOCK GATE} {sync_1 sync_2 gate}
        {ONES COUNT} {count_1 count_2 count_3 count_4}
        {OUTPUT REGISTER} {out_0 out_1 out_2}
    }
    variable port_symbols {input ipin.sym output opin.sym inout iopin.sym}
    variable pitch 400
    variable row_height 250
}

# KIT SYMBOLS
proc ::encoder::kit {args} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "encoder: PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) sky130A {*}$args]
}

# The kit's stdcell symbols carry the supplies as attributes, so their pin
# boxes are the signal pins only. The order is that of the symbol's format
# string, which is the order xschem netlists.
proc ::encoder::symbol {cell} {
    set path [kit libs.tech xschem sky130_stdcells $cell.sym]
    if {![file isfile $path]} {
        error "encoder: the kit has no cell $cell"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set pins [dict create]
    foreach {match x1 y1 x2 y2 attributes} [regexp -all -inline {\nB 5 (\S+) (\S+) (\S+) (\S+) \{([^\}]*)\}} $text] {
        if {![regexp {\mname=(\S+)} $attributes - pin]} {
            error "encoder: a pin box of $path has no name"
        }
        dict set pins $pin [list [expr {round(($x1 + $x2) / 2.0)}] [expr {round(($y1 + $y2) / 2.0)}]]
    }
    if {![regexp {\nformat="@name ([^"]*) @prefix} $text - format]} {
        error "encoder: $path has no format string"
    }
    set order [lmap field $format {string trimleft $field @}]
    return [dict create path sky130_stdcells/$cell.sym pins $pins order $order]
}

# INSTANCE CHECK
proc ::encoder::word {name} {
    regexp {^[A-Za-z][A-Za-z0-9_]*$} $name
}

proc ::encoder::check {instances} {
    variable ports
    if {[llength $instances] == 0 || [llength $instances] % 3} {
        error "encoder: the instances are not NAME CELL {PIN NET ...}"
    }
    set names {}
    set nets {}
    foreach {name cell connections} $instances {
        if {![word $name]} {
            error "encoder: instance name $name is not a word"
        }
        if {$name in $names} {
            error "encoder: instance $name is given twice"
        }
        lappend names $name
        if {![word $cell] || [catch {symbol $cell} symbol]} {
            error "encoder: instance $name is of cell $cell, which the kit does not have"
        }
        if {[llength $connections] % 2} {
            error "encoder: instance $name has connections {$connections}, not PIN NET pairs"
        }
        set given {}
        foreach {pin net} $connections {
            if {![dict exists $symbol pins $pin]} {
                error "encoder: instance $name has pin $pin, which $cell does not have"
            }
            if {$pin in $given} {
                error "encoder: instance $name has pin $pin twice"
            }
            lappend given $pin
            if {![word $net]} {
                error "encoder: instance $name has net \"$net\" on $pin, which is not a word"
            }
            lappend nets $net
        }
        foreach pin [dict keys [dict get $symbol pins]] {
            if {$pin ni $given} {
                error "encoder: instance $name leaves pin $pin of $cell out"
            }
        }
    }
    foreach port $ports {
        if {$port ni {vdd vss} && $port ni $nets} {
            error "encoder: port $port reaches no pin"
        }
    }
    return $names
}

# SHEET
proc ::encoder::instance {instances name} {
    foreach {instance cell connections} $instances {
        if {$instance eq $name} {
            return [list $cell $connections]
        }
    }
    error "encoder: no instance $name"
}

# The kit symbols' format starts with the bare name, so the name carries the
# x that makes its SPICE line a subcircuit call.
proc ::encoder::device {name cell connections} {
    variable library
    set symbol [symbol $cell]
    set attributes "name=x$name VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=${library}__"
    return [list $symbol [dict create attributes $attributes pins $connections]]
}

proc ::encoder::text {} {
    variable instances
    variable blocks
    variable ports
    variable directions
    variable port_symbols
    variable pitch
    variable row_height
    set ::sheet::label_count 0

    set names [check $instances]
    set drawn {}
    dict for {title members} $blocks {
        foreach name $members {
            if {$name in $drawn} {
                error "encoder: instance $name is in two blocks"
            }
            lappend drawn $name
        }
    }
    foreach name $names {
        if {$name ni $drawn} {
            error "encoder: instance $name is in no block"
        }
    }

    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines "T {Written by designs/adc/encoder.tcl from its instance table. Run it again rather than editing.} -560 -200 0 0 0.5 0.5 {}"
    lappend lines "T {PORTS} -560 -100 0 0 0.8 0.8 {}"
    set index 0
    foreach net $ports {
        set pin [dict get $port_symbols [dict get $directions $net]]
        lappend lines "C {$pin} -500 [expr {40 * $index}] 0 0 {name=p[incr index] lab=$net}"
    }

    set y 0
    dict for {title members} $blocks {
        lappend lines "T {$title} -60 [expr {$y - 120}] 0 0 0.8 0.8 {}"
        set x 0
        foreach name $members {
            lassign [device $name {*}[instance $instances $name]] symbol device
            lappend lines {*}[::sheet::place $symbol $device $x $y]
            incr x $pitch
        }
        incr y $row_height
    }
    return "[join $lines \n]\n"
}

# VERILOG
# The supplies are joined only under USE_POWER_PINS, the kit's own switch
# between its models with and without power pins. Instances keep the x of
# the SPICE names, because a Verilog instance may not share its name with a
# net (sync_1).
proc ::encoder::verilog {} {
    variable instances
    variable ports
    variable directions
    variable library
    check $instances

    set lines [list "// Structural netlist of the encoder, generated by designs/adc/encoder.tcl from its instance table." ""]
    lappend lines "module encoder ("
    set declarations [lmap net $ports {format "    %s %s" [dict get $directions $net] $net}]
    lappend lines [join $declarations ",\n"] ");" ""

    set wires {}
    foreach {name cell connections} $instances {
        foreach {pin net} $connections {
            if {$net ni $ports && $net ni $wires} {
                lappend wires $net
            }
        }
    }
    foreach net $wires {
        lappend lines "    wire $net;"
    }

    foreach {name cell connections} $instances {
        lappend lines "" "    ${library}__$cell x$name ("
        lappend lines "`ifdef USE_POWER_PINS"
        lappend lines "        .VPWR(vdd)," "        .VGND(vss)," "        .VPB(vdd)," "        .VNB(vss),"
        lappend lines "`endif"
        set terminals [lmap {pin net} $connections {format "        .%s(%s)" $pin $net}]
        lappend lines [join $terminals ",\n"] "    );"
    }
    lappend lines "" "endmodule"
    return "[join $lines \n]\n"
}

# WRITING
proc ::encoder::write {output} {
    return [::sheet::save $output [text]]
}

proc ::encoder::write_verilog {output} {
    return [::sheet::save $output [verilog]]
}

# LOGIC TEST
# vvp exits 0 whatever the testbench prints, so the caller reads the lines.
proc ::encoder::simulate {dir bench netlist} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "encoder: $tool is not on PATH"
        }
    }
    set models [kit libs.ref sky130_fd_sc_hd verilog]
    set sources [list [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v] $netlist $bench]
    foreach path $sources {
        if {![file isfile $path]} {
            error "encoder: no file $path"
        }
    }
    file mkdir $dir
    set compiled [file join $dir [file rootname [file tail $bench]].vvp]
    file delete $compiled
    set defines {-DFUNCTIONAL -DUNIT_DELAY=#1 -DUSE_POWER_PINS}
    if {[catch {exec iverilog -g2005 {*}$defines -o $compiled {*}$sources 2>@1} output]} {
        error "encoder: iverilog failed on $bench: [string trim $output]"
    }
    if {[catch {exec vvp -n $compiled 2>@1} output]} {
        error "encoder: vvp failed on $compiled: [string trim $output]"
    }
    return $output
}

# Reads the "pattern P code C" lines into a list of 128 codes, by pattern.
proc ::encoder::codes {output} {
    set codes [lrepeat 128 {}]
    foreach line [split $output \n] {
        if {![string match pattern* $line]} {
            continue
        }
        if {![regexp {^pattern (\d+) code ([0-7])$} $line - pattern code] || $pattern > 127} {
            error "encoder: garbled line \"$line\""
        }
        set pattern [scan $pattern %d]
        if {[lindex $codes $pattern] ne ""} {
            error "encoder: pattern $pattern is printed twice"
        }
        lset codes $pattern $code
    }
    set missing {}
    for {set pattern 0} {$pattern < 128} {incr pattern} {
        if {[lindex $codes $pattern] eq ""} {
            lappend missing $pattern
        }
    }
    if {[llength $missing]} {
        error "encoder: no code for pattern [join $missing {, }]"
    }
    return $codes
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 2 && [lindex $argv 0] eq "-verilog"} {
        set status [catch {::encoder::write_verilog [lindex $argv 1]} message]
    } elseif {[llength $argv] == 0} {
        set status [catch {::encoder::write [file join $here encoder.sch]} message]
    } else {
        set status 1
        set message "usage: tclsh designs/adc/encoder.tcl ?-verilog OUTPUT?"
    }
    if {$status} {
        puts stderr $message
        exit 1
    }
    exit 0
}
