set here [file dirname [file normalize [info script]]]

namespace eval ::encoder {
    variable ports {vdd vss clk en q_1 q_2 q_3 q_4 q_5 q_6 q_7 gclk en_sync d_0 d_1 d_2}
    variable directions {
        vdd inout vss inout clk input en input q_1 input q_2 input q_3 input q_4 input
        q_5 input q_6 input q_7 input gclk output en_sync output d_0 output d_1 output
        d_2 output
    }

    # INSTANCES
    # Each is NAME CELL {PIN NET ...} with the kit cell's signal pins; every
    # cell's VPWR and VPB are on vdd and its VGND and VNB on vss.
    # The code is the count of comparators that are high, so one comparator
    # out of order moves it by one LSB at most. The enable is cleared at
    # once when en falls and set two rising edges of clk after en rises; the
    # clock gate takes it only while clk is low.
    variable instances {
        sync_1   dfrtp_1  {CLK clk D en RESET_B en Q sync_1}
        sync_2   dfrtp_1  {CLK clk D sync_1 RESET_B en Q en_sync}
        gate     dlclkp_1 {CLK clk GATE en_sync GCLK gclk}

        count_1  fa_1     {A q_1 B q_2 CIN q_3 SUM sum_1 COUT carry_1}
        count_2  fa_1     {A q_4 B q_5 CIN q_6 SUM sum_2 COUT carry_2}
        count_3  fa_1     {A sum_1 B sum_2 CIN q_7 SUM code_0 COUT carry_3}
        count_4  fa_1     {A carry_1 B carry_2 CIN carry_3 SUM code_1 COUT code_2}

        out_0    dfrtn_1  {CLK_N gclk D code_0 RESET_B en_sync Q d_0}
        out_1    dfrtn_1  {CLK_N gclk D code_1 RESET_B en_sync Q d_1}
        out_2    dfrtn_1  {CLK_N gclk D code_2 RESET_B en_sync Q d_2}
    }

    variable library sky130_fd_sc_hd
}

