v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by designs/adc/encoder.tcl from its instance table. Run it again rather than editing.} -560 -200 0 0 0.5 0.5 {}
T {PORTS} -560 -100 0 0 0.8 0.8 {}
C {iopin.sym} -500 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -500 120 0 0 {name=p4 lab=en}
C {ipin.sym} -500 160 0 0 {name=p5 lab=q_1}
C {ipin.sym} -500 200 0 0 {name=p6 lab=q_2}
C {ipin.sym} -500 240 0 0 {name=p7 lab=q_3}
C {ipin.sym} -500 280 0 0 {name=p8 lab=q_4}
C {ipin.sym} -500 320 0 0 {name=p9 lab=q_5}
C {ipin.sym} -500 360 0 0 {name=p10 lab=q_6}
C {ipin.sym} -500 400 0 0 {name=p11 lab=q_7}
C {opin.sym} -500 440 0 0 {name=p12 lab=gclk}
C {opin.sym} -500 480 0 0 {name=p13 lab=en_sync}
C {opin.sym} -500 520 0 0 {name=p14 lab=d_0}
C {opin.sym} -500 560 0 0 {name=p15 lab=d_1}
C {opin.sym} -500 600 0 0 {name=p16 lab=d_2}
T {SYNCHRONISER AND CLOCK GATE} -60 -120 0 0 0.8 0.8 {}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=xsync_1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=en}
C {lab_pin.sym} 90 -20 0 1 {name=l4 lab=sync_1}
C {sky130_stdcells/dfrtp_1.sym} 400 0 0 0 {name=xsync_2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 310 -20 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 310 0 0 0 {name=l6 lab=sync_1}
C {lab_pin.sym} 310 20 0 0 {name=l7 lab=en}
C {lab_pin.sym} 490 -20 0 1 {name=l8 lab=en_sync}
C {sky130_stdcells/dlclkp_1.sym} 800 0 0 0 {name=xgate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 710 -10 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 710 10 0 0 {name=l10 lab=en_sync}
C {lab_pin.sym} 890 -10 0 1 {name=l11 lab=gclk}
T {ONES COUNT} -60 130 0 0 0.8 0.8 {}
C {sky130_stdcells/fa_1.sym} 0 250 0 0 {name=xcount_1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 210 0 0 {name=l12 lab=q_1}
C {lab_pin.sym} -60 250 0 0 {name=l13 lab=q_2}
C {lab_pin.sym} -60 290 0 0 {name=l14 lab=q_3}
C {lab_pin.sym} 60 290 0 1 {name=l15 lab=sum_1}
C {lab_pin.sym} 60 210 0 1 {name=l16 lab=carry_1}
C {sky130_stdcells/fa_1.sym} 400 250 0 0 {name=xcount_2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 210 0 0 {name=l17 lab=q_4}
C {lab_pin.sym} 340 250 0 0 {name=l18 lab=q_5}
C {lab_pin.sym} 340 290 0 0 {name=l19 lab=q_6}
C {lab_pin.sym} 460 290 0 1 {name=l20 lab=sum_2}
C {lab_pin.sym} 460 210 0 1 {name=l21 lab=carry_2}
C {sky130_stdcells/fa_1.sym} 800 250 0 0 {name=xcount_3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 210 0 0 {name=l22 lab=sum_1}
C {lab_pin.sym} 740 250 0 0 {name=l23 lab=sum_2}
C {lab_pin.sym} 740 290 0 0 {name=l24 lab=q_7}
C {lab_pin.sym} 860 290 0 1 {name=l25 lab=code_0}
C {lab_pin.sym} 860 210 0 1 {name=l26 lab=carry_3}
C {sky130_stdcells/fa_1.sym} 1200 250 0 0 {name=xcount_4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 210 0 0 {name=l27 lab=carry_1}
C {lab_pin.sym} 1140 250 0 0 {name=l28 lab=carry_2}
C {lab_pin.sym} 1140 290 0 0 {name=l29 lab=carry_3}
C {lab_pin.sym} 1260 290 0 1 {name=l30 lab=code_1}
C {lab_pin.sym} 1260 210 0 1 {name=l31 lab=code_2}
T {OUTPUT REGISTER} -60 380 0 0 0.8 0.8 {}
C {sky130_stdcells/dfrtn_1.sym} 0 500 0 0 {name=xout_0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 480 0 0 {name=l32 lab=gclk}
C {lab_pin.sym} -90 500 0 0 {name=l33 lab=code_0}
C {lab_pin.sym} -90 520 0 0 {name=l34 lab=en_sync}
C {lab_pin.sym} 90 480 0 1 {name=l35 lab=d_0}
C {sky130_stdcells/dfrtn_1.sym} 400 500 0 0 {name=xout_1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 310 480 0 0 {name=l36 lab=gclk}
C {lab_pin.sym} 310 500 0 0 {name=l37 lab=code_1}
C {lab_pin.sym} 310 520 0 0 {name=l38 lab=en_sync}
C {lab_pin.sym} 490 480 0 1 {name=l39 lab=d_1}
C {sky130_stdcells/dfrtn_1.sym} 800 500 0 0 {name=xout_2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 710 480 0 0 {name=l40 lab=gclk}
C {lab_pin.sym} 710 500 0 0 {name=l41 lab=code_2}
C {lab_pin.sym} 710 520 0 0 {name=l42 lab=en_sync}
C {lab_pin.sym} 890 480 0 1 {name=l43 lab=d_2}
