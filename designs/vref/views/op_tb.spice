**.subckt op_tb
vdd vdd GND {vdd}
ven en GND dc {vdd} pulse(0 {vdd} 1u 1n 1n 1 2)
xdut vdd GND en vref ibias vref
vibias vdd ibias 0
**.ends

* expanding   symbol:  vref.sym # of pins=5
.subckt vref vdd vss en vref ibias
*.iopin vdd
*.iopin vss
*.ipin en
*.opin vref
*.iopin ibias
Xm3_1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm3_2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm4_1 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm4_2 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmc1_1 pbias ncas d1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmc1_2 pbias ncas d1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmc2_1 nbias ncas d2 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmc2_2 nbias ncas d2 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xrc_1 c1 ncas vss sky130_fd_pr__res_high_po_0p69 L=55 mult=1 m=1
Xrc_2 c2 c1 vss sky130_fd_pr__res_high_po_0p69 L=55 mult=1 m=1
Xrc_3 c3 c2 vss sky130_fd_pr__res_high_po_0p69 L=55 mult=1 m=1
Xrc_4 c4 c3 vss sky130_fd_pr__res_high_po_0p69 L=55 mult=1 m=1
Xrc_5 c5 c4 vss sky130_fd_pr__res_high_po_0p69 L=55 mult=1 m=1
Xrc_6 c6 c5 vss sky130_fd_pr__res_high_po_0p69 L=55 mult=1 m=1
Xrc_7 c7 c6 vss sky130_fd_pr__res_high_po_0p69 L=55 mult=1 m=1
Xrc_8 c8 c7 vss sky130_fd_pr__res_high_po_0p69 L=55 mult=1 m=1
Xrc_9 c9 c8 vss sky130_fd_pr__res_high_po_0p69 L=55 mult=1 m=1
Xrc_10 c10 c9 vss sky130_fd_pr__res_high_po_0p69 L=55 mult=1 m=1
Xrc_11 c11 c10 vss sky130_fd_pr__res_high_po_0p69 L=55 mult=1 m=1
Xrc_12 c12 c11 vss sky130_fd_pr__res_high_po_0p69 L=55 mult=1 m=1
Xrc_13 c13 c12 vss sky130_fd_pr__res_high_po_0p69 L=55 mult=1 m=1
Xrc_14 c14 c13 vss sky130_fd_pr__res_high_po_0p69 L=55 mult=1 m=1
Xrc_15 c15 c14 vss sky130_fd_pr__res_high_po_0p69 L=55 mult=1 m=1
Xrc_16 nbias c15 vss sky130_fd_pr__res_high_po_0p69 L=55 mult=1 m=1
Xm2_1 d2 nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm2_2 d2 nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_1 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_2 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_3 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_4 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_5 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_6 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_7 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_8 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_9 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_10 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_11 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_12 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_13 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_14 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_15 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_16 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_17 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_18 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_19 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_20 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_21 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_22 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_23 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_24 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_25 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_26 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_27 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_28 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_29 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_30 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_31 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm1_32 d1 nbias s1 vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xrb_1 rb1 s1 vss sky130_fd_pr__res_high_po_0p69 L=55 mult=1 m=1
Xrb_2 rb2 rb1 vss sky130_fd_pr__res_high_po_0p69 L=55 mult=1 m=1
Xrb_3 rb3 rb2 vss sky130_fd_pr__res_high_po_0p69 L=55 mult=1 m=1
Xrb_4 rb4 rb3 vss sky130_fd_pr__res_high_po_0p69 L=55 mult=1 m=1
Xrb_5 rb5 rb4 vss sky130_fd_pr__res_high_po_0p69 L=55 mult=1 m=1
Xrb_6 vss rb5 vss sky130_fd_pr__res_high_po_0p69 L=55 mult=1 m=1
Xms2_1 ms2_1 vss vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xms2_2 ms2_2 vss ms2_1 vdd sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xms2_3 ms2_3 vss ms2_2 vdd sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xms2_4 ms2_4 vss ms2_3 vdd sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xms2_5 ms2_5 vss ms2_4 vdd sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xms2_6 ms2_6 vss ms2_5 vdd sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xms2_7 ms2_7 vss ms2_6 vdd sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xms2_8 ms2_8 vss ms2_7 vdd sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xms2_cut su en_b ms2_8 vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xms1_1 su nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xms1_2 su nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xms1_3 su nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xms1_4 su nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xms3 pbias su vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xsu_down su en_b vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xen_inv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xpbias_up pbias en vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xen_inv_n en_b en vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xnbias_down nbias en_b vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xncas_down ncas en_b vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xvref_down vref en_b vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xcvref_1 vref vss sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1 m=1
Xcvref_2 vref vss sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1 m=1
Xm5_1 x pbias vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm5_2 x pbias vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm5_3 x pbias vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm5_4 x pbias vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm5_5 x pbias vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm5_6 x pbias vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm5_7 x pbias vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm5_8 x pbias vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm5_9 x pbias vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm5_10 x pbias vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm5_11 x pbias vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm5_12 x pbias vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmn_1 x g vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmn_2 x g vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmn_3 x g vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmn_4 x g vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmn_5 x g vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmn_6 x g vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmn_7 x g vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmn_8 x g vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmn_9 x g vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmn_10 x g vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmn_11 x g vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmn_12 x g vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmn_13 x g vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmn_14 x g vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmn_15 x g vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmn_16 x g vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xr1_1 r1_1 x vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_2 r1_2 r1_1 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_3 r1_3 r1_2 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_4 r1_4 r1_3 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_5 r1_5 r1_4 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_6 r1_6 r1_5 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_7 r1_7 r1_6 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_8 r1_8 r1_7 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_9 r1_9 r1_8 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_10 r1_10 r1_9 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_11 r1_11 r1_10 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_12 r1_12 r1_11 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_13 r1_13 r1_12 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_14 r1_14 r1_13 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_15 r1_15 r1_14 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_16 r1_16 r1_15 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_17 r1_17 r1_16 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_18 r1_18 r1_17 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_19 r1_19 r1_18 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_20 r1_20 r1_19 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_21 r1_21 r1_20 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_22 r1_22 r1_21 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_23 r1_23 r1_22 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_24 r1_24 r1_23 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_25 r1_25 r1_24 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_26 r1_26 r1_25 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_27 r1_27 r1_26 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_28 r1_28 r1_27 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_29 r1_29 r1_28 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_30 r1_30 r1_29 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_31 r1_31 r1_30 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_32 r1_32 r1_31 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_33 r1_33 r1_32 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_34 r1_34 r1_33 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_35 r1_35 r1_34 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_36 r1_36 r1_35 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_37 r1_37 r1_36 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_38 r1_38 r1_37 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_39 r1_39 r1_38 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_40 r1_40 r1_39 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_41 r1_41 r1_40 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_42 r1_42 r1_41 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_43 r1_43 r1_42 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_44 r1_44 r1_43 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_45 r1_45 r1_44 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_46 r1_46 r1_45 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_47 r1_47 r1_46 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_48 r1_48 r1_47 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_49 r1_49 r1_48 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_50 r1_50 r1_49 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_51 r1_51 r1_50 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_52 r1_52 r1_51 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_53 r1_53 r1_52 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_54 r1_54 r1_53 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_55 r1_55 r1_54 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_56 r1_56 r1_55 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_57 r1_57 r1_56 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_58 r1_58 r1_57 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_59 r1_59 r1_58 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_60 r1_60 r1_59 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr1_61 g r1_60 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xcr1 g x sky130_fd_pr__cap_mim_m3_1 W=13.5 L=13.5 MF=1 m=1
Xr2_1 r2_1 g vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_2 r2_2 r2_1 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_3 r2_3 r2_2 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_4 r2_4 r2_3 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_5 r2_5 r2_4 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_6 r2_6 r2_5 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_7 r2_7 r2_6 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_8 r2_8 r2_7 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_9 r2_9 r2_8 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_10 r2_10 r2_9 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_11 r2_11 r2_10 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_12 r2_12 r2_11 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_13 r2_13 r2_12 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_14 r2_14 r2_13 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_15 r2_15 r2_14 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_16 r2_16 r2_15 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_17 r2_17 r2_16 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_18 r2_18 r2_17 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_19 r2_19 r2_18 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_20 r2_20 r2_19 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_21 r2_21 r2_20 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_22 r2_22 r2_21 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_23 r2_23 r2_22 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_24 r2_24 r2_23 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_25 r2_25 r2_24 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_26 r2_26 r2_25 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_27 r2_27 r2_26 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_28 r2_28 r2_27 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_29 r2_29 r2_28 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_30 r2_30 r2_29 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_31 r2_31 r2_30 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_32 r2_32 r2_31 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_33 r2_33 r2_32 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_34 r2_34 r2_33 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_35 r2_35 r2_34 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_36 r2_36 r2_35 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_37 r2_37 r2_36 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_38 r2_38 r2_37 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_39 r2_39 r2_38 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xr2_40 vss r2_39 vss sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1 m=1
Xmp_1 vref vref x x sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmp_2 vref vref x x sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmp_3 vref vref x x sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmp_4 vref vref x x sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmp_5 vref vref x x sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmp_6 vref vref x x sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmp_7 vref vref x x sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmp_8 vref vref x x sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmp_9 vref vref x x sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmp_10 vref vref x x sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm6_1 vref nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm6_2 vref nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmi_1 ibias nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmi_2 ibias nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

.GLOBAL GND
.end
