set here [file dirname [file normalize [info script]]]
source [file join $here sizing ngspice.tcl]

namespace eval ::kick {
    # ms1 must sink this many times the ms2 current, or ms3 keeps injecting.
    variable least_ratio 3.0
    variable temps {-40 27 125}
}

# START-UP RATIO
# With the loop running, su sits near ground and ms1 is in triode, so its own
# current equals ms2's. What ms1 could sink is its units' share of the bias:
# each unit copies one unit of m2, so the capability is units times I(m2_1).
proc ::kick::units {netlist} {
    set count 0
    foreach line [split $netlist \n] {
        if {[regexp -nocase {^xms1_\d+\s+su\s+nbias\s+vss\s+vss\s+sky130_fd_pr__nfet_01v8\M} $line]} {
            incr count
        }
    }
    if {!$count} {
        error "kick: no ms1 unit from su to vss on nbias in the netlist"
    }
    return $count
}

proc ::kick::deck {corner temp netlist} {
    set device {msky130_fd_pr__%s_01v8[id]}
    return [join [list "reference start-up ratio at $corner, $temp C" [::sizing::library $corner] \
        $netlist "vdd vdd 0 1.8" "ven en 0 1.8" "xdut vdd 0 en vref vdd vref" \
        ".options temp=$temp" \
        ".nodeset v(xdut.pbias)=0.57 v(xdut.nbias)=0.63 v(xdut.ncas)=0.92 v(xdut.x)=1.32 v(xdut.g)=0.52 v(xdut.su)=0 v(vref)=0.40" \
        .control "set num_threads=1" op \
        "let ms2_na = abs(@m.xdut.xms2_cut.[format $device pfet]) * 1e9" \
        "let m2_na = abs(@m.xdut.xm2_1.[format $device nfet]) * 1e9" \
        "let ms3_na = abs(@m.xdut.xms3.[format $device nfet]) * 1e9" \
        {echo "ms2_na = $&ms2_na"} {echo "m2_na = $&m2_na"} {echo "ms3_na = $&ms3_na"} \
        {echo "su_v = $&v(xdut.su)"} .endc .end] \n]
}

# Figures of one run: the ratio of ms1's capability to the ms2 current.
proc ::kick::ratio {log units} {
    set figures [::sizing::values $log {ms2_na m2_na ms3_na su_v}]
    dict for {name values} $figures {
        dict set figures $name [lindex $values 0]
    }
    if {[dict get $figures ms2_na] <= 0} {
        error "kick: ms2 carries no current"
    }
    dict set figures ratio [expr {$units * [dict get $figures m2_na] / [dict get $figures ms2_na]}]
    return $figures
}

# Least ratio over {key figures} pairs, and the verdict against the rule.
proc ::kick::judge {results} {
    variable least_ratio
    set pairs {}
    dict for {key figures} $results {
        lappend pairs $key [dict get $figures ratio]
    }
    lassign [::sizing::worst $pairs least] where ratio
    set verdict [expr {$ratio >= $least_ratio ? "pass" : "fail"}]
    return [list $verdict $where $ratio]
}

# MAIN
proc ::kick::main {root} {
    variable temps
    set path [file join $root build vref vref.spice]
    set netlist [::sizing::read_text $path "kick: $path is missing; run make first"]
    set units [units $netlist]
    set work [file join $root build vref kick]
    puts "ms1: $units units, each a copy of one m2 unit"
    puts "corner  temp  ms2 (nA)  ms1 can sink (nA)  ratio  ms3 (nA)  su (mV)"
    set results {}
    foreach corner $::sizing::corners {
        foreach temp $temps {
            set dir [file join $work ${corner}_$temp]
            file delete -force $dir
            set log [::sizing::run $dir kick [deck $corner $temp $netlist]]
            set figures [ratio $log $units]
            dict with figures {}
            puts [format "%-6s  %4d  %8.2f  %17.1f  %5.1f  %8.3f  %7.2f" $corner $temp \
                $ms2_na [expr {$units * $m2_na}] $ratio $ms3_na [expr {$su_v * 1e3}]]
            dict set results "$corner $temp" $figures
        }
    }
    lassign [judge $results] verdict where ratio
    puts [format "least ratio %.1f at %s: %s" $ratio $where $verdict]
    return $verdict
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::kick::main [file normalize [file join $here .. ..]]} message]} {
        puts stderr "kick: $message"
        exit 2
    }
    exit [expr {$message eq "pass" ? 0 : 1}]
}
