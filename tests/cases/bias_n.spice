* aegra::mirror -dev nfet_01v8 -w 4 -l 2 -ratio {1 4} -dummies 1 -name bias_n
.subckt bias_n in out1 s b
XM1 b b b b sky130_fd_pr__nfet_01v8 w=4 l=2
XM2 out1 in s b sky130_fd_pr__nfet_01v8 w=4 l=2
XM3 out1 in s b sky130_fd_pr__nfet_01v8 w=4 l=2
XM4 in in s b sky130_fd_pr__nfet_01v8 w=4 l=2
XM5 out1 in s b sky130_fd_pr__nfet_01v8 w=4 l=2
XM6 out1 in s b sky130_fd_pr__nfet_01v8 w=4 l=2
XM7 b b b b sky130_fd_pr__nfet_01v8 w=4 l=2
.ends bias_n
