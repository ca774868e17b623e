# Written by designs/vref/sizing/solve.tcl from the kit's models; run it again rather than editing.
set vref_sizing {
    mn {w 4 l 2 units 16}
    mp {w 10 l 2 units 10}
    m5 {units 12}
    m6 {units 1}
    pmos_unit {w 4 l 16}
    nmos_unit {w 4 l 8}
    segment {l 30 r2_segments 40}
    weight 2.5250
    r1_segments 61
    r2_segments 40
    sigma_mv 2.244
    corners {
        tt {vref 0.40436 tc_ppm 44.89 x_cold 1.4497 headroom 0.35031 headroom_needed 0.19793 headroom_margin 0.15239}
        ss {vref 0.43547 tc_ppm 32.414 x_cold 1.4927 headroom 0.30735 headroom_needed 0.20036 headroom_margin 0.107}
        ff {vref 0.3733 tc_ppm 62.034 x_cold 1.4068 headroom 0.39322 headroom_needed 0.19555 headroom_margin 0.19767}
        sf {vref 0.29403 tc_ppm 62.31 x_cold 1.3788 headroom 0.42123 headroom_needed 0.1983 headroom_margin 0.22293}
        fs {vref 0.51471 tc_ppm 34.677 x_cold 1.5207 headroom 0.2793 headroom_needed 0.1976 headroom_margin 0.081696}
    }
}
