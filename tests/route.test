package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require aegra

proc shapes_of {plan layer} {
    lmap shape [dict get $plan shapes] {
        if {[lindex $shape 0] ne $layer} continue
        lmap value $shape {
            if {[string is double -strict $value]} {format %.3f $value} else {set value}
        }
    }
}

# TRACKS
# Tracks 0.30 wide on a 0.50 pitch, the first 0.20 above the row.
test route-track-heights {one track per net, in order} -body {
    set plan [::aegra::route::channel 5.0 0.0 10.0 {in out1 s b} {}]
    list [dict get $plan tracks] [format %.3f [dict get $plan top]]
} -result {{in 5.350 out1 5.850 s 6.350 b 6.850} 7.200}

test route-track-span {tracks run the whole width} -body {
    shapes_of [::aegra::route::channel 0.0 0.0 4.0 {a} {}] m2
} -result {{m2 0.000 0.200 4.000 0.500 a}}

# STUBS
test route-stub-to-own-track {a stub rises to its own track and ends past its via} -body {
    set plan [::aegra::route::channel 0.0 0.0 4.0 {a b} {1.0 b}]
    list [shapes_of $plan m1] [shapes_of $plan via1]
} -result {{{m1 0.870 0.000 1.130 1.010 b}} {{via1 0.870 0.720 1.130 0.980 b}}}

test route-stub-unknown-net {a stub on a net without a track is refused} -body {
    ::aegra::route::channel 0.0 0.0 4.0 {a} {1.0 c}
} -returnCodes error -result {stub at x 1.0 names net c, which has no track}

test route-track-twice {a net gets one track} -body {
    ::aegra::route::channel 0.0 0.0 4.0 {a a} {}
} -returnCodes error -result {net a has two tracks}

cleanupTests
