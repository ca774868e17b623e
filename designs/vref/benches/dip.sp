vref through a supply dip with en held high, cleared by en low after the return
* The supply falls to vdip in 1 us from 1 us, stays there for 5 us and is
* back at 8 us.
vdd vdd 0 pwl(0 {vdd} 1u {vdd} 2u {vdip} 7u {vdip} 8u {vdd})
xdut vdd 0 en vref bp vref

* ENABLE
* A kit buffer on the same supply, its input tied to vdd through the dip, so
* that en dips with the supply and stays high. 1 us after the supply's
* return en falls for off_ns, the behavioural model's OFF_NS, and rises at
* 9.001 us + off_ns, the edge of the figure.
.param off_ns = 100
.param rise = {9.001e-6 + off_ns * 1e-9}
.csparam rise = {rise}
vclear clear 0 pwl(0 1 9u 1 9.001u 0 {rise} 0 {rise + 1e-9} 1)
bclear a 0 v = v(vdd) * v(clear)
xen a 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* CONVERTER'S BIAS
* The converter's diode, seven units of its comparators' 1/4 pfet
xdiode_1 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xdiode_2 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xdiode_3 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xdiode_4 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xdiode_5 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xdiode_6 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xdiode_7 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4

* RUNNING POINT
.nodeset v(xdut.pbias)=0.57 v(xdut.nbias)=0.63 v(xdut.ncas)=0.92 v(xdut.x)=1.32
.nodeset v(xdut.su)=0

.control
op
let value = v(vref)
set continuous = "$&value"
echo "vref_continuous = $continuous"

* KLU runs the transient on the extracted netlist in about 40% of Sparse's
* time, with the same figure.
option klu
tran 0.1u 29.2u 0 0.1u

* SETTLE
* From the rise of en, with the start-up bench's lines after the edge: the
* first sample after the last one outside 1% of VREF before the dip, or the
* window's end when the last sample is outside.
let edge = rise
let finish = vecmax(time)
let outside = abs(v(vref) - $continuous) gt 0.01 * abs($continuous)
let late = time ge edge
let last_out = vecmax(time * outside * late)
let after = time gt last_out
let settled_at = vecmin(time * after + finish * (1 - after))
if settled_at lt edge
  let settled_at = edge
end
let settle_us = (settled_at - edge) * 1e6
echo "settle_us = $&settle_us"
.endc
.end
