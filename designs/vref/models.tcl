set here [file dirname [file normalize [info script]]]
source [file join $here sizing ngspice.tcl]

namespace eval ::models {
    variable root [file normalize [file join $here .. ..]]
    variable benches {op tc startup}
    variable temperatures {-40 27 125}

    # The checked segments: the reference's own xhigh_po length and a high_po
    # one beside it, 1 V across each.
    variable segments {
        xhigh_po {model sky130_fd_pr__res_xhigh_po_0p69 l 60}
        high_po {model sky130_fd_pr__res_high_po_0p69 l 55}
    }

    # The continuous set holds xhigh_po flat over temperature; the binned set
    # moves it about 12% from 27 to 125 C, so a smaller move means the wrong
    # set was loaded.
    variable least_drift 0.05

    # Each section of a corner's log starts with this line and its name.
    variable marker "models section"

    # Runner state
    variable queue {}
    variable running 0
    variable workers 1
    variable results {}
    variable output
    variable done 0
}

# FILES
# The whole text of a file, or an error naming what is missing.
proc ::models::read_text {path what} {
    if {![file exists $path]} {
        error "models: no $what at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# LIMITS FILE
# Python's tomllib reads the file and hands it over as JSON.
proc ::models::toml_read {path} {
    if {![file exists $path]} {
        error "models: no limits file at $path"
    }
    if {[auto_execok python3] eq ""} {
        error "models: python3 is not on PATH; the limits file is read with its tomllib"
    }
    set script {
import json, sys, tomllib
try:
    with open(sys.argv[1], "rb") as source:
        json.dump(tomllib.load(source), sys.stdout)
except (OSError, ValueError) as problem:
    sys.exit(str(problem))
}
    if {[catch {exec python3 -c $script $path 2>@1} text]} {
        regsub {\n?child process exited abnormally$} $text {} text
        error "models: $path: [lindex [split [string trim $text] \n] end]"
    }
    package require json
    return [::json::json2dict $text]
}

# ROWS
# Returns {rows samples stretch}: the binding rows this check runs, the
# binding rows it leaves to the mismatch runs, and the stretch rows on its
# benches. Rows on other benches are left out.
proc ::models::pick {limits} {
    variable benches
    set rows {}
    set samples {}
    set stretch {}
    foreach spec [dict_get $limits spec {}] {
        if {![dict exists $spec name]} {
            error "models: a spec row has no name"
        }
        set name [dict get $spec name]
        if {![regexp {^([A-Za-z_]\w*)\.([A-Za-z_]\w*)$} [dict_get $spec figure ""] - bench]} {
            error "models: row $name has no figure of the form bench.name"
        }
        if {$bench ni $benches} {
            continue
        }
        if {[dict_get $spec stretch 0]} {
            lappend stretch $spec
            continue
        }
        if {[dict exists $spec samples]} {
            lappend samples $spec
            continue
        }
        if {[dict exists $spec max] == [dict exists $spec min]} {
            error "models: row $name needs one limit, max or min"
        }
        if {![llength [dict_get $spec corners {}]]} {
            error "models: row $name names no corners"
        }
        lappend rows $spec
    }
    return [list $rows $samples $stretch]
}

proc ::models::dict_get {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

proc ::models::bench {row} {
    return [lindex [split [dict get $row figure] .] 0]
}

proc ::models::sense {row} {
    if {[dict exists $row max]} {
        return max
    }
    return min
}

proc ::models::limit {row} {
    return [dict get $row [sense $row]]
}

proc ::models::item {row corner} {
    return $row/$corner
}

# CORNERS
proc ::models::corner {limits name} {
    foreach corner [dict_get $limits corner {}] {
        if {[dict_get $corner name ""] ne $name} {
            continue
        }
        foreach part {res cap} {
            if {[dict_get $corner $part typ] ne "typ"} {
                error "models: corner $name sets $part = [dict get $corner $part]; the binned set's corner sections hold typical passives only"
            }
        }
        foreach key {process vdd temp} {
            if {![dict exists $corner $key]} {
                error "models: corner $name has no $key"
            }
        }
        return [dict create name $name process [dict get $corner process] \
            vdd [dict get $corner vdd] temp [dict get $corner temp]]
    }
    error "models: no corner named $name"
}

# The tc deck sweeps its own temperatures, so it runs once at the corner's.
proc ::models::temperatures {row corner} {
    set name [dict get $row name]
    if {![dict exists $row at]} {
        return [list [dict get $corner temp]]
    }
    set at [dict get $row at]
    foreach key [dict keys $at] {
        if {$key ne "temp"} {
            error "models: row $name varies $key, which this check cannot"
        }
    }
    if {[bench $row] eq "tc"} {
        error "models: row $name gives temperatures to the tc bench, which sets its own"
    }
    if {![llength [dict_get $at temp {}]]} {
        error "models: row $name gives no temperature in at"
    }
    return [dict get $at temp]
}

# PLAN
# Returns {points runs}: a point {row corner temp run} for each figure to read,
# and a dict from run name to {bench corner process vdd temp}. Rows reading
# the same bench at the same corner and temperature share one run.
proc ::models::plan {limits rows} {
    set points {}
    set runs [dict create]
    foreach row $rows {
        set bench [bench $row]
        foreach name [dict get $row corners] {
            set corner [corner $limits $name]
            foreach temp [temperatures $row $corner] {
                set run $bench/${name}_temp_$temp
                if {![dict exists $runs $run]} {
                    dict set runs $run [dict create bench $bench corner $name \
                        process [dict get $corner process] vdd [dict get $corner vdd] temp $temp]
                }
                lappend points [dict create row [dict get $row name] corner $name temp $temp run $run]
            }
        }
    }
    return [list $points $runs]
}

# Returns a dict from corner to {process vdd temp sections}, each section
# {run temp bench} in the order that plan gives. The first corner at the tt process
# carries the resistor check too.
proc ::models::by_corner {limits plan} {
    set corners [dict create]
    dict for {run setting} $plan {
        set name [dict get $setting corner]
        if {![dict exists $corners $name]} {
            set corner [corner $limits $name]
            dict set corners $name [dict create process [dict get $corner process] \
                vdd [dict get $corner vdd] temp [dict get $corner temp] sections {}]
        }
        set entry [dict get $corners $name]
        dict lappend entry sections [list $run [dict get $setting temp] [dict get $setting bench]]
        dict set corners $name $entry
    }
    dict for {name entry} $corners {
        if {[dict get $entry process] eq "tt"} {
            dict lappend entry sections [list resistors [dict get $entry temp] resistors]
            dict set corners $name $entry
            return $corners
        }
    }
    error "models: no corner at the tt process to carry the resistor check"
}

# DECKS
proc ::models::library {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "models: PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech ngspice sky130.lib.spice]
    if {![file exists $path]} {
        error "models: no binned model library at $path"
    }
    return $path
}

# Returns {circuit control}: the bench's element and dot lines, with their
# continuation lines, and the lines of its control block.
proc ::models::bench_parts {name text} {
    set circuit {}
    set control {}
    set state circuit
    foreach line [lrange [split $text \n] 1 end] {
        set trimmed [string trim $line]
        set word [string tolower [lindex [split $trimmed] 0]]
        if {$state eq "control"} {
            if {$word eq ".endc"} {
                set state done
            } else {
                lappend control $line
            }
            continue
        }
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        switch -- $word {
            .end {
                break
            }
            .control {
                if {$state eq "done"} {
                    error "models: the $name bench has two .control blocks"
                }
                set state control
                continue
            }
            .lib {
                error "models: the $name bench loads models of its own: $line"
            }
            .temp - .option - .options {
                error "models: the $name bench sets $word, which would hold for every bench of its corner's run"
            }
        }
        if {$state eq "done"} {
            error "models: the $name bench has circuit lines after its .control block: $line"
        }
        if {[string index $trimmed 0] eq "+"} {
            if {![llength $circuit]} {
                error "models: the $name bench continues no line: $line"
            }
            lset circuit end "[lindex $circuit end]\n$line"
            continue
        }
        lappend circuit $line
    }
    if {$state eq "circuit"} {
        error "models: the $name bench has no .control block"
    }
    if {$state eq "control"} {
        error "models: the $name bench has no .endc"
    }
    return [list $circuit $control]
}

# One circuit for several benches, given as {bench circuit ...}. A line that
# benches share is kept once. An element, or an .ic or .nodeset value, that two
# benches give differently is an error.
proc ::models::merge {parts} {
    set lines {}
    set givers [dict create]
    foreach {bench circuit} $parts {
        foreach line $circuit {
            if {$line in $lines} {
                continue
            }
            set word [string tolower [lindex [split [string trim $line]] 0]]
            if {$word in {.ic .nodeset}} {
                set keys [lmap {- node} [regexp -all -inline -nocase {v\(\s*([^)\s]+)\s*\)\s*=} $line] {
                    string cat "$word v([string tolower $node])"
                }]
            } elseif {[string index $word 0] eq "."} {
                set keys {}
            } else {
                set keys [list $word]
            }
            foreach key $keys {
                if {[dict exists $givers $key]} {
                    error "models: the [dict get $givers $key] and $bench benches give $key differently"
                }
                dict set givers $key $bench
            }
            lappend lines $line
        }
    }
    return $lines
}

# A corner's deck: the binned models, the cell and the merged circuit, then
# each section {name temp control} in turn, at its own temperature and in a
# fresh set of plots.
proc ::models::corner_deck {corner library process temp vdd netlist circuit sections} {
    variable marker
    set lines [list "binned-set check at corner $corner" ".lib \"$library\" $process" ".temp $temp" \
        ".param vdd=$vdd" ".include \"[file normalize $netlist]\""]
    lappend lines {*}$circuit .control "set num_threads=1"
    foreach section $sections {
        lassign $section name celsius control
        lappend lines "echo \"$marker $name\"" "destroy all" "option temp=$celsius" {*}$control
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# The deck of one corner from by_corner, with texts a dict from bench to
# its deck.
proc ::models::corner_text {name entry texts library netlist} {
    set parts {}
    set controls [dict create]
    foreach section [dict get $entry sections] {
        set bench [lindex $section 2]
        if {![dict exists $controls $bench]} {
            lassign [bench_parts $bench [dict get $texts $bench]] circuit control
            lappend parts $bench $circuit
            dict set controls $bench $control
        }
    }
    set sections [lmap section [dict get $entry sections] {
        lassign $section run temp bench
        list $run $temp [dict get $controls $bench]
    }]
    return [corner_deck $name $library [dict get $entry process] [dict get $entry temp] \
        [dict get $entry vdd] $netlist [merge $parts] $sections]
}

# The resistor check as a bench of its own, run in the tt corner's deck.
proc ::models::resistor_bench {} {
    variable segments
    variable temperatures
    set lines [list "resistor segments in the binned set"]
    foreach {name segment} $segments {
        dict with segment {}
        lappend lines "v$name $name 0 1" "x$name $name 0 0 $model l=$l"
    }
    lappend lines .control
    foreach temp $temperatures {
        lappend lines "option temp=$temp" op
        foreach {name segment} $segments {
            lappend lines "let r_$name = -1 / i(v$name)" "echo \"[label $name $temp] = \$&r_$name\""
        }
    }
    lappend lines .endc .end
    return [join $lines \n]
}

proc ::models::label {name temp} {
    return ${name}_at_[string map {- m} $temp]
}

# RUNS
# Runs each {name dir deck} in ngspice batch mode, on as many workers, and
# returns a dict from name to {status output}. No run is cut short.
proc ::models::run_all {runs jobs} {
    variable queue $runs
    variable running 0
    variable workers $jobs
    variable results [dict create]
    variable done 0
    fill
    while {!$done} {
        vwait ::models::done
    }
    return $results
}

proc ::models::fill {} {
    variable queue
    variable running
    variable workers
    variable done
    while {$running < $workers && [llength $queue]} {
        set queue [lassign $queue run]
        launch {*}$run
    }
    if {!$running && ![llength $queue]} {
        set done 1
    }
}

# Each deck gets a .spiceinit with the kit's compatibility mode, as the
# sign-off writes one. ngspice reads it only from the folder it starts in, so
# the launch changes folder for the moment of the fork.
proc ::models::launch {name dir deck} {
    variable running
    variable results
    variable output
    file delete -force $dir
    file mkdir $dir
    write [file join $dir run.sp] $deck\n
    write [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set here [pwd]
    cd $dir
    try {
        set failed [catch {open |[list ngspice -b -o run.log run.sp 2>@1] r} channel]
    } finally {
        cd $here
    }
    if {$failed} {
        dict set results $name [dict create dir $dir status -1 output $channel]
        return
    }
    set output($name) ""
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::models::collect $name $dir $channel]
    incr running
}

proc ::models::collect {name dir channel} {
    variable running
    variable results
    variable output
    append output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        append output($name) $message
    }
    dict set results $name [dict create dir $dir status $status output $output($name)]
    unset output($name)
    incr running -1
    fill
}

proc ::models::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# OUTCOMES
proc ::models::errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M(?!\s*=)|\merror:|\mfatal\M|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|unable to open input file|^\s*undefined parameter|too (few|many) parameters for subcircuit|unknown subckt} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Splits a corner's log at its section lines. Returns {head sections}: the
# text before the first section, and a dict from section name to its text.
proc ::models::split_log {text} {
    variable marker
    set head ""
    set sections [dict create]
    set current ""
    foreach line [split $text \n] {
        if {[string match "$marker *" $line]} {
            set current [string trim [string range $line [string length $marker] end]]
            if {[dict exists $sections $current]} {
                error "models: section $current is logged twice"
            }
            dict set sections $current ""
            continue
        }
        if {$current eq ""} {
            append head $line\n
        } else {
            dict append sections $current $line\n
        }
    }
    return [list $head $sections]
}

# Why a section's text is worth nothing, or nothing.
proc ::models::problem {text} {
    set found [errors $text]
    if {[llength $found]} {
        return "ngspice: [lindex $found 0]"
    }
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line - name value]
                && [regexp -nocase {^[-+]?(nan|inf)} $value]} {
            return "$name is printed as $value"
        }
    }
    return ""
}

# Returns {failures logs} for a corner's run of the given sections: why the
# run or any section is worth nothing, each naming the corner, and the text of
# every clean section. A run that ends early fails the section it was in and
# every section after it.
proc ::models::outcome {corner result names} {
    dict with result {}
    set log [file join $dir run.log]
    if {![file exists $log]} {
        return [list [list "corner $corner: ngspice wrote no log: [lindex [split [string trim $output] \n] end]"] {}]
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[catch {split_log $text} parts]} {
        return [list [list "corner $corner: [regsub {^models: } $parts {}]"] {}]
    }
    lassign $parts head sections

    set found [errors $head\n$output]
    if {[llength $found]} {
        set how [expr {$status != 0 ? "ngspice exited with status $status" : "ngspice"}]
        return [list [list "corner $corner: $how: [lindex $found 0]"] {}]
    }

    set failures {}
    set logs [dict create]
    set last ""
    foreach name $names {
        if {[dict exists $sections $name]} {
            set last $name
        }
    }
    set ended 0
    foreach name $names {
        if {![dict exists $sections $name]} {
            set ended 1
            set how [expr {$status != 0 ? "exited with status $status" : "stopped"}]
            lappend failures "corner $corner: ngspice $how before section $name"
            continue
        }
        if {$ended} {
            lappend failures "corner $corner: section $name comes after one that never ran"
            continue
        }
        if {$status != 0 && $name eq $last} {
            lappend failures "corner $corner: ngspice exited with status $status in section $name"
            continue
        }
        set problem [problem [dict get $sections $name]]
        if {$problem ne ""} {
            lappend failures "corner $corner, section $name: $problem"
            continue
        }
        dict set logs $name [dict get $sections $name]
    }
    return [list $failures $logs]
}

# The log of a single-section run from run_all, or an error naming the run,
# for the study scripts; tool starts each message.
proc ::models::clean_log {tool name result} {
    dict with result {}
    set log [file join $dir run.log]
    if {![file exists $log]} {
        error "$tool: $name wrote no log"
    }
    set text [::sizing::read_text $log "$tool: $name wrote no log"]
    set found [errors $text\n$output]
    if {[llength $found]} {
        error "$tool: $name: [lindex $found 0]"
    }
    if {$status != 0} {
        error "$tool: $name: ngspice exited with status $status"
    }
    return $text
}

# A figure is printed once, as a number.
proc ::models::figure {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line - found value] && $found eq $name} {
            lappend values $value
        }
    }
    if {![llength $values]} {
        error "models: the run printed no $name"
    }
    if {[llength $values] > 1} {
        error "models: the run printed $name [llength $values] times"
    }
    set value [lindex $values 0]
    if {![::sizing::number $value]} {
        error "models: $name is printed as \"$value\", not a number"
    }
    return $value
}

# JUDGEMENT
# Worst of {key value} pairs: the largest for a max row, the least for a min row.
proc ::models::worst {row pairs} {
    return [::sizing::worst $pairs [expr {[sense $row] eq "max" ? "greatest" : "least"}]]
}

proc ::models::judge {row value} {
    set limit [limit $row]
    if {[sense $row] eq "max" ? $value <= $limit : $value >= $limit} {
        return met
    }
    return missed
}

# RESISTORS
# Returns a dict from segment to {temp ohms}.
proc ::models::resistances {text} {
    variable segments
    variable temperatures
    set result [dict create]
    foreach {name segment} $segments {
        foreach temp $temperatures {
            dict set result $name $temp [figure $text [label $name $temp]]
        }
    }
    return $result
}

proc ::models::drift {resistances} {
    set room [expr {double([dict get $resistances xhigh_po 27])}]
    return [expr {([dict get $resistances xhigh_po 125] - $room) / $room}]
}

proc ::models::resistor_check {resistances} {
    variable least_drift
    set drift [drift $resistances]
    if {abs($drift) < $least_drift} {
        return "res_xhigh_po moves [format %.1f [expr {100 * $drift}]]% from 27 to 125 C, less than [format %.0f [expr {100 * $least_drift}]]%: the binned set with its coefficient is not the one loaded"
    }
    return ""
}

# PENDING ROWS
# Returns the rows models:vref_binned[:GLOB] as {key glob}; other rows belong
# to other checks.
proc ::models::pending_read {path} {
    set lines [split [read_text $path "pending list"] \n]
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        set key [lindex [regexp -inline {^\S+} $trimmed] 0]
        set reason [string trim [string range $trimmed [string length $key] end]]
        set parts [split $key :]
        if {[lindex $parts 0] ne "models" || [lindex $parts 1] ne "vref_binned"} {
            continue
        }
        if {[llength [regexp -all -inline {\S+} $reason]] < 3} {
            error "models: $path line $number: $key needs its reason, in three words or more"
        }
        lappend rows [list $key [join [lrange $parts 2 end] :]]
    }
    return $rows
}

# Only * is special in a glob; an empty glob covers every item.
proc ::models::covers {glob item} {
    if {$glob eq ""} {
        return 1
    }
    return [string match [string map {\\ \\\\ [ \\[ ] \\] ? \\?} $glob] $item]
}

# Returns a dict: open {item key ...}, uncovered items, and stale keys that
# cover no missed item.
proc ::models::settle {missed rows} {
    set open {}
    set uncovered {}
    set used {}
    foreach item $missed {
        set cover ""
        foreach row $rows {
            lassign $row key glob
            if {[covers $glob $item]} {
                if {$cover eq ""} {
                    set cover $key
                }
                lappend used $key
            }
        }
        if {$cover eq ""} {
            lappend uncovered $item
        } else {
            lappend open $item $cover
        }
    }
    set stale {}
    foreach row $rows {
        if {[lindex $row 0] ni $used} {
            lappend stale [lindex $row 0]
        }
    }
    return [dict create open $open uncovered $uncovered stale $stale]
}

proc ::models::verdict {failures settled} {
    if {[llength $failures] || [llength [dict get $settled uncovered]] || [llength [dict get $settled stale]]} {
        return FAIL
    }
    if {[llength [dict get $settled open]]} {
        return OPEN
    }
    return PASS
}

# OPTIONS
proc ::models::options {arguments} {
    variable root
    set options [dict create netlist "" jobs "" pending "" \
        limits [file join $root signoff vref.limits.toml] out [file join $root build models]]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -jobs - -pending - -limits - -out {
                if {![llength $arguments]} {
                    error "models: $word needs a value"
                }
                set arguments [lassign $arguments value]
                dict set options [string range $word 1 end] $value
            }
            default {
                if {[string match -* $word] || [dict get $options netlist] ne ""} {
                    error "models: unexpected $word; usage: models.tcl NETLIST ?-jobs N? ?-pending FILE? ?-limits FILE? ?-out DIR?"
                }
                dict set options netlist $word
            }
        }
    }
    if {[dict get $options netlist] eq ""} {
        error "models: no netlist given; usage: models.tcl NETLIST ?-jobs N? ?-pending FILE?"
    }
    if {[dict get $options jobs] eq ""} {
        if {[catch {exec nproc} count]} {
            set count 1
        }
        dict set options jobs [string trim $count]
    }
    set jobs [dict get $options jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "models: -jobs takes a count of 1 or more, not $jobs"
    }
    return $options
}

# REPORT
proc ::models::show {value} {
    return [format %.4g $value]
}

proc ::models::unit {row} {
    return [dict_get $row unit ""]
}

# Prints the row's table and returns {summary missed}: its worst line, and its
# missed items.
proc ::models::report {row points values failed} {
    set name [dict get $row name]
    set unit [unit $row]
    set mine [lmap point $points {expr {[dict get $point row] eq $name ? $point : [continue]}}]
    set temps [lsort -real -unique [lmap point $mine {dict get $point temp}]]

    puts ""
    puts "$name  [dict get $row figure]  [sense $row] [limit $row] $unit"
    set heading [format %-10s corner]
    foreach temp $temps {
        append heading [format %12s "$temp C"]
    }
    puts [append heading [format "%12s%10s  %s" worst limit verdict]]

    set everything {}
    set missed {}
    set failures 0
    foreach corner [dict get $row corners] {
        set line [format %-10s $corner]
        set pairs {}
        set broken 0
        foreach temp $temps {
            set key $name/$corner/$temp
            if {[dict exists $values $key]} {
                set value [dict get $values $key]
                lappend pairs $temp $value
                lappend everything [list $corner $temp] $value
                append line [format %12s [show $value]]
            } elseif {[dict exists $failed $key]} {
                set broken 1
                append line [format %12s failed]
            } else {
                append line [format %12s ""]
            }
        }
        if {$broken || ![llength $pairs]} {
            incr failures
            puts [append line [format "%12s%10s  %s" - [limit $row] failed]]
            continue
        }
        lassign [worst $row $pairs] - value
        set verdict [judge $row $value]
        if {$verdict eq "missed"} {
            lappend missed [item $name $corner]
        }
        puts [append line [format "%12s%10s  %s" [show $value] [limit $row] $verdict]]
    }

    if {$failures} {
        return [list [format "%-12s failed at %d of %d corners" $name $failures [llength [dict get $row corners]]] $missed]
    }
    lassign [worst $row $everything] where value
    lassign $where corner temp
    set place $corner
    if {[llength $temps] > 1} {
        append place ", $temp C"
    }
    set summary [format "%-12s worst %s %s at %s, %s %s: %s" $name [show $value] $unit $place \
        [sense $row] [limit $row] [judge $row $value]]
    return [list $summary $missed]
}

# MAIN
proc ::models::main {arguments} {
    variable root
    variable segments
    variable temperatures
    set started [clock milliseconds]
    set options [options $arguments]
    set netlist [dict get $options netlist]
    if {![file exists $netlist]} {
        error "models: no netlist at $netlist; make netlists writes the schematic's"
    }
    set netlist [file normalize $netlist]
    set library [library]
    set limits [toml_read [dict get $options limits]]
    set pending {}
    if {[dict get $options pending] ne ""} {
        set pending [pending_read [dict get $options pending]]
    }
    set out [dict get $options out]
    lassign [pick $limits] rows samples stretch
    lassign [plan $limits $rows] points plan

    foreach row $samples {
        puts "[dict get $row name] is not run: it is a spread over [dict get $row samples] mismatch samples, and this check draws none"
    }
    foreach row $stretch {
        puts "[dict get $row name] is not run: it is a stretch row"
    }

    # Decks
    set corners [by_corner $limits $plan]
    set texts [dict create resistors [resistor_bench]]
    dict for {name entry} $corners {
        foreach section [dict get $entry sections] {
            set bench [lindex $section 2]
            if {![dict exists $texts $bench]} {
                dict set texts $bench [read_text [file join $root designs vref benches $bench.sp] bench]
            }
        }
    }
    set runs {}
    dict for {name entry} $corners {
        lappend runs [list $name [file join $out $name] [corner_text $name $entry $texts $library $netlist]]
    }

    set jobs [dict get $options jobs]
    puts "[llength $runs] corner runs of [dict size $plan] sections and the resistor check, in the binned set on $jobs workers"
    set results [run_all $runs $jobs]

    # Outcomes
    set failures {}
    set logs [dict create]
    dict for {name result} $results {
        set names [lmap section [dict get $corners $name sections] {lindex $section 0}]
        lassign [outcome $name $result $names] found clean
        lappend failures {*}$found
        set logs [dict merge $logs $clean]
    }

    # Resistors
    puts ""
    puts "resistor segments at tt, 1 V across"
    set heading [format %-38s segment]
    foreach temp $temperatures {
        append heading [format %12s "$temp C"]
    }
    puts $heading
    if {[dict exists $logs resistors]} {
        if {[catch {resistances [dict get $logs resistors]} resistances]} {
            lappend failures "section resistors: [regsub {^models: } $resistances {}]"
        } else {
            foreach {name segment} $segments {
                set line [format %-38s "[dict get $segment model] l=[dict get $segment l]"]
                foreach temp $temperatures {
                    append line [format %12s "[show [expr {[dict get $resistances $name $temp] / 1e3}]] k"]
                }
                puts $line
            }
            puts "res_xhigh_po from 27 to 125 C: [format %+.1f [expr {100 * [drift $resistances]}]]%"
            set problem [resistor_check $resistances]
            if {$problem ne ""} {
                lappend failures $problem
            }
        }
    }

    # Figures
    set specs [dict create]
    foreach spec $rows {
        dict set specs [dict get $spec name] $spec
    }
    set values [dict create]
    set failed [dict create]
    set lines {}
    foreach point $points {
        dict with point {}
        set key $row/$corner/$temp
        set figure [dict get $specs $row figure]
        if {![dict exists $logs $run]} {
            dict set failed $key 1
            continue
        }
        if {[catch {figure [dict get $logs $run] [lindex [split $figure .] 1]} value]} {
            dict set failed $key 1
            lappend failures "section $run, row $row: [regsub {^models: } $value {}]"
            continue
        }
        dict set values $key $value
        lappend lines [join [list $row $corner $temp $figure $value] ,]
    }
    file mkdir $out
    write [file join $out values.csv] [join [concat [list row,corner,temp,figure,value] $lines] \n]\n

    # Tables
    set summaries {}
    set missed {}
    foreach row $rows {
        lassign [report $row $points $values $failed] summary items
        lappend summaries $summary
        lappend missed {*}$items
    }
    puts ""
    foreach summary $summaries {
        puts $summary
    }

    # Verdict
    set settled [settle $missed $pending]
    puts ""
    foreach failure $failures {
        puts "failure: $failure"
    }
    foreach item [dict get $settled uncovered] {
        puts "missed: $item"
    }
    foreach {item key} [dict get $settled open] {
        puts "open: $item, under $key"
    }
    foreach key [dict get $settled stale] {
        puts "failure: the pending row $key covers no missed item; take it out"
    }
    puts "[llength [dict keys $values]] figures, [llength $missed] missed, [llength $failures] failures, [expr {([clock milliseconds] - $started) / 1000}] s"
    return [verdict $failures $settled]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::models::main $argv} verdict]} {
        puts $verdict
        set verdict FAIL
    }
    puts "MODELS $verdict"
    exit [expr {$verdict eq "FAIL"}]
}
