# WELL TIE
# Every n-well that holds a pfet gate must touch an ntap. The kit's standard
# cells draw their pfet gates as scpmoshvt, so every type that holds pmos counts.
proc ::aegra::check::covers {shapes others} {
    foreach other $others {
        foreach shape $shapes {
            if {[overlap $shape $other]} {
                return 1
            }
        }
    }
    return 0
}

proc ::aegra::check::well_ties {layout} {
    lassign $layout unit layers
    set gates [rects $layers [lsearch -all -inline -glob [dict keys $layers] *pmos*]]
    set taps [rects $layers {nsubdiff nsubdiffcont}]
    set problems {}
    foreach well [islands [rects $layers nwell]] {
        if {[covers $well $gates] && ![covers $well $taps]} {
            lappend problems "n-well at [format_box [bounds $well] $unit] holds a pfet and touches no ntap"
        }
    }
    return $problems
}
