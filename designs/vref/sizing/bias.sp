.subckt vref_bias vdd vss pbias nbias ncas

* PMOS MIRROR
xm3_1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16
xm3_2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16
xm4_1 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16
xm4_2 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16

* NMOS CASCODES
xmc1 pbias ncas d1 vss sky130_fd_pr__nfet_01v8 w=4 l=8
xmc2 nbias ncas d2 vss sky130_fd_pr__nfet_01v8 w=4 l=8

* Cascode gate above the diode by ib times rc, a fixed multiple of the rb drop.
* Both are res_high_po, whose temperature coefficient both model sets apply.
xrc_1 ncas c1 vss sky130_fd_pr__res_high_po_0p69 l=55
xrc_2 c1 c2 vss sky130_fd_pr__res_high_po_0p69 l=55
xrc_3 c2 c3 vss sky130_fd_pr__res_high_po_0p69 l=55
xrc_4 c3 c4 vss sky130_fd_pr__res_high_po_0p69 l=55
xrc_5 c4 c5 vss sky130_fd_pr__res_high_po_0p69 l=55
xrc_6 c5 c6 vss sky130_fd_pr__res_high_po_0p69 l=55
xrc_7 c6 c7 vss sky130_fd_pr__res_high_po_0p69 l=55
xrc_8 c7 c8 vss sky130_fd_pr__res_high_po_0p69 l=55
xrc_9 c8 c9 vss sky130_fd_pr__res_high_po_0p69 l=55
xrc_10 c9 c10 vss sky130_fd_pr__res_high_po_0p69 l=55
xrc_11 c10 c11 vss sky130_fd_pr__res_high_po_0p69 l=55
xrc_12 c11 c12 vss sky130_fd_pr__res_high_po_0p69 l=55
xrc_13 c12 c13 vss sky130_fd_pr__res_high_po_0p69 l=55
xrc_14 c13 c14 vss sky130_fd_pr__res_high_po_0p69 l=55
xrc_15 c14 c15 vss sky130_fd_pr__res_high_po_0p69 l=55
xrc_16 c15 nbias vss sky130_fd_pr__res_high_po_0p69 l=55

* DIODE
xm2 d2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8

* DEGENERATED SIDE
xm1_1 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 w=4 l=8
xm1_2 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 w=4 l=8
xm1_3 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 w=4 l=8
xm1_4 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 w=4 l=8
xm1_5 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 w=4 l=8
xm1_6 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 w=4 l=8
xm1_7 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 w=4 l=8
xm1_8 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 w=4 l=8
xm1_9 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 w=4 l=8
xm1_10 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 w=4 l=8
xm1_11 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 w=4 l=8
xm1_12 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 w=4 l=8
xm1_13 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 w=4 l=8
xm1_14 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 w=4 l=8
xm1_15 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 w=4 l=8
xm1_16 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 w=4 l=8
xrb_1 s1 rb1 vss sky130_fd_pr__res_high_po_0p69 l=55
xrb_2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p69 l=55
xrb_3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p69 l=55
xrb_4 rb3 rb4 vss sky130_fd_pr__res_high_po_0p69 l=55
xrb_5 rb4 rb5 vss sky130_fd_pr__res_high_po_0p69 l=55
xrb_6 rb5 vss vss sky130_fd_pr__res_high_po_0p69 l=55
.ends vref_bias
