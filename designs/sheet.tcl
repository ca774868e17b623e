namespace eval ::sheet {
    variable label_count 0
}

# LABELS
# Every terminal gets a label at its pin; labels on the left of a symbol read
# leftwards, the others rightwards. The count numbers the labels of one sheet.
proc ::sheet::place {symbol device x y} {
    variable label_count
    set lines [list "C {[dict get $symbol path]} $x $y 0 0 {[dict get $device attributes]}"]
    dict for {pin net} [dict get $device pins] {
        lassign [dict get $symbol pins $pin] dx dy
        set flip [expr {$dx > 0}]
        incr label_count
        lappend lines "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip {name=l$label_count lab=$net}"
    }
    return $lines
}

# Writes a generated sheet or netlist, making its folder
proc ::sheet::save {output text} {
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    return $output
}
