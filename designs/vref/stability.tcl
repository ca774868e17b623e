set here [file dirname [file normalize [info script]]]
source [file join $here sizing ngspice.tcl]

namespace eval ::stability {
    variable frequencies {dec 20 0.1 1e9}
}

# LOOP GAIN
# Middlebrook's double injection: a series voltage source from the returning
# node to the driven node, and a current source into the driven node, in two
# ac runs. Tv = -v(return)/v(driven) with the voltage injected, Ti = i(probe) /
# (1 - i(probe)) with the current injected, and T = (Tv Ti - 1)/(Tv + Ti + 2),
# which is exact whatever the loading on either side of the break.
proc ::stability::control {driven returning {instance ""}} {
    variable frequencies
    set sweep [join $frequencies " "]
    set voltage vinj
    set current iinj
    if {$instance ne ""} {
        set voltage v.$instance.vinj
        set current i.$instance.iinj
    }
    return [join [list .control "set num_threads=1" \
        "alter $current ac=0" "alter $voltage ac=1" "ac $sweep" \
        "let tv = -v($returning) / v($driven)" \
        "alter $voltage ac=0" "alter $current ac=1" "ac $sweep" \
        "let ti = i($voltage) / (1 - i($voltage))" \
        "let tv2 = ac1.tv" \
        "let loop = (tv2 * ti - 1) / (tv2 + ti + 2)" \
        "let magnitude = abs(loop)" "let phase = cph(loop) * 180 / pi" \
        "set wr_singlescale" "wrdata loop.txt magnitude phase" .endc] \n]
}

# The probe: vinj runs from the returning node to the driven node, iinj feeds the driven node.
proc ::stability::probe {driven returning} {
    return "vinj $driven $returning dc 0 ac 0\niinj 0 $driven dc 0 ac 0"
}

# MARGIN
# Rows of {hertz magnitude phase}. The phase is unwrapped from the lowest
# frequency, and the margin is 180 degrees plus the phase where the magnitude
# first falls through 1, interpolated in log frequency.
proc ::stability::margin {rows} {
    if {[llength $rows] < 2} {
        error "stability: a loop gain needs at least two frequencies"
    }
    set previous ""
    set offset 0.0
    set unwrapped {}
    foreach row $rows {
        lassign $row hertz magnitude phase
        if {$previous ne ""} {
            while {$phase + $offset - $previous > 180} {
                set offset [expr {$offset - 360}]
            }
            while {$phase + $offset - $previous < -180} {
                set offset [expr {$offset + 360}]
            }
        }
        set previous [expr {$phase + $offset}]
        lappend unwrapped [list $hertz $magnitude $previous]
    }
    lassign [lindex $unwrapped 0] - dc_magnitude dc_phase
    if {$dc_magnitude <= 1} {
        error "stability: the loop gain is [format %.3g $dc_magnitude] at the lowest frequency, below 1"
    }
    if {abs($dc_phase) > 45} {
        error "stability: the loop gain's phase is [format %.1f $dc_phase] degrees at the lowest frequency, so the loop is not negative feedback or the probe is reversed"
    }
    set last [lindex $unwrapped 0]
    foreach row [lrange $unwrapped 1 end] {
        lassign $last f1 m1 p1
        lassign $row f2 m2 p2
        if {$m1 >= 1 && $m2 < 1} {
            set fraction [expr {log($m1) / (log($m1) - log($m2))}]
            set crossing [expr {exp(log($f1) + $fraction * (log($f2) - log($f1)))}]
            set phase [expr {$p1 + $fraction * ($p2 - $p1)}]
            return [dict create dc_db [expr {20 * log10($dc_magnitude)}] unity_hz $crossing \
                margin_deg [expr {180 + $phase}]]
        }
        set last $row
    }
    error "stability: the loop gain stays above 1 up to [lindex $last 0] Hz"
}

# CORE LOOP
# Breaks the loop x, r1, g, mn at the gates of mn: every nfet with drain x and
# gate g takes its gate from gn, and the probe joins g to gn.
proc ::stability::break_core {netlist} {
    set lines {}
    set moved 0
    foreach line [split $netlist \n] {
        if {[regexp -nocase {^(x\S+)\s+x\s+g\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__nfet_01v8\M.*)$} $line - name source bulk rest]} {
            set line "$name x gn $source $bulk $rest"
            incr moved
        }
        lappend lines $line
    }
    if {!$moved} {
        error "stability: no nfet with drain x and gate g in the netlist"
    }
    set text [join $lines \n]
    if {![regexp -nocase -indices {\n\.ends\M} $text where]} {
        error "stability: the netlist has no .ends"
    }
    set at [lindex $where 0]
    return [list [string range $text 0 $at][probe gn g][string range $text $at end] $moved]
}

proc ::stability::core_deck {corner temp netlist} {
    return [join [list "reference core loop at $corner, $temp C" [::sizing::library $corner] \
        $netlist "vdd vdd 0 1.8" "ven en 0 1.8" "xdut vdd 0 en vref vdd vref" \
        ".options temp=$temp reltol=1e-6" \
        [control xdut.gn xdut.g xdut] .end] \n]
}

proc ::stability::run {dir name deck} {
    ::sizing::run $dir $name $deck
    return [margin [::sizing::table [file join $dir loop.txt]]]
}

# MAIN
proc ::stability::main {root} {
    set path [file join $root build vref vref.spice]
    lassign [break_core [::sizing::read_text $path "stability: $path is missing; run make first"]] netlist moved
    set work [file join $root build vref stability]
    puts "loop x, r1, g, mn broken at the gates of $moved mn units"
    puts "corner  temp  dc gain (dB)  unity (Hz)  margin (deg)"
    set result {}
    foreach corner $::sizing::corners {
        foreach temp {-40 27 125} {
            set dir [file join $work ${corner}_$temp]
            file delete -force $dir
            set figures [run $dir loop [core_deck $corner $temp $netlist]]
            dict with figures {}
            puts [format "%-6s  %4d  %8.1f      %9.4g   %6.1f" $corner $temp $dc_db $unity_hz $margin_deg]
            dict set result $corner $temp $figures
        }
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::stability::main [file normalize [file join $here .. ..]]} message]} {
        puts stderr "stability: $message"
        exit 2
    }
    exit 0
}
