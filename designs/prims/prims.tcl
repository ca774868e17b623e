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
    aegra::devices -dev nfet_01v8 -w 2 -l 8 -rows 2 -name bias_nmos -dir $dir -groups {
        m2 {d2 nbias vss} 2  m1 {d1 nbias s1} 16  m6 {vref nbias vss} 2  ms1 {su nbias vss} 4
        mc1 {pbias ncas d1} 2  mc2 {nbias ncas d2} 2
    }
    aegra::devices -dev pfet_01v8 -w 0.42 -l 16 -match none -rows 2 -dummies 0 -name startup_stack -dir $dir -groups {
        ms2_1 {n1 vss vdd} 1  ms2_2 {n2 vss n1} 1  ms2_3 {n3 vss n2} 1  ms2_4 {n4 vss n3} 1
        ms2_5 {n5 vss n4} 1  ms2_6 {n6 vss n5} 1  ms2_7 {n7 vss n6} 1  ms2_8 {su vss n7} 1
    }
    aegra::capacitor -dev cap_mim_m3_1 -w 24 -l 24 -units 2 -name mim -dir $dir
} message]} {
    puts stderr "prims: $message"
    exit 1
}
exit 0
