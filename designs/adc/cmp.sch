v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by designs/adc/schematic.tcl from its group table. Run it again rather than editing.} -60 -660 0 0 0.5 0.5 {}
T {PORTS} -60 -600 0 0 0.8 0.8 {}
C {iopin.sym} 0 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -420 0 0 {name=p3 lab=vin}
C {ipin.sym} 0 -380 0 0 {name=p4 lab=vtap}
C {ipin.sym} 0 -340 0 0 {name=p5 lab=clk}
C {ipin.sym} 0 -300 0 0 {name=p6 lab=en}
C {ipin.sym} 0 -260 0 0 {name=p7 lab=bp}
C {opin.sym} 0 -220 0 0 {name=p8 lab=q}
T {PREAMPLIFIER} -60 -100 0 0 0.8 0.8 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=tail_1 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=tail_2 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=bp}
C {lab_pin.sym} 280 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=tail_3 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=bp}
C {lab_pin.sym} 540 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=tail_4 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=bp}
C {lab_pin.sym} 800 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=tail_5 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=bp}
C {lab_pin.sym} 1060 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=in_a_1 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l21 lab=pa}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=vin}
C {lab_pin.sym} 1320 -30 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=in_a_2 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l25 lab=pa}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=vin}
C {lab_pin.sym} 1580 -30 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=in_a_3 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 30 0 1 {name=l29 lab=pa}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=vin}
C {lab_pin.sym} 1840 -30 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=in_a_4 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=pa}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=vin}
C {lab_pin.sym} 20 170 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=in_b_1 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l37 lab=pb}
C {lab_pin.sym} 240 200 0 0 {name=l38 lab=vtap}
C {lab_pin.sym} 280 170 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 280 200 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=in_b_2 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l41 lab=pb}
C {lab_pin.sym} 500 200 0 0 {name=l42 lab=vtap}
C {lab_pin.sym} 540 170 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 540 200 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=in_b_3 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l45 lab=pb}
C {lab_pin.sym} 760 200 0 0 {name=l46 lab=vtap}
C {lab_pin.sym} 800 170 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 800 200 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=in_b_4 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l49 lab=pb}
C {lab_pin.sym} 1020 200 0 0 {name=l50 lab=vtap}
C {lab_pin.sym} 1060 170 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 1060 200 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=load_a_1 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l53 lab=pa}
C {lab_pin.sym} 1280 200 0 0 {name=l54 lab=pa}
C {lab_pin.sym} 1320 230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 200 0 0 {name=load_a_2 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l57 lab=pa}
C {lab_pin.sym} 1540 200 0 0 {name=l58 lab=pa}
C {lab_pin.sym} 1580 230 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1580 200 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 200 0 0 {name=load_b_1 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 170 0 1 {name=l61 lab=pb}
C {lab_pin.sym} 1800 200 0 0 {name=l62 lab=pb}
C {lab_pin.sym} 1840 230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1840 200 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=load_b_2 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=pb}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=pb}
C {lab_pin.sym} 20 430 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vss}
T {STRONGARM LATCH} -60 700 0 0 0.8 0.8 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=latch_in_a_1 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l69 lab=drain_a}
C {lab_pin.sym} -20 800 0 0 {name=l70 lab=pa}
C {lab_pin.sym} 20 830 0 1 {name=l71 lab=latch_tail}
C {lab_pin.sym} 20 800 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=latch_in_a_2 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l73 lab=drain_a}
C {lab_pin.sym} 240 800 0 0 {name=l74 lab=pa}
C {lab_pin.sym} 280 830 0 1 {name=l75 lab=latch_tail}
C {lab_pin.sym} 280 800 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=latch_in_b_1 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l77 lab=drain_b}
C {lab_pin.sym} 500 800 0 0 {name=l78 lab=pb}
C {lab_pin.sym} 540 830 0 1 {name=l79 lab=latch_tail}
C {lab_pin.sym} 540 800 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=latch_in_b_2 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l81 lab=drain_b}
C {lab_pin.sym} 760 800 0 0 {name=l82 lab=pb}
C {lab_pin.sym} 800 830 0 1 {name=l83 lab=latch_tail}
C {lab_pin.sym} 800 800 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=foot_1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l85 lab=latch_tail}
C {lab_pin.sym} 1020 800 0 0 {name=l86 lab=strobe}
C {lab_pin.sym} 1060 830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1060 800 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=foot_2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l89 lab=latch_tail}
C {lab_pin.sym} 1280 800 0 0 {name=l90 lab=strobe}
C {lab_pin.sym} 1320 830 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1320 800 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 800 0 0 {name=cross_na_1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l93 lab=la}
C {lab_pin.sym} 1540 800 0 0 {name=l94 lab=lb}
C {lab_pin.sym} 1580 830 0 1 {name=l95 lab=drain_a}
C {lab_pin.sym} 1580 800 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 800 0 0 {name=cross_na_2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 770 0 1 {name=l97 lab=la}
C {lab_pin.sym} 1800 800 0 0 {name=l98 lab=lb}
C {lab_pin.sym} 1840 830 0 1 {name=l99 lab=drain_a}
C {lab_pin.sym} 1840 800 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=cross_nb_1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l101 lab=lb}
C {lab_pin.sym} -20 1000 0 0 {name=l102 lab=la}
C {lab_pin.sym} 20 1030 0 1 {name=l103 lab=drain_b}
C {lab_pin.sym} 20 1000 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=cross_nb_2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l105 lab=lb}
C {lab_pin.sym} 240 1000 0 0 {name=l106 lab=la}
C {lab_pin.sym} 280 1030 0 1 {name=l107 lab=drain_b}
C {lab_pin.sym} 280 1000 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=cross_pa_1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1030 0 1 {name=l109 lab=la}
C {lab_pin.sym} 500 1000 0 0 {name=l110 lab=lb}
C {lab_pin.sym} 540 970 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 540 1000 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 1000 0 0 {name=cross_pa_2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1030 0 1 {name=l113 lab=la}
C {lab_pin.sym} 760 1000 0 0 {name=l114 lab=lb}
C {lab_pin.sym} 800 970 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 800 1000 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1000 0 0 {name=cross_pb_1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 1 {name=l117 lab=lb}
C {lab_pin.sym} 1020 1000 0 0 {name=l118 lab=la}
C {lab_pin.sym} 1060 970 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1060 1000 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1000 0 0 {name=cross_pb_2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1030 0 1 {name=l121 lab=lb}
C {lab_pin.sym} 1280 1000 0 0 {name=l122 lab=la}
C {lab_pin.sym} 1320 970 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1320 1000 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1000 0 0 {name=precharge_la_1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1030 0 1 {name=l125 lab=la}
C {lab_pin.sym} 1540 1000 0 0 {name=l126 lab=strobe}
C {lab_pin.sym} 1580 970 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1580 1000 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1000 0 0 {name=precharge_lb_1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1030 0 1 {name=l129 lab=lb}
C {lab_pin.sym} 1800 1000 0 0 {name=l130 lab=strobe}
C {lab_pin.sym} 1840 970 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1840 1000 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=precharge_da_1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l133 lab=drain_a}
C {lab_pin.sym} -20 1200 0 0 {name=l134 lab=strobe}
C {lab_pin.sym} 20 1170 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 1200 0 0 {name=precharge_db_1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1230 0 1 {name=l137 lab=drain_b}
C {lab_pin.sym} 240 1200 0 0 {name=l138 lab=strobe}
C {lab_pin.sym} 280 1170 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 280 1200 0 1 {name=l140 lab=vdd}
T {CLOCK GATE} -60 1500 0 0 0.8 0.8 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=gate_clk_p_1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l141 lab=clk_b}
C {lab_pin.sym} -20 1600 0 0 {name=l142 lab=clk}
C {lab_pin.sym} 20 1570 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 1600 0 0 {name=gate_en_p_1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1630 0 1 {name=l145 lab=clk_b}
C {lab_pin.sym} 240 1600 0 0 {name=l146 lab=en}
C {lab_pin.sym} 280 1570 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 280 1600 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1600 0 0 {name=gate_clk_n_1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l149 lab=clk_b}
C {lab_pin.sym} 500 1600 0 0 {name=l150 lab=clk}
C {lab_pin.sym} 540 1630 0 1 {name=l151 lab=gate_mid}
C {lab_pin.sym} 540 1600 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 1600 0 0 {name=gate_en_n_1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l153 lab=gate_mid}
C {lab_pin.sym} 760 1600 0 0 {name=l154 lab=en}
C {lab_pin.sym} 800 1630 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 800 1600 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1600 0 0 {name=strobe_p_1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1630 0 1 {name=l157 lab=strobe}
C {lab_pin.sym} 1020 1600 0 0 {name=l158 lab=clk_b}
C {lab_pin.sym} 1060 1570 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1060 1600 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1600 0 0 {name=strobe_n_1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l161 lab=strobe}
C {lab_pin.sym} 1280 1600 0 0 {name=l162 lab=clk_b}
C {lab_pin.sym} 1320 1630 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1320 1600 0 1 {name=l164 lab=vss}
T {BUFFERS} -60 1900 0 0 0.8 0.8 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=inverter_a_p_1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l165 lab=la_n}
C {lab_pin.sym} -20 2000 0 0 {name=l166 lab=la}
C {lab_pin.sym} 20 1970 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 20 2000 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 2000 0 0 {name=inverter_a_n_1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1970 0 1 {name=l169 lab=la_n}
C {lab_pin.sym} 240 2000 0 0 {name=l170 lab=la}
C {lab_pin.sym} 280 2030 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 280 2000 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 2000 0 0 {name=inverter_b_p_1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2030 0 1 {name=l173 lab=lb_n}
C {lab_pin.sym} 500 2000 0 0 {name=l174 lab=lb}
C {lab_pin.sym} 540 1970 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 540 2000 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 2000 0 0 {name=inverter_b_n_1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1970 0 1 {name=l177 lab=lb_n}
C {lab_pin.sym} 760 2000 0 0 {name=l178 lab=lb}
C {lab_pin.sym} 800 2030 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 800 2000 0 1 {name=l180 lab=vss}
T {SR LATCH} -60 2300 0 0 0.8 0.8 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=q_la_p_1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l181 lab=q}
C {lab_pin.sym} -20 2400 0 0 {name=l182 lab=la_n}
C {lab_pin.sym} 20 2370 0 1 {name=l183 lab=q_mid}
C {lab_pin.sym} 20 2400 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 2400 0 0 {name=q_qb_p_1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2430 0 1 {name=l185 lab=q_mid}
C {lab_pin.sym} 240 2400 0 0 {name=l186 lab=q_b}
C {lab_pin.sym} 280 2370 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 280 2400 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 2400 0 0 {name=q_la_n_1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2370 0 1 {name=l189 lab=q}
C {lab_pin.sym} 500 2400 0 0 {name=l190 lab=la_n}
C {lab_pin.sym} 540 2430 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 540 2400 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 2400 0 0 {name=q_qb_n_1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2370 0 1 {name=l193 lab=q}
C {lab_pin.sym} 760 2400 0 0 {name=l194 lab=q_b}
C {lab_pin.sym} 800 2430 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 800 2400 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2400 0 0 {name=qb_lb_p_1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2430 0 1 {name=l197 lab=q_b}
C {lab_pin.sym} 1020 2400 0 0 {name=l198 lab=lb_n}
C {lab_pin.sym} 1060 2370 0 1 {name=l199 lab=q_b_mid}
C {lab_pin.sym} 1060 2400 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2400 0 0 {name=qb_q_p_1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2430 0 1 {name=l201 lab=q_b_mid}
C {lab_pin.sym} 1280 2400 0 0 {name=l202 lab=q}
C {lab_pin.sym} 1320 2370 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1320 2400 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2400 0 0 {name=qb_lb_n_1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2370 0 1 {name=l205 lab=q_b}
C {lab_pin.sym} 1540 2400 0 0 {name=l206 lab=lb_n}
C {lab_pin.sym} 1580 2430 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1580 2400 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2400 0 0 {name=qb_q_n_1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 2370 0 1 {name=l209 lab=q_b}
C {lab_pin.sym} 1800 2400 0 0 {name=l210 lab=q}
C {lab_pin.sym} 1840 2430 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1840 2400 0 1 {name=l212 lab=vss}
