* two nets over the body
.subckt small a b sub
X0 a b sub sky130_fd_pr__res_xhigh_po_0p69 l=60
Cw0 a b 1e-15
Cw1 a sub 2.5e-15
cw2 sub b 5e-16
.ends small
