* A threshold coefficient that is no number
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = three ;  Nmos VT
