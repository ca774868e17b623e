cmp operating point, both inputs at the lowest tap
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 0

* REFERENCE AND TAP
* The ideal segments load vref as the converter's 10 MOhm ladder will.
.include $ROOT/build/vref/vref.spice
xref vdd 0 en vref bp vref
rseg_8 vref tap_7 1.25meg
rseg_7 tap_7 tap_6 1.25meg
rseg_6 tap_6 tap_5 1.25meg
rseg_5 tap_5 tap_4 1.25meg
rseg_4 tap_4 tap_3 1.25meg
rseg_3 tap_3 tap_2 1.25meg
rseg_2 tap_2 tap_1 1.25meg
rseg_1 tap_1 0 1.25meg

* TAIL BIAS
* The converter's diode, seven units of the tail's 1/4 pfet, fed by the reference's ibias
xdiode_1 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xdiode_2 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xdiode_3 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xdiode_4 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xdiode_5 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xdiode_6 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xdiode_7 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4

* COMPARATOR
vdiff vin tap_1 0
xdut vdd 0 vin tap_1 clk en bp q cmp

.nodeset v(xref.pbias)=0.57 v(xref.nbias)=0.63 v(xref.ncas)=0.92 v(xref.x)=1.32
.nodeset v(xref.su)=0

.control
op
let headroom_v = min(v(xdut.tail) - v(xdut.pa), v(xdut.tail) - v(xdut.pb))
let tap_v = v(tap_1)
let tail_v = v(xdut.tail)
let pa_v = v(xdut.pa)
echo "headroom_v = $&headroom_v"
echo "tap_v = $&tap_v"
echo "tail_v = $&tail_v"
echo "pa_v = $&pa_v"

* Small-signal gain of the preamplifier from a 2 mV step about the tap
dc vdiff -1m 1m 2m
let swing = (v(xdut.pb) - v(xdut.pa))
let gain = (swing[1] - swing[0]) / 2m
echo "gain = $&gain"
.endc
.end
