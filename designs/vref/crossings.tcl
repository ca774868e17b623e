set here [file dirname [file normalize [info script]]]
source [file join $here models.tcl]

namespace eval ::crossings {
    variable root [file normalize [file join $here .. ..]]

    # Crossings the specification's ranges allow: {name process passives temps}
    variable points {
        ss_cold    ss typical {-40}
        ff_hot     ff typical {125}
        ss_low     ss low     {-40}
        ff_high    ff high    {125}
        sf_low     sf low     {-40 125}
        sf_high    sf high    {-40 125}
        fs_low     fs low     {-40 125}
        fs_high    fs high    {-40 125}
    }
    variable supplies {1.8 1.62}
    variable sets {continuous binned}

    # Figures read from each bench
    variable figures {
        op {vref idd_ua}
        startup {settle_us}
        psrr {psrr_100hz_db}
        tc {tc_ppm}
    }
}

# MODELS
# The kit's library sections pair a process with typical passives, or the
# passives with tt, so the header is put together from their files.
proc ::crossings::header {modelset process passives} {
    global env
    set kit [file join $env(PDK_ROOT) sky130A libs.tech]
    set rescap [dict get {typical res_typical__cap_typical low res_low__cap_low high res_high__cap_high} $passives]
    set lines [list ".param mc_mm_switch=0" ".param mc_pr_switch=0"]
    switch -- $modelset {
        continuous {
            set folder [file join $kit combined]
            set values [dict get {typical nom low low high high} $passives]
            lappend lines ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"
            foreach name [list parameters_fet_$process parameters_res_$values parameters_cap_$values \
                    models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
                lappend lines ".include \"[file join $folder continuous $name.spice]\""
            }
            set passive_folder rescap
        }
        binned {
            set folder [file join $kit ngspice]
            set passive_folder r+c
        }
        default {
            error "crossings: no model set $modelset"
        }
    }
    lappend lines ".include \"[file join $folder corners $process.spice]\"" \
        ".include \"[file join $folder corners $process specialized_cells.spice]\"" \
        ".include \"[file join $folder $passive_folder $rescap.spice]\"" \
        ".include \"[file join $folder $passive_folder ${rescap}__lin.spice]\""
    foreach line $lines {
        if {[regexp {^\.include "(.*)"$} $line - path] && ![file exists $path]} {
            error "crossings: no model file $path"
        }
    }
    return $lines
}

proc ::crossings::deck {title header temp vdd netlist parts} {
    lassign $parts circuit control
    return [join [list $title {*}$header ".temp $temp" ".param vdd=$vdd" ".include \"$netlist\"" \
        {*}$circuit .control "set num_threads=1" {*}$control .endc .end] \n]
}

# Every run as {name dir deck}; tc sweeps its own temperatures, so it runs once
# a point at its first temperature.
proc ::crossings::runs {netlist out texts} {
    variable points
    variable supplies
    variable sets
    variable figures
    set runs {}
    foreach modelset $sets {
        foreach {point process passives temps} $points {
            set header [header $modelset $process $passives]
            foreach vdd $supplies {
                foreach bench [dict keys $figures] {
                    set parts [::models::bench_parts $bench [dict get $texts $bench]]
                    foreach temp [expr {$bench eq "tc" ? [lrange $temps 0 0] : $temps}] {
                        set name $modelset/$point/$vdd/$bench/$temp
                        lappend runs [list $name [file join $out {*}[split $name /]] \
                            [deck "crossing $name" $header $temp $vdd $netlist $parts]]
                    }
                }
            }
        }
    }
    return $runs
}

# The figures of one run as a dict, or an error naming the run.
proc ::crossings::figures_of {name result names} {
    set text [::models::clean_log crossings $name $result]
    set values [dict create]
    dict for {figure list} [::sizing::values $text $names] {
        dict set values $figure [lindex $list 0]
    }
    return $values
}

# MAIN
proc ::crossings::main {arguments} {
    variable root
    variable figures
    lassign $arguments netlist jobs
    if {$netlist eq ""} {
        error "crossings: usage: crossings.tcl NETLIST ?JOBS?"
    }
    if {$jobs eq ""} {
        set jobs [expr {[catch {exec nproc} count] ? 1 : [string trim $count]}]
    }
    set netlist [file normalize $netlist]
    if {![file exists $netlist]} {
        error "crossings: no netlist at $netlist"
    }
    set texts [dict create]
    foreach bench [dict keys $figures] {
        set path [file join $root designs vref benches $bench.sp]
        dict set texts $bench [::sizing::read_text $path "crossings: no bench at $path"]
    }
    set out [file join $root build vref crossings]
    file delete -force $out
    set runs [runs $netlist $out $texts]
    puts "[llength $runs] runs on $jobs workers"
    set results [::models::run_all $runs $jobs]

    # One line a run: set, point, supply, bench, temperature and its figures
    set failed 0
    set found [dict create]
    foreach run $runs {
        set name [lindex $run 0]
        lassign [split $name /] modelset point vdd bench temp
        if {[catch {figures_of $name [dict get $results $name] [dict get $figures $bench]} values]} {
            puts "$modelset $point $vdd $bench $temp failed: $values"
            incr failed
            continue
        }
        puts "$modelset $point $vdd $bench $temp [join [lmap {figure value} $values {string cat $figure = $value}]]"
        dict set found $modelset $point $vdd $bench $temp $values
    }
    table $found [limits [file join $root signoff vref.limits.toml]]
    return $failed
}

# TABLE
# The binding rows' limits on these figures, as {figure {sense limit}}.
proc ::crossings::limits {path} {
    set result [dict create]
    foreach row [dict get [::models::toml_read $path] spec] {
        if {[::models::dict_get $row stretch 0] || [dict exists $row samples]} {
            continue
        }
        set figure [lindex [split [dict get $row figure] .] 1]
        if {$figure in {idd_ua settle_us psrr_100hz_db tc_ppm}} {
            dict set result $figure [list [::models::sense $row] [::models::limit $row]]
        }
    }
    return $result
}

proc ::crossings::mark {value limit} {
    if {$value eq ""} {
        return "failed"
    }
    lassign $limit sense bound
    set text [format %.4g $value]
    if {$sense eq "max" ? $value > $bound : $value < $bound} {
        append text " (missed)"
    }
    return $text
}

# One markdown table a model set, a line a point, temperature and supply.
proc ::crossings::table {found limits} {
    variable points
    variable supplies
    variable sets
    foreach modelset $sets {
        puts ""
        puts "| Point | Temp (C) | Supply (V) | VREF (V) | Supply current (uA) | Start-up (us) | PSRR 100 Hz (dB) | TC (ppm/C) |"
        puts "|---|---|---|---|---|---|---|---|"
        foreach {point process passives temps} $points {
            foreach temp $temps {
                foreach vdd $supplies {
                    set cells [list $point $temp $vdd]
                    foreach {bench figure} {op vref op idd_ua startup settle_us psrr psrr_100hz_db tc tc_ppm} {
                        set at [expr {$bench eq "tc" ? [lindex $temps 0] : $temp}]
                        if {$bench eq "tc" && $temp ne $at} {
                            lappend cells ""
                            continue
                        }
                        set value ""
                        if {[dict exists $found $modelset $point $vdd $bench $at $figure]} {
                            set value [dict get $found $modelset $point $vdd $bench $at $figure]
                        }
                        lappend cells [expr {[dict exists $limits $figure] ? [mark $value [dict get $limits $figure]] : ($value eq "" ? "failed" : [format %.4g $value])}]
                    }
                    puts "| [join $cells { | }] |"
                }
            }
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::crossings::main $argv} failed]} {
        puts stderr $failed
        exit 1
    }
    exit [expr {$failed > 0}]
}
