set here [file dirname [file normalize [info script]]]
source [file join $here models.tcl]
package require csv

namespace eval ::datasheet {
    variable root [file normalize [file join $here .. ..]]

    variable functions {
        vdd "supply, 1.8 V"
        vss "ground"
        en "high enables the reference, low cuts every branch"
        vref "reference output, to gates and capacitive loads only"
        ibias "bias current sink for the converter: a copy of the bias current while enabled, none while disabled"
    }

    # Relative difference allowed between a fresh table and the committed one
    variable tolerance 0.01
    # The settling benches read time at steps of at most 0.1 us, so two runs
    # of the same design can stand one sample further apart.
    variable settle_step 0.1

    variable colours {tt #000000 ss #1f77b4 ff #d62728 sf #2ca02c fs #9467bd}
}

# TABLES
# A CSV file as a list of dicts keyed by its header, which must be the one
# given. Every value must be a number.
proc ::datasheet::read_csv {path header what} {
    set text [::models::read_text $path $what]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne [join $header ,]} {
        error "datasheet: $path does not start with the $what header [join $header ,]"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {::csv::split $line} fields] || [llength $fields] != [llength $header]} {
            error "datasheet: $path line $number is not a $what line: $line"
        }
        set record [dict create]
        foreach key $header field $fields {
            dict set record $key $field
        }
        if {![string is double -strict [dict get $record value]]} {
            error "datasheet: $path line $number has no number: $line"
        }
        lappend records $record
    }
    if {![llength $records]} {
        error "datasheet: $path holds no figures"
    }
    return $records
}

# signoff's spec/values.csv. The place reads "tt temp=-40", "tt temp=-40
# vdip=0.8", "sf, sigma/mean of 40 samples", "tc" or, for the area, a phrase
# without a corner. Settings other than temp are kept in order as settings.
proc ::datasheet::spec_table {path corners} {
    set records {}
    foreach record [read_csv $path {row where value unit netlist} "sign-off values"] {
        set where [dict get $record where]
        set corner ""
        set temp ""
        set settings {}
        if {[regexp {^(\S+)((?: [a-z_][a-z0-9_]*=-?[0-9.]+)+)$} $where -> corner pairs]} {
            foreach pair [string trim $pairs] {
                lassign [split $pair =] key value
                if {![string is double -strict $value]} {
                    set corner ""
                    break
                }
                if {$key eq "temp"} {
                    set temp $value
                } else {
                    lappend settings $pair
                }
            }
        } elseif {[regexp {^([^ ,]+)(,.*)?$} $where -> corner]} {
        }
        if {($corner ne "" && $corner ni $corners) || ($corner eq "" && [string match *=* $where])} {
            error "datasheet: $path has a garbled place \"$where\""
        }
        dict set record corner $corner
        dict set record temp $temp
        dict set record settings $settings
        lappend records $record
    }
    return $records
}

# make models' values.csv
proc ::datasheet::models_table {path corners} {
    set records {}
    foreach record [read_csv $path {row corner temp figure value} "binned-model values"] {
        if {[dict get $record corner] ni $corners} {
            error "datasheet: $path names an unknown corner [dict get $record corner]"
        }
        if {[dict get $record temp] ne "" && ![string is double -strict [dict get $record temp]]} {
            error "datasheet: $path has a garbled temperature [dict get $record temp]"
        }
        lappend records $record
    }
    return $records
}

# run.txt: one "key text" line each for commit, spec and models.
proc ::datasheet::run_record {path} {
    set run [dict create]
    foreach line [split [string trim [::models::read_text $path "run record"]] \n] {
        if {![regexp {^(commit|spec|models) (\S.*)$} $line -> key text]} {
            error "datasheet: $path has a garbled line: $line"
        }
        dict set run $key $text
    }
    foreach key {commit spec models} {
        if {![dict exists $run $key]} {
            error "datasheet: $path names no $key"
        }
    }
    return $run
}

# Pins in the LEF's order, each with its direction and use. A Tcl expression
# takes its greed from its first quantifier, so the name's is lazy: a greedy
# one made the whole match greedy, and the pin named as the macro, vref, then
# ran on to the macro's own END vref and swallowed every pin after it.
proc ::datasheet::lef_pins {path} {
    set text [::models::read_text $path LEF]
    set pins {}
    foreach {whole name body} [regexp -all -inline {\mPIN (\S+?)\n(.*?)\n\s*END \1\M} $text] {
        set direction ""
        set use signal
        regexp {DIRECTION (\S+) ;} $body -> direction
        regexp {USE (\S+) ;} $body -> use
        if {$direction eq ""} {
            error "datasheet: pin $name of $path has no direction"
        }
        lappend pins [list $name [string tolower $direction] [string tolower $use]]
    }
    if {![llength $pins]} {
        error "datasheet: $path has no pins"
    }
    return $pins
}

# LIMITS
# The specification's rows with those of the project's configuration, which
# includes it.
proc ::datasheet::configuration {path} {
    set config [::models::toml_read $path]
    set included [::models::dict_get $config include ""]
    if {$included eq ""} {
        error "datasheet: $path includes no limits file"
    }
    set limits [::models::toml_read [file join [file dirname [file dirname $path]] $included]]
    set rows [concat [::models::dict_get $limits spec {}] [::models::dict_get $config spec {}]]
    set corners {}
    foreach corner [::models::dict_get $limits corner {}] {
        lappend corners [dict get $corner name] $corner
    }
    if {![llength $rows] || ![llength $corners]} {
        error "datasheet: $path gives no rows or no corners"
    }
    return [list $rows $corners]
}

# Corners with typical passives
proc ::datasheet::process_corners {corners} {
    return [lmap {name corner} $corners {expr {[dict exists $corner res] ? [continue] : $name}}]
}

proc ::datasheet::sense {row} {
    if {[dict exists $row max]} {
        return max
    }
    if {[dict exists $row min]} {
        return min
    }
    return none
}

# WORST
# The worst of a list of records: the greatest against a max, the least
# against a min. Ties keep the first.
proc ::datasheet::worst {row records} {
    set sense [sense $row]
    if {$sense eq "none"} {
        error "datasheet: row [dict get $row name] has no limit, so no worst"
    }
    set found {}
    foreach record $records {
        set value [dict get $record value]
        if {$found eq "" ||
            ($sense eq "max" && $value > [dict get $found value]) ||
            ($sense eq "min" && $value < [dict get $found value])} {
            set found $record
        }
    }
    if {$found eq ""} {
        error "datasheet: row [dict get $row name] has no figures"
    }
    return $found
}

proc ::datasheet::status {row value} {
    switch [sense $row] {
        max {set met [expr {$value <= [dict get $row max]}]}
        min {set met [expr {$value >= [dict get $row min]}]}
        default {return measured}
    }
    return [expr {$met ? "met" : "missed"}]
}

# The records whose field holds the value
proc ::datasheet::having {records field value} {
    set found {}
    foreach record $records {
        if {[dict get $record $field] eq $value} {
            lappend found $record
        }
    }
    return $found
}

proc ::datasheet::of_row {records name} {
    return [having $records row $name]
}

proc ::datasheet::of_corner {records corner} {
    return [having $records corner $corner]
}

# The values at one temperature
proc ::datasheet::values_at {records temp} {
    return [lmap record $records {expr {[dict get $record temp] == $temp ? [dict get $record value] : [continue]}}]
}

# FORMATS
proc ::datasheet::show {value} {
    if {abs($value) >= 1000} {
        set digits [format %.0f $value]
        while {[regsub {^(-?\d+)(\d{3})} $digits {\1,\2} digits]} {}
        return $digits
    }
    return [format %.4g $value]
}

proc ::datasheet::limit {row} {
    set unit [::models::dict_get $row unit ""]
    switch [sense $row] {
        max {return "at most [show [dict get $row max]] $unit"}
        min {return "at least [show [dict get $row min]] $unit"}
    }
    return "none"
}

proc ::datasheet::place {record} {
    set parts {}
    if {[dict get $record temp] ne ""} {
        lappend parts "[dict get $record temp] C"
    }
    lappend parts {*}[::models::dict_get $record settings {}]
    return [join $parts {, }]
}

proc ::datasheet::cell {record} {
    set text [show [dict get $record value]]
    set place [place $record]
    if {$place ne ""} {
        append text " ($place)"
    }
    return $text
}

proc ::datasheet::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

# RESULTS
# One line a row: the worst at each corner, the worst of all and where.
proc ::datasheet::result_lines {rows records columns} {
    set lines {}
    foreach row $rows {
        set name [dict get $row name]
        set mine [of_row $records $name]
        if {![llength $mine]} {
            error "datasheet: the table has no figures for row $name"
        }
        set line [list "`$name`" [limit $row]]
        foreach corner $columns {
            set here [of_corner $mine $corner]
            lappend line [expr {[llength $here] ? [cell [worst $row $here]] : "-"}]
        }
        set found [worst $row $mine]
        set where [string trim "[dict get $found corner] [place $found]"]
        if {$where eq ""} {
            set where [dict get $found where]
        }
        lappend line "[show [dict get $found value]] [::models::dict_get $row unit {}]" $where [status $row [dict get $found value]]
        lappend lines $line
    }
    return $lines
}

proc ::datasheet::used_corners {rows corners} {
    set used {}
    foreach row $rows {
        foreach corner [::models::dict_get $row corners [dict keys $corners]] {
            if {$corner ni $used} {
                lappend used $corner
            }
        }
    }
    return [lmap corner [dict keys $corners] {expr {$corner in $used ? $corner : [continue]}}]
}

# PLOT
# VREF less its 27 C value at each corner, in mV over temperature, as an SVG
# line plot. The levels themselves are in the VREF table.
proc ::datasheet::plot {records corners nominals} {
    variable colours
    set width 640
    set height 400
    set left 70
    set right 110
    set top 20
    set bottom 50
    set temps {}
    set values {}
    foreach record $records {
        set corner [dict get $record corner]
        if {$corner ni $corners} {
            continue
        }
        if {![dict exists $nominals $corner]} {
            error "datasheet: no VREF at 27 C for the curve at $corner"
        }
        lappend temps [dict get $record temp]
        lappend values [expr {1000 * ([dict get $record value] - [dict get $nominals $corner])}]
    }
    if {![llength $values]} {
        error "datasheet: the VREF curve has no points"
    }
    set low_temp [tcl::mathfunc::min {*}$temps]
    set high_temp [tcl::mathfunc::max {*}$temps]
    set span [expr {max([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values], 1e-3)}]
    foreach step {0.5 1 2 5 10 20 50 100} {
        if {$span / $step <= 10} {
            break
        }
    }
    set low [expr {floor([tcl::mathfunc::min {*}$values] / $step + 1e-9) * $step}]
    set high [expr {ceil([tcl::mathfunc::max {*}$values] / $step - 1e-9) * $step}]
    if {$high <= $low} {
        set high [expr {$low + $step}]
    }
    if {$high_temp <= $low_temp} {
        error "datasheet: the VREF curve spans no temperature"
    }
    set plot_width [expr {$width - $left - $right}]
    set plot_height [expr {$height - $top - $bottom}]
    set x [list apply {{t low high left span} {format %.1f [expr {$left + ($t - $low) * $span / ($high - $low)}]}}]
    set y [list apply {{v low high top span} {format %.1f [expr {$top + ($high - $v) * $span / ($high - $low)}]}}]

    set lines [list "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" font-family=\"sans-serif\" font-size=\"12\">"]
    lappend lines "<rect x=\"$left\" y=\"$top\" width=\"$plot_width\" height=\"$plot_height\" fill=\"none\" stroke=\"#000000\"/>"

    # Axes
    set count [expr {round(($high - $low) / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set millivolts [expr {$low + $index * $step}]
        set position [{*}$y $millivolts $low $high $top $plot_height]
        lappend lines "<line x1=\"$left\" y1=\"$position\" x2=\"[expr {$left + $plot_width}]\" y2=\"$position\" stroke=\"#dddddd\"/>"
        lappend lines "<text x=\"[expr {$left - 6}]\" y=\"$position\" text-anchor=\"end\" dominant-baseline=\"middle\">[format %g $millivolts]</text>"
    }
    foreach celsius {-40 0 40 80 125} {
        set position [{*}$x $celsius $low_temp $high_temp $left $plot_width]
        lappend lines "<text x=\"$position\" y=\"[expr {$top + $plot_height + 18}]\" text-anchor=\"middle\">$celsius</text>"
    }
    lappend lines "<text x=\"[expr {$left + $plot_width / 2}]\" y=\"[expr {$height - 8}]\" text-anchor=\"middle\">temperature (C)</text>"
    lappend lines "<text x=\"16\" y=\"[expr {$top + $plot_height / 2}]\" text-anchor=\"middle\" transform=\"rotate(-90 16 [expr {$top + $plot_height / 2}])\">VREF less its 27 C value (mV)</text>"

    # Curves
    set row 0
    foreach corner $corners {
        set points {}
        foreach record [lsort -real -index 1 [lmap record [of_corner $records $corner] {list $record [dict get $record temp]}]] {
            set record [lindex $record 0]
            set millivolts [expr {1000 * ([dict get $record value] - [dict get $nominals $corner])}]
            lappend points "[{*}$x [dict get $record temp] $low_temp $high_temp $left $plot_width],[{*}$y $millivolts $low $high $top $plot_height]"
        }
        if {[llength $points] < 2} {
            error "datasheet: the VREF curve has fewer than two points at $corner"
        }
        set colour [dict get $colours $corner]
        lappend lines "<polyline points=\"[join $points { }]\" fill=\"none\" stroke=\"$colour\" stroke-width=\"1.5\"/>"
        set key_y [expr {$top + 10 + 18 * $row}]
        set key_x [expr {$left + $plot_width + 12}]
        lappend lines "<line x1=\"$key_x\" y1=\"$key_y\" x2=\"[expr {$key_x + 20}]\" y2=\"$key_y\" stroke=\"$colour\" stroke-width=\"1.5\"/>"
        lappend lines "<text x=\"[expr {$key_x + 26}]\" y=\"$key_y\" dominant-baseline=\"middle\">$corner</text>"
        incr row
    }
    lappend lines "</svg>"
    return [join $lines \n]\n
}

# DOCUMENT
proc ::datasheet::document {config spec_path models_path run_path lef_path plot_name} {
    variable functions
    lassign [configuration $config] rows corners
    set spec [spec_table $spec_path [dict keys $corners]]
    set binned [models_table $models_path [dict keys $corners]]
    set run [run_record $run_path]
    set pins [lef_pins $lef_path]
    set specs [dict create]
    foreach row $rows {
        dict set specs [dict get $row name] $row
    }
    foreach name {vref_value vref_curve duty_settle duty_current spread area_stretch} {
        if {![dict exists $specs $name]} {
            error "datasheet: the configuration has no row $name"
        }
    }
    set process [process_corners $corners]
    set passives [lmap name [dict keys $corners] {expr {$name in $process ? [continue] : $name}}]

    # Design
    set typical [values_at [of_corner [of_row $spec vref_value] tt] 27]
    if {[llength $typical] != 1} {
        error "datasheet: the table has no VREF at tt, 27 C"
    }
    set text "# vref datasheet\n\n"
    append text "`vref` is a CMOS-only voltage reference for sky130A: the weighted difference of an NMOS and a PMOS gate-source voltage on a cascoded beta-multiplier bias. "
    set off [worst [dict get $specs idd_off] [of_row $spec idd_off]]
    append text "It gives [format %.3f $typical] V at tt and 27 C from a 1.8 V supply, and draws at most [show [dict get $off value]] [dict get $off unit] with `en` low at 27 C. "
    append text "Its circuit, layout and benches are described in the design notes titled Voltage reference.\n\n"
    append text "This file is generated by `make datasheet` (`designs/vref/datasheet.tcl`) from the tables in `designs/vref/measured/`. "
    append text "Every figure comes from the extracted layout, with `[dict get $run spec]` in the kit's continuous models and `[dict get $run models]` in its binned models, at commit [dict get $run commit].\n\n"

    # Ports
    append text "## Ports\n\n"
    set lines {}
    foreach pin $pins {
        lassign $pin name direction use
        if {![dict exists $functions $name]} {
            error "datasheet: pin $name has no function to print"
        }
        set kind [expr {$use in {power ground} ? "supply" : $direction}]
        lappend lines [list "`$name`" $kind [dict get $functions $name]]
    }
    append text [table {Port Direction Function} $lines] \n\n

    # Conditions
    set temps {}
    foreach row $rows {
        if {[dict exists $row at temp]} {
            lappend temps {*}[dict get $row at temp]
        }
    }
    set supplies [lsort -unique -real [lmap {name corner} $corners {dict get $corner vdd}]]
    append text "## Operating conditions\n\n"
    set lines [list \
        [list Supply "[join $supplies {, }] V"] \
        [list Temperature "[tcl::mathfunc::min {*}$temps] to [tcl::mathfunc::max {*}$temps] C"] \
        [list "Process corners" "[join $process {, }], with typical resistors and capacitors"]]
    foreach name $passives {
        set corner [dict get $corners $name]
        lappend lines [list "`$name`" "[dict get $corner process] with [dict get $corner res] resistors and [::models::dict_get $corner cap typical] capacitors"]
    }
    append text [table {Condition Value} $lines] \n\n

    # Results
    set binding {}
    set stretch {}
    foreach row $rows {
        if {[sense $row] eq "none"} {
            continue
        }
        if {[::models::dict_get $row stretch false]} {
            lappend stretch $row
        } else {
            lappend binding $row
        }
    }
    append text "## Results after extraction\n\n"
    append text "Each corner's cell holds its worst figure over the temperatures that the row is run at. A stretch row is a goal beyond the specification, and a missed one is listed in `signoff/pending`.\n\n"
    foreach {title group} [list "Binding rows" $binding "Stretch rows" $stretch] {
        set columns [used_corners $group $corners]
        append text "### $title\n\n"
        append text [table [concat Row Limit $columns Worst At Status] [result_lines $group $spec $columns]] \n\n
    }

    # Measured
    append text "## VREF\n\n"
    append text "The plot gives VREF over temperature at the five process corners (row `vref_curve`), less each corner's value at 27 C, and the table gives the levels (row `vref_value`).\n\n"
    append text "!\[VREF over temperature\]($plot_name)\n\n"
    set curve_temps {-40 27 125}
    set lines {}
    foreach corner [dict keys $corners] {
        set here [of_corner [of_row $spec vref_value] $corner]
        if {![llength $here]} {
            continue
        }
        set line [list $corner]
        foreach temp $curve_temps {
            set found [values_at $here $temp]
            lappend line [expr {[llength $found] == 1 ? [format %.4f $found] : "-"}]
        }
        lappend lines $line
    }
    append text [table [concat Corner [lmap temp $curve_temps {string cat "$temp C (V)"}]] $lines] \n\n

    # Spread
    append text "## Spread\n\n"
    append text "Mismatch spread of VREF over [dict get $specs spread samples] fixed-seed samples at each corner, at 27 C (row `spread`, [limit [dict get $specs spread]]).\n\n"
    set lines {}
    foreach record [of_row $spec spread] {
        set corner [dict get $record corner]
        set ratio [dict get $record value]
        set nominal [values_at [of_corner [of_row $spec vref_value] $corner] 27]
        if {[llength $nominal] != 1} {
            error "datasheet: the table has no VREF at $corner, 27 C for the spread"
        }
        lappend lines [list $corner [format %.2f [expr {100 * $ratio}]] [format %.2f [expr {300 * $ratio}]] [format %.2f [expr {1000 * $ratio * $nominal}]] [status [dict get $specs spread] $ratio]]
    }
    append text [table {Corner "sigma/mean (%)" "3 sigma/mean (%)" "sigma (mV)" Status} $lines] \n\n

    # Duty cycle
    append text "## Duty cycle\n\n"
    append text "With `en` toggled at 10% duty, the on-windows settle within the times below (row `duty_settle`, [limit [dict get $specs duty_settle]]), and the supply current averaged over the cycle is given by row `duty_current`.\n\n"
    set settle [of_row $spec duty_settle]
    set duty_temps [lsort -unique -real [lmap record $settle {dict get $record temp}]]
    set lines {}
    foreach corner $process {
        set here [of_corner $settle $corner]
        set line [list $corner]
        foreach temp $duty_temps {
            set found [values_at $here $temp]
            lappend line [expr {[llength $found] == 1 ? [show $found] : "-"}]
        }
        set current [of_corner [of_row $spec duty_current] $corner]
        lappend line [expr {[llength $current] == 1 ? [show [dict get [lindex $current 0] value]] : "-"}]
        lappend lines $line
    }
    set header [concat Corner [lmap temp $duty_temps {string cat "settle at $temp C (us)"}]]
    append text [table [lappend header "average current (uA)"] $lines] \n\n

    # Area
    set area [of_row $spec area_stretch]
    if {[llength $area] != 1} {
        error "datasheet: the table has no single area"
    }
    append text "## Area\n\n"
    append text "[show [dict get [lindex $area 0] value]] um2, [dict get [lindex $area 0] where] ([status [dict get $specs area_stretch] [dict get [lindex $area 0] value]] against the stretch row's [show [dict get $specs area_stretch max]] um2).\n\n"

    # Model sets
    append text "## Model sets\n\n"
    append text "The rows below again in the kit's binned models, in which `res_xhigh_po` keeps its temperature coefficient. Rows missed there are listed in `signoff/pending`.\n\n"
    set names {}
    foreach record $binned {
        set name [dict get $record row]
        if {$name ni $names} {
            if {![dict exists $specs $name]} {
                error "datasheet: the binned table has an unknown row $name"
            }
            lappend names $name
        }
    }
    set group [lmap name $names {dict get $specs $name}]
    set records {}
    foreach record $binned {
        if {![dict exists $specs [dict get $record row] at temp]} {
            dict set record temp ""
        }
        lappend records [dict set record where [dict get $record corner]]
    }
    set columns [used_corners $group $corners]
    append text [table [concat Row Limit $columns Worst At Status] [result_lines $group $records $columns]] \n
    return $text
}

# FRESHNESS
# Differences between a fresh table and the committed one: figures missing on
# either side, or apart by more than the tolerance. A settling time may stand
# one sample of its bench further apart: each run reads the crossing at the
# first of its own samples after it, and Magic's extraction of the same layout
# differs from run to run, so two readings of crossings within the tolerance
# can differ by up to the tolerance and one sample.
proc ::datasheet::settling {record} {
    if {[dict exists $record figure]} {
        return [string match *settle_us [dict get $record figure]]
    }
    return [expr {[dict get $record unit] eq "us"}]
}

proc ::datasheet::compare {fresh committed key_fields} {
    variable tolerance
    variable settle_step
    set tables {}
    set steps [dict create]
    foreach records [list $fresh $committed] {
        set table [dict create]
        foreach record $records {
            set key [join [lmap field $key_fields {dict get $record $field}] /]
            if {[dict exists $table $key]} {
                error "datasheet: the figure $key is given twice"
            }
            dict set table $key [dict get $record value]
            if {[settling $record]} {
                dict set steps $key 1
            }
        }
        lappend tables $table
    }
    lassign $tables new old
    set problems {}
    dict for {key value} $old {
        if {![dict exists $new $key]} {
            lappend problems "$key: committed but not measured now"
            continue
        }
        set now [dict get $new $key]
        set allowed [expr {$tolerance * max(abs($value), abs($now))}]
        if {[dict exists $steps $key]} {
            set allowed [expr {$allowed + $settle_step}]
        }
        if {abs($now - $value) > $allowed} {
            lappend problems "$key: committed $value, measured now $now"
        }
    }
    dict for {key value} $new {
        if {![dict exists $old $key]} {
            lappend problems "$key: measured now but not committed"
        }
    }
    return $problems
}

proc ::datasheet::check {config fresh_spec fresh_models measured} {
    lassign [configuration $config] rows corners
    set names [dict keys $corners]
    set problems {}
    foreach {fresh committed reader key} [list \
        $fresh_spec [file join $measured spec.csv] spec_table {row where} \
        $fresh_models [file join $measured models.csv] models_table {row corner temp}] {
        foreach problem [compare [$reader $fresh $names] [$reader $committed $names] $key] {
            lappend problems "[file tail $committed]: $problem"
        }
    }
    return $problems
}

# MAIN
proc ::datasheet::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::datasheet::main {arguments} {
    variable root
    set options [dict create config signoff/vref.toml measured designs/vref/measured \
        lef designs/vref/views/vref.lef out build/vref/datasheet check {}]
    foreach {option value} $arguments {
        set key [string trimleft $option -]
        if {![dict exists $options $key] || $value eq ""} {
            error "datasheet: usage: datasheet.tcl ?-config F? ?-measured D? ?-lef F? ?-out D? ?-check {SPEC MODELS}?"
        }
        dict set options $key $value
    }
    set paths [dict create]
    dict for {key value} $options {
        dict set paths $key [lmap path $value {file join $root $path}]
    }
    set measured [dict get $paths measured]

    if {[llength [dict get $options check]]} {
        if {[llength [dict get $options check]] != 2} {
            error "datasheet: -check takes the fresh spec and models tables"
        }
        set problems [check [dict get $paths config] {*}[dict get $paths check] $measured]
        foreach problem $problems {
            puts "stale: $problem"
        }
        return [expr {[llength $problems] ? "FAIL" : "PASS"}]
    }

    lassign [configuration [dict get $paths config]] rows corners
    set plot_name vref_temperature.svg
    set text [document [dict get $paths config] [file join $measured spec.csv] \
        [file join $measured models.csv] [file join $measured run.txt] [dict get $paths lef] $plot_name]
    set spec [spec_table [file join $measured spec.csv] [dict keys $corners]]
    set curve [of_row $spec vref_curve]
    set process [process_corners $corners]
    set nominals [dict create]
    foreach record [of_row $spec vref_value] {
        if {[dict get $record temp] == 27} {
            dict set nominals [dict get $record corner] [dict get $record value]
        }
    }
    set svg [plot $curve $process $nominals]
    file mkdir [dict get $paths out]
    write [file join [dict get $paths out] vref_datasheet.md] $text
    write [file join [dict get $paths out] $plot_name] $svg
    return PASS
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::datasheet::main $argv} verdict]} {
        puts $verdict
        set verdict FAIL
    }
    puts "DATASHEET $verdict"
    exit [expr {$verdict eq "FAIL"}]
}
