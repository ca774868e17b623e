set here [file dirname [file normalize [info script]]]
source [file join $here confirm.tcl]

namespace eval ::sizing::sets {
    variable temps {-40 27 125}
    variable attempt_corners {tt sf fs}
    variable bias [file join $here bias.sp]
}

# RUNS
# The solved core on its real bias in one model set: per temperature, VREF,
# VGS,N (the gate of mn), VSG,P (x less VREF) and the supply.
proc ::sizing::sets::run {dir name corner sizing set} {
    variable temps
    variable bias
    set log [::sizing::run $dir $name [::sizing::solve::biased $corner $sizing $bias $temps $set]]
    return [points $log "$corner, $set models"]
}

proc ::sizing::sets::points {log label} {
    variable temps
    set found [::sizing::values $log {vref x g idd}]
    set points {}
    foreach temp $temps index [::sizing::confirm::range [llength $temps]] {
        foreach name {vref x g idd} {
            if {[llength [dict get $found $name]] != [llength $temps]} {
                error "sets: $name was printed [llength [dict get $found $name]] times, not [llength $temps]"
            }
            set $name [lindex [dict get $found $name] $index]
        }
        if {$idd < 1e-6} {
            error "sets: $label draws [format %.3g $idd] A at $temp C; the loop has not started"
        }
        dict set points $temp [dict create vref $vref vgs_n $g vsg_p [expr {$x - $vref}] idd $idd]
    }
    return $points
}

# Box TC in ppm/C over the three temperatures.
proc ::sizing::sets::tc {points} {
    set values [lmap {temp point} $points {dict get $point vref}]
    set nominal [dict get $points 27 vref]
    return [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / ($nominal * 165.0) * 1e6}]
}

# Change of one figure from -40 to 125 C, in mV.
proc ::sizing::sets::swing {points name} {
    return [expr {([dict get $points 125 $name] - [dict get $points -40 $name]) * 1e3}]
}

# WEIGHT
# R1 count that leaves the least box TC at tt in the continuous set, from the
# slopes of VGS,N and VSG,P with the count given and its neighbours.
proc ::sizing::sets::weight {dir tag sizing} {
    set r2 [dict get $sizing r2_segments]
    set points [run $dir ${tag}_weight tt $sizing continuous]
    set ratio [expr {[swing $points vsg_p] / [swing $points vgs_n]}]
    set nearest [::sizing::solve::segments $ratio $r2]
    set step [expr {$r2 % 2 ? 2 : 1}]
    set scores {}
    foreach r1 [list [expr {$nearest - $step}] $nearest [expr {$nearest + $step}]] {
        dict set sizing r1_segments $r1
        lappend scores $r1 [tc [run $dir ${tag}_r1_$r1 tt $sizing continuous]]
    }
    return [lindex [::sizing::worst $scores least] 0]
}

# REPORT
proc ::sizing::sets::line {label corner set points} {
    set cells [list [format "%-22s %-3s %-10s" $label $corner $set]]
    foreach temp {-40 27 125} {
        lappend cells [format %.4f [dict get $points $temp vref]]
    }
    lappend cells [format %7.1f [tc $points]]
    return [join $cells "  "]
}

proc ::sizing::sets::attempt {dir label tag sizing} {
    variable attempt_corners
    set figures {}
    foreach corner $attempt_corners {
        foreach set {continuous binned} {
            set points [run $dir ${tag}_${corner}_$set $corner $sizing $set]
            puts [line $label $corner $set $points]
            dict set figures $corner $set [tc $points]
        }
    }
    return $figures
}

# MAIN
proc ::sizing::sets::main {root} {
    set dir [file join $root build vref sizing sets]
    source [file join $root designs vref sizing result.tcl]
    set sizing $vref_sizing

    # GATE-SOURCE VOLTAGES IN BOTH SETS
    puts "corner set         VGS,N -40/27/125 C (V)    VSG,P -40/27/125 C (V)    VREF -40/27/125 C (V)    swing N, P, VREF (mV)  TC (ppm/C)"
    set swings {}
    foreach corner $::sizing::corners {
        foreach set {continuous binned} {
            set points [run $dir ${corner}_$set $corner $sizing $set]
            set cells [list [format "%-6s %-10s" $corner $set]]
            foreach name {vgs_n vsg_p vref} {
                lappend cells [join [lmap temp {-40 27 125} {format %.4f [dict get $points $temp $name]}] " "]
            }
            lappend cells [format "%+6.1f %+6.1f %+6.1f" {*}[lmap name {vgs_n vsg_p vref} {swing $points $name}]]
            lappend cells [format %7.1f [tc $points]]
            puts [join $cells "    "]
            dict set swings $corner $set [lmap name {vgs_n vsg_p vref} {swing $points $name}]
        }
    }
    puts "binned less continuous, swing from -40 to 125 C (mV): VGS,N, VSG,P, weight times VGS,N less VSG,P"
    set weight [expr {1.0 + double([dict get $sizing r1_segments]) / [dict get $sizing r2_segments]}]
    foreach corner $::sizing::corners {
        lassign [dict get $swings $corner continuous] n_cont p_cont
        lassign [dict get $swings $corner binned] n_bin p_bin
        set n [expr {$n_bin - $n_cont}]
        set p [expr {$p_bin - $p_cont}]
        puts [format "%-6s %+6.1f %+6.1f %+6.1f" $corner $n $p [expr {$weight * $n - $p}]]
    }

    # ATTEMPTS AT SF AND FS
    puts "attempt                corner set         VREF -40 C  27 C    125 C   TC (ppm/C)"
    set r1 [dict get $sizing r1_segments]
    foreach count [list [expr {$r1 - 4}] [expr {$r1 - 2}] [expr {$r1 + 2}] [expr {$r1 + 4}]] {
        attempt $dir "1: R1/R2 $count/[dict get $sizing r2_segments]" weight_$count [dict replace $sizing r1_segments $count]
    }
    foreach units {5 3} {
        set trial [dict replace $sizing mp [dict replace [dict get $sizing mp] units $units]]
        dict set trial r1_segments [weight $dir mp_$units $trial]
        attempt $dir "2: mp $units units, R1 [dict get $trial r1_segments]" mp_$units $trial
    }
    set trial [dict replace $sizing mp [dict replace [dict get $sizing mp] well vdd]]
    dict set trial r1_segments [weight $dir well $trial]
    attempt $dir "3: mp well at vdd, R1 [dict get $trial r1_segments]" well $trial
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::sizing::sets::main [file normalize [file join $here .. .. ..]]} message]} {
        puts stderr "sets: $message"
        exit 1
    }
}
