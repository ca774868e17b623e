set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path $root
package require aegra

set dir [file join $root build prims]
if {[catch {
    aegra::mirror -dev nfet_01v8 -w 4 -l 2 -ratio {1 4} -dummies 1 -name bias_n -dir $dir
    aegra::mirror -dev pfet_01v8 -w 2 -l 4 -ratio {1 2 2} -dummies 1 -name bias_p -dir $dir
    aegra::pair -dev pfet_01v8 -w 8 -l 1 -pattern ABBA -rows 2 -name cmp_in -dir $dir
    aegra::pair -dev nfet_01v8 -w 4 -l 1 -pattern ABBA -rows 1 -name pair_n -dir $dir
    aegra::resarray -dev res_xhigh_po_0p69 -units {R1 7 R2 4} -interdigitate -dummies 2 -name rdiv -dir $dir
    aegra::resarray -dev res_xhigh_po_0p69 -units {R1 2 R2 3} -interdigitate -dummies 2 -dir $dir
    aegra::resarray -dev res_xhigh_po_0p69 -l 60 -units {R1 59 R2 40} -interdigitate -dummies 2 -name divider -dir $dir
    aegra::guardring -cell cmp_in -kind ptap -dir $dir
} message]} {
    puts stderr "prims: $message"
    exit 1
}
exit 0
