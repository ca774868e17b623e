namespace eval ::aegra::leaf {
    variable rules

    # RULES TABLE
    # Values in um, each named after what it spaces or encloses, with the kit's rule.
    array set rules {
        diff_width              0.15
        diff_space              0.27
        poly_width              0.15
        poly_space              0.21
        poly_endcap             0.13
        diff_past_gate          0.25
        poly_to_diff            0.075
        licon_size              0.17
        licon_space             0.17
        diff_licon_enclosure    0.04
        diff_licon_end          0.06
        licon_to_gate           0.055
        poly_licon_enclosure    0.05
        poly_licon_end          0.08
        polycon_to_diff         0.19
        polycon_to_pdiff        0.235
        tap_licon_end           0.12
        li_width                0.17
        li_space                0.17
        li_licon_end            0.08
        mcon_size               0.17
        mcon_space              0.19
        m1_mcon_enclosure       0.03
        m1_mcon_end             0.06
        m1_width                0.14
        m1_space                0.14
        via_size                0.15
        via_space               0.17
        m1_via_enclosure        0.055
        m1_via_end              0.085
        m2_width                0.14
        m2_space                0.14
        m2_via_enclosure        0.055
        m2_via_end              0.085
        nwell_width             0.84
        nwell_space             1.27
        nwell_pdiff_enclosure   0.18
        nwell_ntap_enclosure    0.18
        nwell_ndiff_space       0.34
        ptap_nwell_space        0.13
        res_diff_space          0.48
        res_head_length         2.16
        res_width               0.35
        m3_mim_enclosure        0.14
        mim_plate_space         1.2
        mim_mimcc_enclosure     0.08
        m4_mimcc_enclosure      0.005
    }

    variable kit_rule
    array set kit_rule {
        diff_width              difftap.1
        diff_space              difftap.3
        poly_width              poly.1a
        poly_space              poly.2
        poly_endcap             poly.8
        diff_past_gate          poly.7
        poly_to_diff            poly.4
        licon_size              licon.1
        licon_space             licon.2
        diff_licon_enclosure    licon.5a
        diff_licon_end          licon.5c
        licon_to_gate           licon.11
        poly_licon_enclosure    licon.8
        poly_licon_end          licon.8a
        polycon_to_diff         licon.14
        polycon_to_pdiff        licon.9+psdm.5a
        tap_licon_end           licon.7
        li_width                li.1
        li_space                li.3
        li_licon_end            li.5
        mcon_size               ct.1
        mcon_space              ct.2
        m1_mcon_enclosure       m1.4
        m1_mcon_end             m1.5
        m1_width                m1.1
        m1_space                m1.2
        via_size                via.1a
        via_space               via.2
        m1_via_enclosure        via.4a
        m1_via_end              via.5a
        m2_width                m2.1
        m2_space                m2.2
        m2_via_enclosure        m2.4
        m2_via_end              m2.5
        nwell_width             nwell.1
        nwell_space             nwell.2a
        nwell_pdiff_enclosure   difftap.8
        nwell_ntap_enclosure    difftap.10
        nwell_ndiff_space       difftap.9
        ptap_nwell_space        difftap.11
        res_diff_space          poly.9
        res_head_length         licon.1c+li.5
        res_width               P+poly.1a
        m3_mim_enclosure        capm.3
        mim_plate_space         capm.2b
        mim_mimcc_enclosure     capm.4-via3.4
        m4_mimcc_enclosure      m4.3-via3.4
    }
}

proc ::aegra::leaf::rule {name} {
    variable rules
    if {![info exists rules($name)]} {
        error "no design rule named $name"
    }
    return $rules($name)
}
