namespace eval ::aegra {
    variable home [file dirname [file normalize [info script]]]
    namespace export mirror pair resarray guardring devices capacitor centroid check
}

# Magic's save with a path renames the cell, so the file is written from its folder.
proc ::aegra::save_cell {name dir} {
    set here [pwd]
    cd $dir
    try {
        save $name
    } finally {
        cd $here
    }
}

foreach part {
    leaf/rules.tcl leaf/mos.tcl leaf/res.tcl leaf/ring.tcl leaf/mim.tcl
    options.tcl place.tcl route.tcl spice.tcl array.tcl
    mirror.tcl pair.tcl resarray.tcl guardring.tcl devices.tcl capacitor.tcl
    check/flat.tcl check/extract.tcl check/layout.tcl check/centroid.tcl
    check/ring.tcl check/well.tcl check/cell.tcl
} {
    source [file join $::aegra::home $part]
}

package provide aegra 0.1
