package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root designs vref sizing sets.tcl]

proc log_of {rows} {
    set lines {}
    foreach row $rows {
        lassign $row vref x g idd
        lappend lines "vref = $vref" "x = $x" "g = $g" "idd = $idd"
    }
    return [join $lines \n]
}

set good {
    {0.4053 1.4515 0.5750 4.7e-6}
    {0.4057 1.3187 0.5224 5.6e-6}
    {0.4033 1.1362 0.4501 6.8e-6}
}

# POINTS
test sets-points {VGS,N is the gate of mn and VSG,P is x less VREF, at each temperature} -body {
    set points [::sizing::sets::points [log_of $good] "tt, continuous models"]
    list [dict keys $points] [dict get $points 27 vgs_n] [format %.4f [dict get $points 125 vsg_p]]
} -result {{-40 27 125} 0.5224 0.7329}

test sets-points-short {a run that printed one temperature less is an error} -body {
    ::sizing::sets::points [log_of [lrange $good 0 1]] "tt, continuous models"
} -returnCodes error -result {sets: vref was printed 2 times, not 3}

test sets-points-dead {a loop at the zero-current state is an error, not a point} -body {
    ::sizing::sets::points [log_of [lreplace $good 2 2 {0.0 0.0 0.0 3e-9}]] "sf, binned models"
} -returnCodes error -result {sets: sf, binned models draws 3e-09 A at 125 C; the loop has not started}

test sets-points-garbled {a figure printed as text is an error} -body {
    ::sizing::sets::points [string map {{g = 0.5224} {g = 0.52#4}} [log_of $good]] "tt, continuous models"
} -returnCodes error -result {sizing: g is printed as 0.52#4, not a number}

# FIGURES
# Hand: (0.4057 - 0.4033) / (0.4057 x 165) = 35.85 ppm/C.
test sets-tc-hand {box TC of the three temperatures against the hand figure} -body {
    format %.2f [::sizing::sets::tc [::sizing::sets::points [log_of $good] tt]]
} -result 35.85

test sets-tc-orders {the extremes are found whichever temperature holds them} -body {
    set rising [::sizing::sets::points [log_of {{0.40 1.4 0.57 5e-6} {0.41 1.3 0.52 5e-6} {0.42 1.1 0.45 5e-6}}] a]
    set falling [::sizing::sets::points [log_of {{0.42 1.4 0.57 5e-6} {0.41 1.3 0.52 5e-6} {0.40 1.1 0.45 5e-6}}] b]
    list [format %.1f [::sizing::sets::tc $rising]] [format %.1f [::sizing::sets::tc $falling]]
} -result {295.6 295.6}

# Hand: VSG,P falls from 1.4515 - 0.4053 = 1.0462 to 1.1362 - 0.4033 = 0.7329 V.
test sets-swing-hand {the change from -40 to 125 C in mV, with its sign} -body {
    set points [::sizing::sets::points [log_of $good] tt]
    list [format %.1f [::sizing::sets::swing $points vsg_p]] [format %.1f [::sizing::sets::swing $points vgs_n]]
} -result {-313.3 -124.9}

cleanupTests
