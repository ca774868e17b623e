set here [file dirname [file normalize [info script]]]
source [file join $here .. vref models.tcl]

namespace eval ::load {
    variable root [file normalize [file join $here .. ..]]
    variable sets {continuous binned}
    variable corners {tt ss ff sf fs}
    variable vdd 1.8
    variable jobs 3

    # Sections of one corner's run, as {name temp bench switch}
    variable sections {
        {bare_op 27 op open}
        {bare_tc 27 tc open}
        {loaded_op 27 op closed}
        {loaded_tc 27 tc closed}
        {loaded_cold -40 op closed}
        {loaded_hot 125 op closed}
    }
    variable figures {op {vref ladder_ua} tc {vref_27 tc_ppm}}

    # The ladder hangs from vref on a resistor that each section sets open or
    # closed, so that the bare and loaded sections share one load of the
    # models. Open, it leaks about 0.4 pA, which moves VREF by under 0.1 uV.
    variable switch {open 1e12 closed 1e-3}
    variable leak 1e-3

    # The op at 27 C and the tc sweep's own point at 27 C are one solution,
    # so they must agree to the printed digits.
    variable agreement 1e-5
}

# NETLISTS
proc ::load::netlists {folder} {
    set paths {}
    foreach {cell config} {vref signoff/vref.toml ladder signoff/adc.toml} {
        set path [file join $folder $cell.spice]
        if {![file exists $path]} {
            error "load: no extracted netlist of $cell at $path; run signoff extract $config $cell first"
        }
        lappend paths [file normalize $path]
    }
    return $paths
}

# DECK
proc ::load::ladder_lines {} {
    variable switch
    return [list "vload vref load 0" "rswitch load top [dict get $switch open]" \
        "xladder top 0 tap_1 tap_2 tap_3 tap_4 tap_5 tap_6 tap_7 ladder"]
}

# One corner's deck in one model set, with texts a dict from bench to its deck.
proc ::load::deck {modelset corner texts vref ladder} {
    variable sections
    variable switch
    variable vdd
    set parts {}
    set controls [dict create]
    foreach bench {op tc} {
        lassign [::models::bench_parts $bench [dict get $texts $bench]] circuit control
        lappend parts $bench $circuit
        dict set controls $bench $control
    }
    lappend parts ladder [ladder_lines]

    set lines [list "ladder load on the reference, $modelset set at $corner" \
        [::sizing::library $corner $modelset] ".temp 27" ".param vdd=$vdd" \
        ".include \"$vref\"" ".include \"$ladder\"" {*}[::models::merge $parts] \
        .control "set num_threads=1"]
    # The tc bench sets reltol 1e-5 for its sweep and the default back after
    # it, and the op sections run at 1e-5 as well, so that the two agree at 27 C.
    foreach section $sections {
        lassign $section name temp bench state
        lappend lines "echo \"$::models::marker $name\"" "destroy all" \
            "alter rswitch = [dict get $switch $state]" "option temp=$temp"
        if {$bench eq "op"} {
            lappend lines "option reltol=1e-5"
        }
        lappend lines {*}[dict get $controls $bench]
        if {$bench eq "op"} {
            lappend lines "let ladder_ua = i(vload) * 1e6" {echo "ladder_ua = $&ladder_ua"}
        }
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# FIGURES
# Returns {failures values}, values a dict from section to figure to value.
# Every failure names the run.
proc ::load::read_run {label result} {
    variable sections
    variable figures
    set names [lmap section $sections {lindex $section 0}]
    lassign [::models::outcome $label $result $names] failures logs
    set values [dict create]
    foreach section $sections {
        lassign $section name - bench
        if {![dict exists $logs $name]} {
            continue
        }
        foreach figure [dict get $figures $bench] {
            if {[catch {::models::figure [dict get $logs $name] $figure} value]} {
                lappend failures "$label, section $name: [regsub {^models: } $value {}]"
                continue
            }
            dict set values $name $figure $value
        }
    }
    return [list $failures $values]
}

proc ::load::value {values section figure} {
    if {![dict exists $values $section $figure]} {
        error "load: section $section gave no $figure"
    }
    return [dict get $values $section $figure]
}

# ARITHMETIC
proc ::load::shift_percent {bare loaded} {
    if {$bare == 0} {
        error "load: a bare VREF of zero gives no shift"
    }
    return [expr {100.0 * ($loaded - $bare) / $bare}]
}

proc ::load::tc_shift {bare loaded} {
    return [expr {$loaded - $bare}]
}

proc ::load::ohms {vref ladder_ua} {
    if {$ladder_ua <= 0} {
        error "load: the ladder draws $ladder_ua uA, so it has no resistance to read"
    }
    return [expr {$vref / ($ladder_ua * 1e-6)}]
}

# The reference's output resistance, from the drop that the ladder's current makes
proc ::load::output_ohms {bare loaded ladder_ua} {
    if {$ladder_ua <= 0} {
        error "load: the ladder draws $ladder_ua uA, so the drop gives no output resistance"
    }
    return [expr {($bare - $loaded) / ($ladder_ua * 1e-6)}]
}

# Key and signed value of the pair whose value is largest in magnitude.
proc ::load::largest {pairs} {
    set magnitudes {}
    foreach {key value} $pairs {
        lappend magnitudes $key [expr {abs($value)}]
    }
    set key [lindex [::sizing::worst $magnitudes greatest] 0]
    return [list $key [dict get $pairs $key]]
}

# A run's figures reduced to its row: VREF and TC bare and loaded, their
# shifts, and the ladder's resistance at each temperature of a loaded op.
proc ::load::row {values} {
    variable sections
    variable leak
    variable agreement
    foreach state {bare loaded} {
        set op [value $values ${state}_op vref]
        set sweep [value $values ${state}_tc vref_27]
        if {abs($op - $sweep) > $agreement * abs($op)} {
            error "load: the $state op reads VREF $op V at 27 C, and the $state tc sweep $sweep V"
        }
    }
    set bare_current [value $values bare_op ladder_ua]
    set loaded_current [value $values loaded_op ladder_ua]
    if {$loaded_current <= 0 || abs($bare_current) > $leak * $loaded_current} {
        error "load: the open switch passes $bare_current uA against $loaded_current uA closed"
    }

    set vref_bare [value $values bare_op vref]
    set vref_loaded [value $values loaded_op vref]
    set tc_bare [value $values bare_tc tc_ppm]
    set tc_loaded [value $values loaded_tc tc_ppm]
    set row [dict create vref_bare $vref_bare vref_loaded $vref_loaded \
        shift [shift_percent $vref_bare $vref_loaded] \
        tc_bare $tc_bare tc_loaded $tc_loaded tc_shift [tc_shift $tc_bare $tc_loaded] \
        output [output_ohms $vref_bare $vref_loaded $loaded_current]]
    foreach section $sections {
        lassign $section name temp bench state
        if {$bench eq "op" && $state eq "closed"} {
            dict set row ohms $temp [ohms [value $values $name vref] [value $values $name ladder_ua]]
        }
    }
    return $row
}

# OPTIONS
proc ::load::options {arguments} {
    variable jobs
    set count $jobs
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word ne "-jobs" || ![llength $arguments]} {
            error "load: unexpected arguments; usage: load.tcl ?-jobs N?"
        }
        set arguments [lassign $arguments count]
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "load: -jobs takes a count of 1 or more, not $count"
    }
    return $count
}

# REPORT
proc ::load::cell {rows modelset corner key format} {
    if {![dict exists $rows $modelset $corner]} {
        return failed
    }
    return [format $format [dict get $rows $modelset $corner $key]]
}

proc ::load::report {rows} {
    variable sets
    variable corners
    puts ""
    puts "| Corner | Set | VREF bare (V) | VREF loaded (V) | Shift (%) | TC bare (ppm/C) | TC loaded (ppm/C) | TC shift (ppm/C) |"
    puts "|---|---|---|---|---|---|---|---|"
    foreach corner $corners {
        foreach modelset $sets {
            set cells [list $corner $modelset]
            foreach {key format} {vref_bare %.5f vref_loaded %.5f shift %+.3f tc_bare %.2f tc_loaded %.2f tc_shift %+.2f} {
                lappend cells [cell $rows $modelset $corner $key $format]
            }
            puts "| [join $cells { | }] |"
        }
    }

    puts ""
    foreach modelset $sets {
        set shifts {}
        set tc_shifts {}
        foreach corner $corners {
            if {[dict exists $rows $modelset $corner]} {
                lappend shifts $corner [dict get $rows $modelset $corner shift]
                lappend tc_shifts $corner [dict get $rows $modelset $corner tc_shift]
            }
        }
        if {![llength $shifts]} {
            puts "$modelset set: no corner ran"
            continue
        }
        lassign [largest $shifts] shift_corner shift
        lassign [largest $tc_shifts] tc_corner tc
        puts [format "%s set: largest VREF shift %+.3f%% at %s, largest TC shift %+.2f ppm/C at %s, over %d corners" \
            $modelset $shift $shift_corner $tc $tc_corner [expr {[llength $shifts] / 2}]]
    }

    puts ""
    puts "| Set | Corner | Ladder at -40 C (MOhm) | At 27 C (MOhm) | At 125 C (MOhm) | Reference output at 27 C (kOhm) |"
    puts "|---|---|---|---|---|---|"
    foreach modelset $sets {
        foreach corner $corners {
            set cells [list $modelset $corner]
            foreach temp {-40 27 125} {
                if {[dict exists $rows $modelset $corner ohms $temp]} {
                    lappend cells [format %.4f [expr {[dict get $rows $modelset $corner ohms $temp] / 1e6}]]
                } else {
                    lappend cells failed
                }
            }
            if {[dict exists $rows $modelset $corner output]} {
                lappend cells [format %.1f [expr {[dict get $rows $modelset $corner output] / 1e3}]]
            } else {
                lappend cells failed
            }
            puts "| [join $cells { | }] |"
        }
    }
}

# MAIN
proc ::load::main {arguments} {
    variable root
    variable sets
    variable corners
    set started [clock milliseconds]
    set jobs [options $arguments]
    lassign [netlists [file join $root build extracted]] vref ladder
    set texts [dict create]
    foreach bench {op tc} {
        set path [file join $root designs vref benches $bench.sp]
        dict set texts $bench [::sizing::read_text $path "load: no bench at $path"]
    }

    set out [file join $root build adc load]
    file delete -force $out
    set runs {}
    foreach modelset $sets {
        foreach corner $corners {
            lappend runs [list $modelset/$corner [file join $out $modelset $corner] \
                [deck $modelset $corner $texts $vref $ladder]]
        }
    }
    puts "[llength $runs] corner runs, bare and loaded, on $jobs workers"
    set results [::models::run_all $runs $jobs]

    set failures {}
    set rows [dict create]
    foreach run $runs {
        set name [lindex $run 0]
        lassign [split $name /] modelset corner
        set label "$corner in the $modelset set"
        lassign [read_run $label [dict get $results $name]] found values
        if {[llength $found]} {
            lappend failures {*}$found
            continue
        }
        if {[catch {row $values} entry]} {
            lappend failures "$label: [regsub {^load: } $entry {}]"
            continue
        }
        dict set rows $modelset $corner $entry
    }
    report $rows

    puts ""
    foreach failure $failures {
        puts "failure: $failure"
    }
    puts "[llength $runs] runs, [llength $failures] failures, [expr {([clock milliseconds] - $started) / 1000}] s"
    return [llength $failures]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::load::main $argv} failed]} {
        puts stderr $failed
        exit 1
    }
    exit [expr {$failed > 0}]
}
