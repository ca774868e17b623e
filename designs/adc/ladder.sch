v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by designs/adc/ladder.tcl from its sizes. Run it again rather than editing.} -60 -660 0 0 0.5 0.5 {}
T {PORTS} -60 -600 0 0 0.8 0.8 {}
C {iopin.sym} 0 -500 0 0 {name=p1 lab=vref}
C {iopin.sym} 0 -460 0 0 {name=p2 lab=vss}
C {opin.sym} 0 -420 0 0 {name=p3 lab=tap_1}
C {opin.sym} 0 -380 0 0 {name=p4 lab=tap_2}
C {opin.sym} 0 -340 0 0 {name=p5 lab=tap_3}
C {opin.sym} 0 -300 0 0 {name=p6 lab=tap_4}
C {opin.sym} 0 -260 0 0 {name=p7 lab=tap_5}
C {opin.sym} 0 -220 0 0 {name=p8 lab=tap_6}
C {opin.sym} 0 -180 0 0 {name=p9 lab=tap_7}
T {SEGMENT 8} -60 100 0 0 0.8 0.8 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 200 0 0 {name=r8_1 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l1 lab=vref}
C {lab_pin.sym} 0 230 0 0 {name=l2 lab=s8_1}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 240 200 0 0 {name=r8_2 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 240 170 0 0 {name=l4 lab=s8_1}
C {lab_pin.sym} 240 230 0 0 {name=l5 lab=s8_2}
C {lab_pin.sym} 220 200 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 480 200 0 0 {name=r8_3 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l7 lab=s8_2}
C {lab_pin.sym} 480 230 0 0 {name=l8 lab=s8_3}
C {lab_pin.sym} 460 200 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 720 200 0 0 {name=r8_4 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l10 lab=s8_3}
C {lab_pin.sym} 720 230 0 0 {name=l11 lab=s8_4}
C {lab_pin.sym} 700 200 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 960 200 0 0 {name=r8_5 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 960 170 0 0 {name=l13 lab=s8_4}
C {lab_pin.sym} 960 230 0 0 {name=l14 lab=s8_5}
C {lab_pin.sym} 940 200 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 200 0 0 {name=r8_6 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l16 lab=s8_5}
C {lab_pin.sym} 1200 230 0 0 {name=l17 lab=s8_6}
C {lab_pin.sym} 1180 200 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1440 200 0 0 {name=r8_7 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1440 170 0 0 {name=l19 lab=s8_6}
C {lab_pin.sym} 1440 230 0 0 {name=l20 lab=s8_7}
C {lab_pin.sym} 1420 200 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1680 200 0 0 {name=r8_8 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1680 170 0 0 {name=l22 lab=s8_7}
C {lab_pin.sym} 1680 230 0 0 {name=l23 lab=tap_7}
C {lab_pin.sym} 1660 200 0 0 {name=l24 lab=vss}
T {SEGMENT 7} -60 300 0 0 0.8 0.8 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 400 0 0 {name=r7_1 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l25 lab=tap_7}
C {lab_pin.sym} 0 430 0 0 {name=l26 lab=s7_1}
C {lab_pin.sym} -20 400 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 240 400 0 0 {name=r7_2 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 240 370 0 0 {name=l28 lab=s7_1}
C {lab_pin.sym} 240 430 0 0 {name=l29 lab=s7_2}
C {lab_pin.sym} 220 400 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 480 400 0 0 {name=r7_3 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l31 lab=s7_2}
C {lab_pin.sym} 480 430 0 0 {name=l32 lab=s7_3}
C {lab_pin.sym} 460 400 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 720 400 0 0 {name=r7_4 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l34 lab=s7_3}
C {lab_pin.sym} 720 430 0 0 {name=l35 lab=s7_4}
C {lab_pin.sym} 700 400 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 960 400 0 0 {name=r7_5 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 960 370 0 0 {name=l37 lab=s7_4}
C {lab_pin.sym} 960 430 0 0 {name=l38 lab=s7_5}
C {lab_pin.sym} 940 400 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 400 0 0 {name=r7_6 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l40 lab=s7_5}
C {lab_pin.sym} 1200 430 0 0 {name=l41 lab=s7_6}
C {lab_pin.sym} 1180 400 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1440 400 0 0 {name=r7_7 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1440 370 0 0 {name=l43 lab=s7_6}
C {lab_pin.sym} 1440 430 0 0 {name=l44 lab=s7_7}
C {lab_pin.sym} 1420 400 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1680 400 0 0 {name=r7_8 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1680 370 0 0 {name=l46 lab=s7_7}
C {lab_pin.sym} 1680 430 0 0 {name=l47 lab=tap_6}
C {lab_pin.sym} 1660 400 0 0 {name=l48 lab=vss}
T {SEGMENT 6} -60 500 0 0 0.8 0.8 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 600 0 0 {name=r6_1 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l49 lab=tap_6}
C {lab_pin.sym} 0 630 0 0 {name=l50 lab=s6_1}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 240 600 0 0 {name=r6_2 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 240 570 0 0 {name=l52 lab=s6_1}
C {lab_pin.sym} 240 630 0 0 {name=l53 lab=s6_2}
C {lab_pin.sym} 220 600 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 480 600 0 0 {name=r6_3 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 480 570 0 0 {name=l55 lab=s6_2}
C {lab_pin.sym} 480 630 0 0 {name=l56 lab=s6_3}
C {lab_pin.sym} 460 600 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 720 600 0 0 {name=r6_4 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l58 lab=s6_3}
C {lab_pin.sym} 720 630 0 0 {name=l59 lab=s6_4}
C {lab_pin.sym} 700 600 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 960 600 0 0 {name=r6_5 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 960 570 0 0 {name=l61 lab=s6_4}
C {lab_pin.sym} 960 630 0 0 {name=l62 lab=s6_5}
C {lab_pin.sym} 940 600 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 600 0 0 {name=r6_6 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l64 lab=s6_5}
C {lab_pin.sym} 1200 630 0 0 {name=l65 lab=s6_6}
C {lab_pin.sym} 1180 600 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1440 600 0 0 {name=r6_7 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1440 570 0 0 {name=l67 lab=s6_6}
C {lab_pin.sym} 1440 630 0 0 {name=l68 lab=s6_7}
C {lab_pin.sym} 1420 600 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1680 600 0 0 {name=r6_8 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1680 570 0 0 {name=l70 lab=s6_7}
C {lab_pin.sym} 1680 630 0 0 {name=l71 lab=tap_5}
C {lab_pin.sym} 1660 600 0 0 {name=l72 lab=vss}
T {SEGMENT 5} -60 700 0 0 0.8 0.8 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 800 0 0 {name=r5_1 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l73 lab=tap_5}
C {lab_pin.sym} 0 830 0 0 {name=l74 lab=s5_1}
C {lab_pin.sym} -20 800 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 240 800 0 0 {name=r5_2 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 240 770 0 0 {name=l76 lab=s5_1}
C {lab_pin.sym} 240 830 0 0 {name=l77 lab=s5_2}
C {lab_pin.sym} 220 800 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 480 800 0 0 {name=r5_3 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 480 770 0 0 {name=l79 lab=s5_2}
C {lab_pin.sym} 480 830 0 0 {name=l80 lab=s5_3}
C {lab_pin.sym} 460 800 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 720 800 0 0 {name=r5_4 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l82 lab=s5_3}
C {lab_pin.sym} 720 830 0 0 {name=l83 lab=s5_4}
C {lab_pin.sym} 700 800 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 960 800 0 0 {name=r5_5 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 960 770 0 0 {name=l85 lab=s5_4}
C {lab_pin.sym} 960 830 0 0 {name=l86 lab=s5_5}
C {lab_pin.sym} 940 800 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 800 0 0 {name=r5_6 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l88 lab=s5_5}
C {lab_pin.sym} 1200 830 0 0 {name=l89 lab=s5_6}
C {lab_pin.sym} 1180 800 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1440 800 0 0 {name=r5_7 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1440 770 0 0 {name=l91 lab=s5_6}
C {lab_pin.sym} 1440 830 0 0 {name=l92 lab=s5_7}
C {lab_pin.sym} 1420 800 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1680 800 0 0 {name=r5_8 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1680 770 0 0 {name=l94 lab=s5_7}
C {lab_pin.sym} 1680 830 0 0 {name=l95 lab=tap_4}
C {lab_pin.sym} 1660 800 0 0 {name=l96 lab=vss}
T {SEGMENT 4} -60 900 0 0 0.8 0.8 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 1000 0 0 {name=r4_1 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l97 lab=tap_4}
C {lab_pin.sym} 0 1030 0 0 {name=l98 lab=s4_1}
C {lab_pin.sym} -20 1000 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 240 1000 0 0 {name=r4_2 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 240 970 0 0 {name=l100 lab=s4_1}
C {lab_pin.sym} 240 1030 0 0 {name=l101 lab=s4_2}
C {lab_pin.sym} 220 1000 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 480 1000 0 0 {name=r4_3 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 480 970 0 0 {name=l103 lab=s4_2}
C {lab_pin.sym} 480 1030 0 0 {name=l104 lab=s4_3}
C {lab_pin.sym} 460 1000 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 720 1000 0 0 {name=r4_4 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 720 970 0 0 {name=l106 lab=s4_3}
C {lab_pin.sym} 720 1030 0 0 {name=l107 lab=s4_4}
C {lab_pin.sym} 700 1000 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 960 1000 0 0 {name=r4_5 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 960 970 0 0 {name=l109 lab=s4_4}
C {lab_pin.sym} 960 1030 0 0 {name=l110 lab=s4_5}
C {lab_pin.sym} 940 1000 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 1000 0 0 {name=r4_6 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l112 lab=s4_5}
C {lab_pin.sym} 1200 1030 0 0 {name=l113 lab=s4_6}
C {lab_pin.sym} 1180 1000 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1440 1000 0 0 {name=r4_7 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1440 970 0 0 {name=l115 lab=s4_6}
C {lab_pin.sym} 1440 1030 0 0 {name=l116 lab=s4_7}
C {lab_pin.sym} 1420 1000 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1680 1000 0 0 {name=r4_8 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1680 970 0 0 {name=l118 lab=s4_7}
C {lab_pin.sym} 1680 1030 0 0 {name=l119 lab=tap_3}
C {lab_pin.sym} 1660 1000 0 0 {name=l120 lab=vss}
T {SEGMENT 3} -60 1100 0 0 0.8 0.8 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 1200 0 0 {name=r3_1 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l121 lab=tap_3}
C {lab_pin.sym} 0 1230 0 0 {name=l122 lab=s3_1}
C {lab_pin.sym} -20 1200 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 240 1200 0 0 {name=r3_2 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 240 1170 0 0 {name=l124 lab=s3_1}
C {lab_pin.sym} 240 1230 0 0 {name=l125 lab=s3_2}
C {lab_pin.sym} 220 1200 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 480 1200 0 0 {name=r3_3 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 480 1170 0 0 {name=l127 lab=s3_2}
C {lab_pin.sym} 480 1230 0 0 {name=l128 lab=s3_3}
C {lab_pin.sym} 460 1200 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 720 1200 0 0 {name=r3_4 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l130 lab=s3_3}
C {lab_pin.sym} 720 1230 0 0 {name=l131 lab=s3_4}
C {lab_pin.sym} 700 1200 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 960 1200 0 0 {name=r3_5 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 960 1170 0 0 {name=l133 lab=s3_4}
C {lab_pin.sym} 960 1230 0 0 {name=l134 lab=s3_5}
C {lab_pin.sym} 940 1200 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 1200 0 0 {name=r3_6 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l136 lab=s3_5}
C {lab_pin.sym} 1200 1230 0 0 {name=l137 lab=s3_6}
C {lab_pin.sym} 1180 1200 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1440 1200 0 0 {name=r3_7 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1440 1170 0 0 {name=l139 lab=s3_6}
C {lab_pin.sym} 1440 1230 0 0 {name=l140 lab=s3_7}
C {lab_pin.sym} 1420 1200 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1680 1200 0 0 {name=r3_8 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1680 1170 0 0 {name=l142 lab=s3_7}
C {lab_pin.sym} 1680 1230 0 0 {name=l143 lab=tap_2}
C {lab_pin.sym} 1660 1200 0 0 {name=l144 lab=vss}
T {SEGMENT 2} -60 1300 0 0 0.8 0.8 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 1400 0 0 {name=r2_1 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l145 lab=tap_2}
C {lab_pin.sym} 0 1430 0 0 {name=l146 lab=s2_1}
C {lab_pin.sym} -20 1400 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 240 1400 0 0 {name=r2_2 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 240 1370 0 0 {name=l148 lab=s2_1}
C {lab_pin.sym} 240 1430 0 0 {name=l149 lab=s2_2}
C {lab_pin.sym} 220 1400 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 480 1400 0 0 {name=r2_3 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 480 1370 0 0 {name=l151 lab=s2_2}
C {lab_pin.sym} 480 1430 0 0 {name=l152 lab=s2_3}
C {lab_pin.sym} 460 1400 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 720 1400 0 0 {name=r2_4 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 720 1370 0 0 {name=l154 lab=s2_3}
C {lab_pin.sym} 720 1430 0 0 {name=l155 lab=s2_4}
C {lab_pin.sym} 700 1400 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 960 1400 0 0 {name=r2_5 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 960 1370 0 0 {name=l157 lab=s2_4}
C {lab_pin.sym} 960 1430 0 0 {name=l158 lab=s2_5}
C {lab_pin.sym} 940 1400 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 1400 0 0 {name=r2_6 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l160 lab=s2_5}
C {lab_pin.sym} 1200 1430 0 0 {name=l161 lab=s2_6}
C {lab_pin.sym} 1180 1400 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1440 1400 0 0 {name=r2_7 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1440 1370 0 0 {name=l163 lab=s2_6}
C {lab_pin.sym} 1440 1430 0 0 {name=l164 lab=s2_7}
C {lab_pin.sym} 1420 1400 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1680 1400 0 0 {name=r2_8 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1680 1370 0 0 {name=l166 lab=s2_7}
C {lab_pin.sym} 1680 1430 0 0 {name=l167 lab=tap_1}
C {lab_pin.sym} 1660 1400 0 0 {name=l168 lab=vss}
T {SEGMENT 1} -60 1500 0 0 0.8 0.8 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 1600 0 0 {name=r1_1 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l169 lab=tap_1}
C {lab_pin.sym} 0 1630 0 0 {name=l170 lab=s1_1}
C {lab_pin.sym} -20 1600 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 240 1600 0 0 {name=r1_2 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 240 1570 0 0 {name=l172 lab=s1_1}
C {lab_pin.sym} 240 1630 0 0 {name=l173 lab=s1_2}
C {lab_pin.sym} 220 1600 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 480 1600 0 0 {name=r1_3 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 480 1570 0 0 {name=l175 lab=s1_2}
C {lab_pin.sym} 480 1630 0 0 {name=l176 lab=s1_3}
C {lab_pin.sym} 460 1600 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 720 1600 0 0 {name=r1_4 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 720 1570 0 0 {name=l178 lab=s1_3}
C {lab_pin.sym} 720 1630 0 0 {name=l179 lab=s1_4}
C {lab_pin.sym} 700 1600 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 960 1600 0 0 {name=r1_5 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 960 1570 0 0 {name=l181 lab=s1_4}
C {lab_pin.sym} 960 1630 0 0 {name=l182 lab=s1_5}
C {lab_pin.sym} 940 1600 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 1600 0 0 {name=r1_6 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l184 lab=s1_5}
C {lab_pin.sym} 1200 1630 0 0 {name=l185 lab=s1_6}
C {lab_pin.sym} 1180 1600 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1440 1600 0 0 {name=r1_7 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1440 1570 0 0 {name=l187 lab=s1_6}
C {lab_pin.sym} 1440 1630 0 0 {name=l188 lab=s1_7}
C {lab_pin.sym} 1420 1600 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1680 1600 0 0 {name=r1_8 L=49.6 mult=1 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1680 1570 0 0 {name=l190 lab=s1_7}
C {lab_pin.sym} 1680 1630 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1660 1600 0 0 {name=l192 lab=vss}
T {TAP CAPACITORS} -60 1800 0 0 0.8 0.8 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1900 0 0 {name=c1 W=7.27 L=7.27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1870 0 0 {name=l193 lab=tap_1}
C {lab_pin.sym} 0 1930 0 0 {name=l194 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1900 0 0 {name=c2 W=7.27 L=7.27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 240 1870 0 0 {name=l195 lab=tap_2}
C {lab_pin.sym} 240 1930 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 1900 0 0 {name=c3 W=7.27 L=7.27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 480 1870 0 0 {name=l197 lab=tap_3}
C {lab_pin.sym} 480 1930 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1900 0 0 {name=c4 W=7.27 L=7.27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 1870 0 0 {name=l199 lab=tap_4}
C {lab_pin.sym} 720 1930 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1900 0 0 {name=c5 W=7.27 L=7.27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 960 1870 0 0 {name=l201 lab=tap_5}
C {lab_pin.sym} 960 1930 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1900 0 0 {name=c6 W=7.27 L=7.27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 1870 0 0 {name=l203 lab=tap_6}
C {lab_pin.sym} 1200 1930 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1900 0 0 {name=c7 W=7.27 L=7.27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1440 1870 0 0 {name=l205 lab=tap_7}
C {lab_pin.sym} 1440 1930 0 0 {name=l206 lab=vss}
