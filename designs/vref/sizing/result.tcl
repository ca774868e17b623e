# Written by designs/vref/sizing/solve.tcl from the kit's models; run it again rather than editing.
set vref_sizing {
    mn {w 4 l 2 units 16}
    mp {w 10 l 2 units 10}
    m5 {units 12}
    m6 {units 1}
    pmos_unit {w 4 l 16}
    nmos_unit {w 4 l 8}
    segment {l 60 r2_segments 40}
    weight 2.5250
    r1_segments 61
    r2_segments 40
    sigma_mv 1.945
    corners {
        tt {vref 0.40661 tc_ppm 46.832 x_cold 1.4521 headroom 0.34791 headroom_needed 0.19793 headroom_margin 0.14998}
        ss {vref 0.43775 tc_ppm 34.183 x_cold 1.4951 headroom 0.30492 headroom_needed 0.20036 headroom_margin 0.10457}
        ff {vref 0.37552 tc_ppm 67.446 x_cold 1.4091 headroom 0.39085 headroom_needed 0.19555 headroom_margin 0.1953}
        sf {vref 0.29616 tc_ppm 64.972 x_cold 1.381 headroom 0.41896 headroom_needed 0.1983 headroom_margin 0.22066}
        fs {vref 0.51709 tc_ppm 36.182 x_cold 1.5232 headroom 0.27678 headroom_needed 0.1976 headroom_margin 0.079176}
    }
}
