package require csv

namespace eval ::verilog {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable headroom 0.10  ;# STARTUP_NS may exceed the worst start-up by this fraction

    # Rows that time the enable edge to a settled VREF
    variable rows {startup startup_passives duty_settle supply_return}
}

proc ::verilog::read_text {path} {
    if {![file isfile $path]} {
        error "verilog: no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# MODEL
proc ::verilog::parameter_value {path name} {
    set text [read_text $path]
    set pattern "\\mparameter\\s+(?:(?:integer|real)\\s+)?$name\\s*=\\s*(\[^;,\\s\]+)\\s*;"
    set found [regexp -all -inline $pattern $text]
    if {[llength $found] != 2} {
        error "verilog: [expr {[llength $found] / 2}] $name parameters in $path, not one"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || $value <= 0} {
        error "verilog: $name in $path is not a positive number: $value"
    }
    return $value
}

proc ::verilog::startup_ns {path} {
    return [parameter_value $path STARTUP_NS]
}

# CLEARING LOW
# The dip bench holds en low for the model's OFF_NS, given in the deck as
# ".param off_ns = N".
proc ::verilog::check_clear {model deck} {
    set off [parameter_value $model OFF_NS]
    set found [regexp -all -inline -line {^\.param\s+off_ns\s*=\s*(\S+)\s*$} [read_text $deck]]
    if {[llength $found] != 2} {
        error "verilog: [expr {[llength $found] / 2}] off_ns parameters in $deck, not one"
    }
    set low [lindex $found 1]
    if {![string is double -strict $low] || $low != $off} {
        error "verilog: $deck holds en low for off_ns = $low, not the model's OFF_NS = $off"
    }
    return "OFF_NS = $off as in [file tail $deck]"
}

# TABLES
# Both tables give start-up in us: signoff's spec/values.csv with a unit
# column, and make models' values.csv with a figure ending in settle_us.
# Returns {value where} of the greatest start-up row.
proc ::verilog::worst_startup {path} {
    variable rows
    set lines [lmap line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    set lines [lassign $lines header]
    switch -- [string trim $header] {
        row,where,value,unit,netlist {set format signoff}
        row,corner,temp,figure,value {set format models}
        default {error "verilog: $path has an unknown header: $header"}
    }

    set worst {}
    foreach line $lines {
        set fields [::csv::split $line]
        if {[llength $fields] != 5} {
            error "verilog: $path has a row of [llength $fields] fields: $line"
        }
        set row [lindex $fields 0]
        if {$row ni $rows} {
            continue
        }
        if {$format eq "signoff"} {
            lassign $fields - where value unit
            if {$unit ne "us"} {
                error "verilog: $path gives start-up in $unit, not us: $line"
            }
        } else {
            lassign $fields - corner temp figure value
            if {![string match *.settle_us $figure]} {
                error "verilog: $path gives start-up as $figure, not in settle_us: $line"
            }
            set where "$corner temp=$temp"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "verilog: $path has a start-up that is not a positive number: $line"
        }
        if {$worst eq "" || $value > [lindex $worst 0]} {
            set worst [list $value "$row, $where"]
        }
    }
    if {$worst eq ""} {
        error "verilog: $path has no start-up rows"
    }
    return $worst
}

# CHECK
# Against the greatest start-up of all the tables, compared in whole
# picoseconds, the testbench's precision, so that a figure equal to the
# parameter passes however the decimals round.
proc ::verilog::check_startup {model tables} {
    variable headroom
    set startup [startup_ns $model]
    set worst {}
    foreach table $tables {
        lassign [worst_startup $table] value where
        if {$worst eq "" || $value > [lindex $worst 0]} {
            set worst [list $value $where $table]
        }
    }
    if {$worst eq ""} {
        error "verilog: no start-up table to check STARTUP_NS against"
    }
    lassign $worst worst where table
    set startup_ps [expr {round($startup * 1e3)}]
    set worst_ps [expr {round($worst * 1e6)}]
    set limit_ps [expr {round($worst_ps * (1 + $headroom))}]
    if {$startup_ps < $worst_ps} {
        error "verilog: STARTUP_NS = $startup is below the worst start-up, $worst us at $where in $table"
    }
    if {$startup_ps > $limit_ps} {
        error "verilog: STARTUP_NS = $startup is more than [expr {round($headroom * 100)}]% above the worst start-up, $worst us at $where in $table"
    }
    return "STARTUP_NS = $startup against $worst us at $where"
}

# TESTBENCH
# vvp exits 0 whatever the testbench found, so the result is read from its
# last line.
proc ::verilog::simulate {dir bench model} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "verilog: $tool is not on PATH"
        }
    }
    foreach path [list $bench $model] {
        if {![file isfile $path]} {
            error "verilog: no file $path"
        }
    }
    file mkdir $dir
    set compiled [file join $dir [file rootname [file tail $bench]].vvp]
    file delete $compiled
    if {[catch {exec iverilog -g2001 -Wall -o $compiled $bench $model 2>@1} output]} {
        error "verilog: iverilog failed on $model: [string trim $output]"
    }
    if {[catch {exec vvp -n $compiled 2>@1} output]} {
        error "verilog: vvp failed on $compiled: [string trim $output]"
    }
    return $output
}

proc ::verilog::errors {output} {
    set counts [regexp -all -inline -line {^vref_tb: (\d+) errors$} $output]
    if {[llength $counts] != 2} {
        error "verilog: no single result line from the testbench: [string trim $output]"
    }
    return [lindex $counts 1]
}

# MAIN
# tclsh designs/vref/verilog.tcl [TABLE ...] runs the testbench on the model,
# checks OFF_NS against the dip bench and STARTUP_NS against each table.
proc ::verilog::main {tables} {
    variable root
    set model [file join $root designs vref views vref.v]
    set bench [file join $root designs vref benches vref_tb.v]
    set output [simulate [file join $root build vref verilog] $bench $model]
    set count [errors $output]
    puts [string trim $output]
    puts [check_clear $model [file join $root designs vref benches dip.sp]]
    if {[llength $tables]} {
        puts [check_startup $model $tables]
    }
    if {$count != 0} {
        error "verilog: the testbench found $count errors"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::verilog::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
