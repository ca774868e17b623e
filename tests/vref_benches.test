package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root designs vref sizing ngspice.tcl]
set benches [file join $root designs vref benches]
set cases [file join $root tests cases]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# SHARED LINES
# The fault decks copy lines of the benches, and are worth something only
# while the copies match.
# The settle lines run from the edge's time, which each bench sets, to the
# printed figure.
proc settle_lines {path} {
    set text [read_text $path]
    set heading [string first "* SETTLE\n" $text]
    set first [string first "let finish = vecmax(time)\n" $text $heading]
    if {$heading < 0} {
        set first -1
    }
    set marker "echo \"settle_us = \$&settle_us\"\n"
    set last [string first $marker $text]
    if {$first < 0 || $last < $first} {
        error "benches: no settle lines in $path"
    }
    return [string range $text $first [expr {$last + [string length $marker] - 1}]]
}

proc off_lines {path} {
    set text [read_text $path]
    set first [string first "vdd vdd 0 \{vdd\}\n" $text]
    if {$first < 0} {
        error "benches: no supply line in $path"
    }
    return [string range $text $first end]
}

# PULL-DOWN
# Drops the one nfet from su to vss gated by en_b, with its continuation
# lines, whatever the schematic names it.
proc without_pulldown {netlist} {
    set kept {}
    set removed 0
    set skipping 0
    foreach line [split $netlist \n] {
        if {$skipping && [string match +* $line]} {
            continue
        }
        set skipping 0
        if {[regexp -nocase {^x\S+\s+su\s+en_b\s+vss\s+vss\s+sky130_fd_pr__nfet_01v8\M} $line]} {
            incr removed
            set skipping 1
            continue
        }
        lappend kept $line
    }
    if {$removed != 1} {
        error "benches: $removed pull-downs from su to vss, not one"
    }
    return [join $kept \n]
}

# Runs a plain deck in its own folder, one thread, with the kit's models at tt
# and 27 C after the title where the deck asks for them, and files it
# includes beside it.
proc run_deck {dir name deck models {files {}}} {
    file delete -force $dir
    file mkdir $dir
    write_text [file join $dir .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
    dict for {file text} $files {
        write_text [file join $dir $file] $text
    }
    if {$models} {
        set lines [split $deck \n]
        set header [list [::sizing::library tt] ".temp 27" ".param vdd=1.8"]
        set deck [join [linsert $lines 1 {*}$header] \n]
    }
    return [::sizing::run $dir $name $deck]
}

test benches-settle-shared {the overshoot deck runs the start-up bench's settle lines unchanged} -body {
    expr {[settle_lines [file join $cases settle_overshoot.sp]] eq [settle_lines [file join $benches startup.sp]]}
} -result 1

test benches-settle-shared-dip {the supply-dip deck runs the start-up bench's settle lines unchanged} -body {
    expr {[settle_lines [file join $benches dip.sp]] eq [settle_lines [file join $benches startup.sp]]}
} -result 1

test benches-off-shared {the pull-down deck runs the off bench's lines unchanged} -body {
    expr {[off_lines [file join $cases off_no_pulldown.sp]] eq [off_lines [file join $benches off.sp]]}
} -result 1

test benches-settle-missing {a deck without settle lines is an error} -setup {
    set path [file join [temporaryDirectory] no_settle.sp]
    write_text $path "title\n.control\necho \"settle_us = 1\"\n.endc\n.end\n"
} -body {
    settle_lines $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {benches: no settle lines in *no_settle.sp}

test benches-pulldown-removed {the pull-down goes with its continuation line, and nothing else does} -body {
    without_pulldown "Xm1 su nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=4\n+ m=1\nXdown su en_b vss vss sky130_fd_pr__nfet_01v8 L=1\n+ W=0.42 m=1\nXm2 x g vss vss sky130_fd_pr__nfet_01v8 L=4"
} -result "Xm1 su nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=4\n+ m=1\nXm2 x g vss vss sky130_fd_pr__nfet_01v8 L=4"

test benches-pulldown-absent {a netlist without the pull-down is an error} -body {
    without_pulldown "Xm1 su nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=4"
} -returnCodes error -result {benches: 0 pull-downs from su to vss, not one}

test benches-pulldown-twice {two pull-downs are an error} -body {
    without_pulldown "Xa su en_b vss vss sky130_fd_pr__nfet_01v8 L=1\nXb su en_b vss vss sky130_fd_pr__nfet_01v8 L=1"
} -returnCodes error -result {benches: 2 pull-downs from su to vss, not one}

# NGSPICE
# Case 14: entry into the band at 3 us, out again at 4.2 us, back at 25 us.
# The sample after the last one outside lies within 0.2 us of 25 us.
test benches-settle-overshoot {an overshoot settles at its return into the band, not its first entry} -constraints ngspice -body {
    set dir [file join [temporaryDirectory] settle_overshoot]
    set log [run_deck $dir settle_overshoot [read_text [file join $cases settle_overshoot.sp]] 0]
    set figures [::sizing::values $log {settle_us first_entry_us}]
    set settle [lindex [dict get $figures settle_us] 0]
    set entry [lindex [dict get $figures first_entry_us] 0]
    list [expr {$settle >= 25.0 && $settle <= 25.2}] [expr {$entry >= 2.9 && $entry <= 3.1}]
} -result {1 1}

test benches-settle-never {a reference outside the band at the end settles at the window's end} -constraints ngspice -body {
    set dir [file join [temporaryDirectory] settle_never]
    set log [run_deck $dir settle_never [read_text [file join $cases settle_never.sp]] 0]
    lindex [dict get [::sizing::values $log settle_us] settle_us] 0
} -result 40

test benches-settle-garbled {settle lines without a vref to read fail the run} -constraints ngspice -body {
    set dir [file join [temporaryDirectory] settle_garbled]
    run_deck $dir settle_garbled [read_text [file join $cases settle_garbled.sp]] 0
} -returnCodes error -match glob -result {sizing: settle_garbled: *}

test benches-settle-shared-never {the never-settling deck runs the start-up bench's settle lines unchanged} -body {
    expr {[settle_lines [file join $cases settle_never.sp]] eq [settle_lines [file join $benches startup.sp]]}
} -result 1

# DUTY WINDOWS
proc duty_lines {path} {
    set text [read_text $path]
    set first [string first ".control\n" $text]
    if {$first < 0} {
        error "benches: no control block in $path"
    }
    return [string range $text $first end]
}

test benches-duty-shared {both window decks run the duty bench's lines unchanged} -body {
    set bench [duty_lines [file join $benches duty.sp]]
    lmap name {duty_worst_second duty_worst_first duty_coarse} {
        expr {[duty_lines [file join $cases $name.sp]] eq $bench}
    }
} -result {1 1 1}

foreach {order slow} {second 1 first 0} {
    test benches-duty-worst-$order "the worst window is found when it comes $order" -constraints ngspice -body {
        set dir [file join [temporaryDirectory] duty_worst_$order]
        set log [run_deck $dir duty_worst_$order [read_text [file join $cases duty_worst_$order.sp]] 0]
        set figures [::sizing::values $log {window_0_us window_1_us window_2_us settle_us iavg_ua}]
        set settle [lindex [dict get $figures settle_us] 0]
        set windows [lmap index {0 1 2} {lindex [dict get $figures window_${index}_us] 0}]
        list [expr {abs($settle - 18.3) < 0.15}] [expr {$settle == [lindex $windows $slow]}] \
            [format %.2f [lindex [dict get $figures iavg_ua] 0]]
    } -result {1 1 1.80}
}

test benches-duty-coarse {a window stepped at more than 0.1 us is read as never settled} -constraints ngspice -body {
    set dir [file join [temporaryDirectory] duty_coarse]
    set log [run_deck $dir duty_coarse [read_text [file join $cases duty_coarse.sp]] 0]
    set figures [::sizing::values $log {window_1_step_us window_1_us settle_us}]
    list [expr {[lindex [dict get $figures window_1_step_us] 0] > 0.1}] \
        [lindex [dict get $figures window_1_us] 0] [lindex [dict get $figures settle_us] 0]
} -result {1 30 30}

# TEMPERATURE AND REJECTION
proc tail_lines {path marker} {
    set text [read_text $path]
    set first [string first $marker $text]
    if {$first < 0} {
        error "benches: no \"$marker\" in $path"
    }
    return [string range $text $first end]
}

test benches-tc-shared {both temperature decks run the tc bench's lines unchanged} -body {
    set bench [tail_lines [file join $benches tc.sp] "\n.control\n"]
    lmap name {tc_falling tc_rising} {
        expr {[tail_lines [file join $cases $name.sp] "\n.control\n"] eq $bench}
    }
} -result {1 1}

# Hand figures in each deck: 493.2 ppm/C falling, 508.7 rising.
foreach {name hand} {tc_falling 493.2 tc_rising 508.7} {
    test benches-$name "the box TC against the hand figure, $name" -constraints ngspice -body {
        set dir [file join [temporaryDirectory] $name]
        set log [run_deck $dir $name [read_text [file join $cases $name.sp]] 0]
        format %.1f [lindex [dict get [::sizing::values $log tc_ppm] tc_ppm] 0]
    } -result $hand
}

test benches-psrr-shared {the divider deck runs the psrr bench's lines unchanged} -body {
    set marker "* A loop that carries"
    expr {[tail_lines [file join $cases psrr_divider.sp] $marker] eq [tail_lines [file join $benches psrr.sp] $marker]}
} -result 1

test benches-psrr-divider {rejection of a filtered divider against the hand figures} -constraints ngspice -body {
    set dir [file join [temporaryDirectory] psrr_divider]
    set log [run_deck $dir psrr_divider [read_text [file join $cases psrr_divider.sp]] 0]
    set figures [::sizing::values $log {psrr_100hz_db psrr_10meg_db}]
    lmap name {psrr_100hz_db psrr_10meg_db} {format %.2f [lindex [dict get $figures $name] 0]}
} -result {6.02 75.96}

# Case 12: the cell without its pull-down draws microamps after the first
# pulse, against the 100 nA row. The first pulse, 0.2 us, lifts su and ends
# before ms1 can pull it down again; during the longer second pulse the loop
# runs and ms1 clears su, so the later windows, the one after 30 us on too,
# read the clamped cell again.
test benches-off-without-pulldown {the off bench reads microamps once su has no pull-down} -constraints ngspice -body {
    set netlist [file join $root build vref vref.spice]
    if {![file exists $netlist]} {
        error "benches: no netlist at $netlist; run make first"
    }
    set dir [file join [temporaryDirectory] off_no_pulldown]
    set deck [read_text [file join $cases off_no_pulldown.sp]]
    set cell [without_pulldown [read_text $netlist]]
    set log [run_deck $dir off_no_pulldown $deck 1 [list vref_no_pulldown.spice $cell]]
    set figures [::sizing::values $log {settled_na pulse_1_na pulse_2_na pulse_3_na pulse_4_na idd_off_na}]
    set values [lmap name {settled_na pulse_1_na pulse_2_na pulse_3_na pulse_4_na} {lindex [dict get $figures $name] 0}]
    set largest [tcl::mathfunc::max {*}$values]
    concat [lmap value [lrange $values 1 end] {expr {$value > 1000}}] \
        [expr {[lindex [dict get $figures idd_off_na] 0] == $largest && $largest > 1000}]
} -result {1 0 0 0 1}

cleanupTests
