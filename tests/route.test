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
# Tracks 0.30 wide on a 0.50 pitch, the first 0.20 above the row, each ending
# 0.16 past its outer vias.
test route-track-heights {nets that overlap take one height each, from the row up} -body {
    set plan [::aegra::route::channel 5.0 0.0 {in out1 s b} {1.0 in 2.0 out1 3.0 s 2.5 b} {in out1 s b}]
    list [dict get $plan tracks] [format %.3f [dict get $plan top]] [dict get $plan levels]
} -result {{in 5.350 out1 5.850 s 6.350 b 6.850} 7.200 4}

test route-track-span {a track spans only its own stubs} -body {
    shapes_of [::aegra::route::channel 0.0 0.0 {a} {1.0 a 3.0 a}] m2
} -result {{m2 0.840 0.200 3.160 0.500 a}}

test route-track-reach {a net in reach runs on to the left edge} -body {
    shapes_of [::aegra::route::channel 0.0 0.5 {a} {3.0 a} {a}] m2
} -result {{m2 0.500 0.200 3.160 0.500 a}}

# PACKING
test route-share-height {nets with disjoint spans share one height} -body {
    set plan [::aegra::route::channel 0.0 0.0 {a b c} {1.0 a 2.0 a 3.0 b 4.0 b 1.5 c 3.5 c}]
    list [dict get $plan tracks] [dict get $plan levels] [format %.3f [dict get $plan top]]
} -result {{a 0.350 b 0.350 c 0.850} 2 1.200}

# Spans 0.16 past each stub: a ends at 1.16, so b may start at 1.36 and no sooner.
test route-gap-at-limit {a gap of exactly 0.20 shares the height} -body {
    dict get [::aegra::route::channel 0.0 0.0 {a b} {1.0 a 1.52 b}] levels
} -result 1

test route-gap-below-limit {a gap just under 0.20 takes a second height} -body {
    dict get [::aegra::route::channel 0.0 0.0 {a b} {1.0 a 1.515 b}] levels
} -result 2

test route-tie-first {of two spans starting together, the first in order is lower} -body {
    dict get [::aegra::route::channel 0.0 0.0 {a b} {1.0 a 1.0 b 2.0 a 3.0 b}] tracks
} -result {a 0.350 b 0.850}

test route-tie-second {the order, not the stubs, breaks the tie} -body {
    dict get [::aegra::route::channel 0.0 0.0 {b a} {1.0 a 1.0 b 2.0 a 3.0 b}] tracks
} -result {b 0.350 a 0.850}

test route-left-edge-first {the span starting further left is placed first} -body {
    dict get [::aegra::route::channel 0.0 0.0 {a b c} {2.0 a 4.0 a 1.0 b 2.5 b 3.5 c}] tracks
} -result {a 0.850 b 0.350 c 0.350}

test route-floor {a floor of three heights keeps a one-track channel as tall as three} -body {
    set plan [::aegra::route::channel 0.0 0.0 {a} {1.0 a} {} 3]
    list [dict get $plan levels] [format %.3f [dict get $plan top]]
} -result {1 1.700}

test route-floor-below {a floor under the tracks' own count changes nothing} -body {
    set plan [::aegra::route::channel 0.0 0.0 {a b} {1.0 a 1.0 b} {} 1]
    list [dict get $plan levels] [format %.3f [dict get $plan top]]
} -result {2 1.200}

test route-unused-net {a net without stubs gets no track} -body {
    dict get [::aegra::route::channel 0.0 0.0 {a b} {1.0 b} {a b}] tracks
} -result {b 0.350}

# The divider of the reference: 99 segments, 97 links, four pins and the body.
test route-divider-heights {the 59 and 40 segment divider packs into six heights} -body {
    set grid [::aegra::place::ratio {59 40} 2 {R1 R2}]
    lassign [::aegra::resarray::chain $grid {R1 59 R2 40}] rows links
    set row [lindex $rows 0]
    set nets [dict create T {"" b ""} D {b "" b} {*}$links]
    set frame [::aegra::leaf::frame res_xhigh_po_0p69 0.69 60]
    set stubs {}
    set order {}
    set x 0.0
    foreach slot $row {
        foreach terminal {s g d} net [dict get $nets $slot] {
            if {$net ne ""} {
                lappend stubs [expr {$x + [dict get $frame stubs $terminal]}] $net
                if {$net ni $order} {
                    lappend order $net
                }
            }
        }
        set x [expr {$x + [dict get $frame width]}]
    }
    set plan [::aegra::route::channel 0.0 0.0 $order $stubs {R1_a R1_b R2_a R2_b b}]
    list [llength $order] [dict get $plan levels]
} -result {102 6}

# STUBS
test route-stub-to-own-track {a stub rises to its own track and ends past its via} -body {
    set plan [::aegra::route::channel 0.0 0.0 {a b} {0.5 a 1.0 b}]
    list [shapes_of $plan m1] [shapes_of $plan via1]
} -result {{{m1 0.370 0.000 0.630 0.510 a} {m1 0.870 0.000 1.130 1.010 b}} {{via1 0.370 0.220 0.630 0.480 a} {via1 0.870 0.720 1.130 0.980 b}}}

test route-stub-unknown-net {a stub on a net without a track is refused} -body {
    ::aegra::route::channel 0.0 0.0 {a} {1.0 c}
} -returnCodes error -result {stub at x 1.0 names net c, which has no track}

test route-track-twice {a net gets one track} -body {
    ::aegra::route::channel 0.0 0.0 {a a} {}
} -returnCodes error -result {net a has two tracks}

# PINS AND SPINES
test route-pin-without-track {a pin that no channel holds is refused} -body {
    ::aegra::route::pins 0.0 {{a 0.350} {a 5.350}} {b}
} -returnCodes error -result {pin b has no track}

test route-spine-one-channel {a spine joining one channel is refused} -body {
    set plan [::aegra::route::spine_columns {a}]
    ::aegra::route::spines $plan {{a 0.350} {b 0.350}}
} -returnCodes error -result {spine a joins fewer than two channels}

test route-spine-skips-channel {a spine joins only the channels that hold its net} -body {
    set plan [::aegra::route::spine_columns {a}]
    shapes_of [dict create shapes [::aegra::route::spines $plan {{a 0.350} {b 0.350} {a 5.350}}]] via1
} -result {{via1 0.200 0.220 0.460 0.480 a} {via1 0.200 5.220 0.460 5.480 a}}

cleanupTests
