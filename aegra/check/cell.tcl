# CELL CHECK
# Layout checks first, then DRC and LVS from signoff on a one-cell configuration,
# read back from its report.json. Returns {verdict items}, an item being
# {check status text}, where status is pass, fail or none (nothing to judge).
proc ::aegra::check {cell args} {
    set options [::aegra::options::parse check {dir .} {} $args]
    set dir [dict get $options dir]
    set items {}

    # CENTROID
    ::aegra::check::load_cell $cell $dir
    set declared [property aegra_matched]
    if {[llength $declared] < 2} {
        lappend items [list centroid none "$cell declares fewer than two matched groups"]
    } else {
        set result [::aegra::check::judge [::aegra::check::extract_flat $cell $dir] \
            $declared $::aegra::check::tolerance]
        set places {}
        dict for {net point} [dict get $result centroids] {
            lassign $point x y
            lappend places "$net at ($x, $y)"
        }
        set text [join [concat $places [dict get $result problems]] {; }]
        lappend items [list centroid [dict get $result verdict] $text]
    }

    # RING AND WELLS
    ::aegra::check::load_cell $cell $dir
    set ring [property aegra_ring]
    set layout [::aegra::check::flat $cell $dir save]
    if {$ring eq ""} {
        lappend items [list ring none "$cell has no guard ring"]
    } else {
        set problems [::aegra::check::ring_closure $layout [lindex $ring 0] [lrange $ring 1 4]]
        lappend items [::aegra::check::item ring $problems "the [lindex $ring 0] ring is closed"]
    }
    set problems [::aegra::check::well_ties $layout]
    lappend items [::aegra::check::item well $problems "every n-well that holds a pfet touches an ntap"]

    # DRC AND LVS
    set config [::aegra::check::configuration $cell $dir]
    if {[catch {exec signoff run $config --only drc,lvs 2>@1} output options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "aegra::check: signoff did not run: $output"
        }
    }
    set report [file join build signoff [file rootname [file tail $config]] report.json]
    lappend items {*}[::aegra::check::signoff_items $report $cell]

    set verdict pass
    foreach item $items {
        puts "check $cell: [join $item { }]"
        if {[lindex $item 1] eq "fail"} {
            set verdict fail
        }
    }
    return [dict create verdict $verdict items $items]
}

proc ::aegra::check::load_cell {cell dir} {
    if {[cellname list exists $cell] eq "0" && ![file exists [file join $dir $cell.mag]]} {
        error "check: no cell $cell in $dir"
    }
    set search [path search]
    try {
        path search [concat [file normalize $dir] $search]
        load $cell -silent
    } finally {
        path search $search
    }
}

proc ::aegra::check::item {name problems passed} {
    if {[llength $problems]} {
        return [list $name fail [join $problems {; }]]
    }
    return [list $name pass $passed]
}

# The configuration names the cell's own files, so signoff judges what was just made.
proc ::aegra::check::configuration {cell dir} {
    set folder [file join build check]
    file mkdir $folder
    set dir [file normalize $dir]
    set path [file join $folder $cell.toml]
    set channel [open $path w]
    puts $channel "kind = \"analog\"\nkit = \"sky130\"\n"
    foreach {name process} {tt tt ss ss ff ff} {
        puts $channel "\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = 1.8\ntemp = 27\n"
    }
    puts $channel "\[library\]\ncells = \[\"$cell\"\]"
    puts $channel "layout = \"$dir/{cell}.mag\"\nmag_path = \[\"$dir\"\]"
    puts $channel "schematic = \"$dir/{cell}.spice\"\nparasitics = \"rc\""
    close $channel
    return $path
}

# Both items must be in the report; anything else there is not judged here.
proc ::aegra::check::signoff_items {report cell} {
    if {![file exists $report]} {
        error "check: signoff wrote no report $report"
    }
    package require json
    set channel [open $report]
    set text [read $channel]
    close $channel
    if {[catch {::json::json2dict $text} data]} {
        error "check: cannot read $report: $data"
    }
    # A failing cell's items are named CELL/RULE, one for each rule broken.
    set items {}
    foreach check {drc lvs} {
        set found {}
        if {[dict exists $data checks $check items]} {
            foreach entry [dict get $data checks $check items] {
                if {[dict exists $entry name] && ([dict get $entry name] eq $cell
                        || [string first $cell/ [dict get $entry name]] == 0)} {
                    lappend found $entry
                }
            }
        }
        if {![llength $found]} {
            lappend items [list $check fail "report.json holds no $check item for $cell"]
            continue
        }
        set failed [lmap entry $found {
            if {[dict get $entry status] eq "pass"} continue
            dict get $entry text
        }]
        if {[llength $failed]} {
            lappend items [list $check fail [join $failed {; }]]
        } else {
            lappend items [list $check pass [join [lmap entry $found {dict get $entry text}] {; }]]
        }
    }
    return $items
}
