* vref, extracted by Magic
.subckt vref vdd vss en vref
X0 x g sky130_fd_pr__cap_mim_m3_1 l=13.5 w=13.5
X1 vref vss sky130_fd_pr__cap_mim_m3_1 l=24 w=24
X2 vref vss sky130_fd_pr__cap_mim_m3_1 l=24 w=24
X3 x g vss sky130_fd_pr__res_xhigh_po_0p69 l=60
C0 x g 1.2e-14
.ends vref
