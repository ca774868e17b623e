set here [file dirname [file normalize [info script]]]
source [file join $here models.tcl]

namespace eval ::sweep {
    variable root [file normalize [file join $here .. ..]]
    variable sides {10 11 12 13.5 14 16 18}
    variable temps {-40 27 125}
}

# NETLIST
# cr1 is the one MIM device between x and g, or pieces of them (x__N) in an
# extraction with resistance. Only its size changes; the extracted coupling
# between its plates stays that of the drawn side.
proc ::sweep::resize {netlist side} {
    set lines [split $netlist \n]
    set found {}
    set index 0
    foreach line $lines {
        if {[regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\M} $line - first second]
                && [lsort [lmap node [list $first $second] {net $node}]] eq {g x}} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] != 1} {
        error "sweep: [llength $found] MIM devices between x and g, where cr1 should be the one"
    }
    set index [lindex $found 0]
    set line [lindex $lines $index]
    if {[regsub -all -nocase {(\s)([wl])=\S+} $line "\\1\\2=$side" line] != 2} {
        error "sweep: cr1 needs one w and one l: [lindex $lines $index]"
    }
    return [join [lreplace $lines $index $index $line] \n]
}

proc ::sweep::net {node} {
    return [regsub {__.*$} [string tolower $node] {}]
}

# DECKS
proc ::sweep::deck {corner temp netlist circuit control {modelset continuous}} {
    return [join [list "cr1 sweep, start-up at $corner, $temp C" [::sizing::library $corner $modelset] \
        ".temp $temp" ".param vdd=1.8" ".include \"$netlist\"" {*}$circuit \
        .control "set num_threads=1" {*}$control .endc .end] \n]
}

# FIGURES
# The start-up time of one run, or an error naming the run.
proc ::sweep::settle {name result} {
    set text [::models::clean_log sweep $name $result]
    return [lindex [dict get [::sizing::values $text settle_us] settle_us] 0]
}

# Returns {side worst where} for the side whose worst start-up is least, from
# a dict side -> {where value ...}.
proc ::sweep::best {results} {
    set worsts {}
    dict for {side pairs} $results {
        lassign [::sizing::worst $pairs greatest] where value
        lappend worsts $side [list $value $where]
    }
    set least ""
    foreach {side entry} $worsts {
        if {$least eq "" || [lindex $entry 0] < [lindex $least 1]} {
            set least [list $side {*}$entry]
        }
    }
    return $least
}

# MAIN
proc ::sweep::main {arguments} {
    variable root
    variable sides
    variable temps
    set netlist ""
    set modelset continuous
    set jobs [expr {[catch {exec nproc} count] ? 1 : [string trim $count]}]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -sides {set arguments [lassign $arguments sides]}
            -jobs {set arguments [lassign $arguments jobs]}
            -set {set arguments [lassign $arguments modelset]}
            default {set netlist $word}
        }
    }
    if {$netlist eq ""} {
        error "sweep: usage: sweep.tcl NETLIST ?-sides {S ...}? ?-set continuous|binned? ?-jobs N?"
    }
    set text [::sizing::read_text $netlist "sweep: no netlist at $netlist"]
    set bench [file join $root designs vref benches startup.sp]
    lassign [::models::bench_parts startup [::sizing::read_text $bench "sweep: no bench at $bench"]] circuit control

    set out [file join $root build vref sweep $modelset]
    file delete -force $out
    file mkdir $out
    set runs {}
    foreach side $sides {
        set copy [file join $out cr1_$side.spice]
        ::models::write $copy [resize $text $side]
        foreach corner $::sizing::corners {
            foreach temp $temps {
                set name ${side}/${corner}_$temp
                lappend runs [list $name [file join $out $side ${corner}_$temp] [deck $corner $temp $copy $circuit $control $modelset]]
            }
        }
    }
    puts "[llength $runs] start-up runs in the $modelset set on $jobs workers"
    set results [::models::run_all $runs $jobs]

    set table [dict create]
    foreach side $sides {
        set pairs {}
        foreach corner $::sizing::corners {
            foreach temp $temps {
                set name ${side}/${corner}_$temp
                lappend pairs "$corner $temp" [settle $name [dict get $results $name]]
            }
        }
        dict set table $side $pairs
    }

    puts [format "%-10s %10s  %s" "side (um)" "worst (us)" at]
    dict for {side pairs} $table {
        lassign [::sizing::worst $pairs greatest] where value
        puts [format "%-10s %10.2f  %s C" $side $value $where]
    }
    lassign [best $table] side value where
    puts [format "least worst start-up: %.2f us with cr1 at %s um (%s C)" $value $side $where]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::sweep::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
