* two MIM devices between x and g
.subckt vref vdd vss en vref
X0 x g sky130_fd_pr__cap_mim_m3_1 l=13.5 w=13.5
X1 g x sky130_fd_pr__cap_mim_m3_1 l=13.5 w=13.5
.ends vref
