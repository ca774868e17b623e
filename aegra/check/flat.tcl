namespace eval ::aegra::check {}

# HELPERS
proc ::aegra::check::lines {path missing} {
    if {![file exists $path]} {
        error $missing
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

proc ::aegra::check::root {parent item} {
    while {[dict get $parent $item] ne $item} {
        set item [dict get $parent $item]
    }
    return $item
}

# FLAT COPY
# The cell is flattened into a scratch copy, then extracted or saved beside it,
# so that every figure comes from the drawn layout.
proc ::aegra::check::flat {cell dir action} {
    if {[cellname list exists $cell] eq "0" && ![file exists [file join $dir $cell.mag]]} {
        error "check: no cell $cell in $dir"
    }
    set work [file join $dir aegra_check_$cell]
    file delete -force $work
    file mkdir $work
    set flat ${cell}_aegra_flat
    set search [path search]
    try {
        path search [concat [file normalize $dir] $search]
        load $cell -silent
        scratch_drop $flat
        flatten $flat
        load $flat -silent
        if {$action eq "extract"} {
            extract path $work
            extract all
        } else {
            ::aegra::save_cell $flat $work
        }
    } finally {
        extract path ""
        path search $search
    }
    try {
        if {$action eq "extract"} {
            set result [read_ext [file join $work $flat.ext]]
        } else {
            set result [read_mag [file join $work $flat.mag]]
        }
    } finally {
        scratch_drop $flat
        file delete -force $work
    }
    return $result
}

proc ::aegra::check::extract_flat {cell dir} {
    return [flat $cell $dir extract]
}

proc ::aegra::check::scratch_drop {name} {
    if {[cellname list exists $name] ne "0"} {
        cellname create aegra_scratch
        load aegra_scratch -silent
        cellname delete $name
    }
}
