set here [file dirname [file normalize [info script]]]
source [file join $here ngspice.tcl]
source [file join $here solve.tcl]

namespace eval ::sizing::confirm {}

proc ::sizing::confirm::run {dir corner sizing bias temps} {
    set log [::sizing::run $dir confirm_$corner [::sizing::solve::biased $corner $sizing $bias $temps]]
    set found [::sizing::values $log {vref x idd vdsat_5}]
    set points {}
    foreach temp $temps index [::sizing::confirm::range [llength $temps]] {
        set point {}
        foreach name {vref x idd vdsat_5} {
            set values [dict get $found $name]
            if {[llength $values] != [llength $temps]} {
                error "confirm: $name was printed [llength $values] times, not [llength $temps]"
            }
            dict set point $name [lindex $values $index]
        }
        if {[dict get $point idd] < 1e-6} {
            error "confirm: $corner at $temp C draws [format %.3g [dict get $point idd]] A, the loop has not started"
        }
        dict set points $temp $point
    }
    return $points
}

proc ::sizing::confirm::range {count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result $index
    }
    return $result
}

# MAIN
# Prints each corner's VREF at -40, 27 and 125 C, its fitted slope and box TC,
# V(x) cold and the supply current hot, beside the solve's VREF and TC.
proc ::sizing::confirm::main {root} {
    source [file join $root designs vref sizing result.tcl]
    set sizing $vref_sizing
    set work [file join $root build vref sizing]
    set solved [::sizing::solve::read_dict [file join $work solve.dict] "solve result"]
    set bias [file join $root designs vref sizing bias.sp]
    set temps $::sizing::solve::temps
    set design [dict create vdd 1.8 headroom_extra 0.05]

    puts "corner  VREF -40/27/125 C (V)     slope (mV/K)  TC (ppm/C)  solve TC  VREF - solve (mV)  V(x) -40 C  headroom  idd 125 C (uA)"
    set table {}
    foreach corner $::sizing::corners {
        set points [run $work $corner $sizing $bias $temps]
        set figures [::sizing::solve::figures $points $design]
        set slope [::sizing::solve::slope $points]
        set predicted [dict get $solved corners $corner]
        set difference [expr {([dict get $figures vref] - [dict get $predicted vref]) * 1e3}]
        puts [format "%-6s  %.4f %.4f %.4f     %+.4f       %6.1f      %6.1f    %+7.2f            %.4f      %.3f     %.2f" \
            $corner [dict get $points -40 vref] [dict get $points 27 vref] [dict get $points 125 vref] \
            [expr {$slope * 1e3}] [dict get $figures tc_ppm] [dict get $predicted tc_ppm] $difference \
            [dict get $figures x_cold] [dict get $figures headroom_margin] [expr {[dict get $points 125 idd] * 1e6}]]
        dict set table $corner [dict merge $figures [list slope $slope difference_mv $difference points $points]]
    }
    set channel [open [file join $work confirm.dict] w]
    puts $channel $table
    close $channel
    return $table
}

# MISMATCH
# One run a sample at 27 C on the corner's mismatch library, seeds 1 to count,
# as a second figure for the spread that the solve adds up device by device.
proc ::sizing::confirm::mismatch {root corner count} {
    source [file join $root designs vref sizing result.tcl]
    set work [file join $root build vref sizing mismatch]
    set bias [file join $root designs vref sizing bias.sp]
    set base [::sizing::solve::biased $corner $vref_sizing $bias 27]
    set base [string map [list [::sizing::library $corner] [::sizing::library ${corner}_mm]] $base]
    set values {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        set text [string map [list "set num_threads=1" "set num_threads=1\nsetseed $seed"] $base]
        set points [dict get [::sizing::values [::sizing::run $work sample_$seed $text] {vref}] vref]
        lappend values [lindex $points 0]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    puts [format "%s, %d samples: mean %.4f V, sigma %.3f mV (%.2f %%)" $corner $count $mean \
        [expr {$sigma * 1e3}] [expr {$sigma / $mean * 100}]]
    return [list $mean $sigma]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file normalize [file join $here .. .. ..]]
    if {[catch {
        if {[lindex $argv 0] eq "mismatch"} {
            ::sizing::confirm::mismatch $root [lindex $argv 1] [lindex $argv 2]
        } else {
            ::sizing::confirm::main $root
        }
    } message]} {
        puts stderr "confirm: $message"
        exit 2
    }
    exit 0
}
