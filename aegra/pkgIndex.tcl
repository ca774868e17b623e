package ifneeded aegra 0.1 [list source [file join $dir aegra.tcl]]
