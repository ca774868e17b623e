.subckt bare a b
X0 a b b sky130_fd_pr__res_xhigh_po_0p69 l=60
.ends bare
