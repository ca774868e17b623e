ladder settling from zero behind the reference, enable rising at 1 us
vdd vdd 0 {vdd}
vibias vdd ibias 0
xref vdd 0 en vref ibias vref
xdut vref 0 tap_1 tap_2 tap_3 tap_4 tap_5 tap_6 tap_7 ladder

* ENABLE
* The op takes the dc value and the transient the pulse, as in the
* reference's start-up bench.
ven en 0 dc {vdd} pulse(0 {vdd} 1u 1n 1n 1 2)

* STEP
* A second ladder from an ideal step at the same edge, for the comparison
* with 15 R_seg (C_tap + C_body)
.param step = 0.4
vstep top 0 dc {step} pulse(0 {step} 1u 1n 1n 1 2)
xstep top 0 step_1 step_2 step_3 step_4 step_5 step_6 step_7 ladder

* RUNNING POINT AND ZERO-CURRENT STATE
.nodeset v(xref.pbias)=0.57 v(xref.nbias)=0.63 v(xref.ncas)=0.92 v(xref.x)=1.32
.nodeset v(xref.su)=0
.ic v(xref.pbias)={vdd} v(xref.nbias)=0 v(xref.ncas)=0 v(xref.x)=0
.ic v(xref.g)=0 v(xref.su)=0 v(vref)=0

.control
op
let vref_final = v(vref)
let step_final = v(top)
let r_seg_mohm = v(top) / (-i(vstep)) / 8 / 1e6
echo "vref_final = $&vref_final"
echo "r_seg_mohm = $&r_seg_mohm"
let tap_final = vector(7)
let step_tap_final = vector(7)
let tap_final[0] = v(tap_1)
let tap_final[1] = v(tap_2)
let tap_final[2] = v(tap_3)
let tap_final[3] = v(tap_4)
let tap_final[4] = v(tap_5)
let tap_final[5] = v(tap_6)
let tap_final[6] = v(tap_7)
let step_tap_final[0] = v(step_1)
let step_tap_final[1] = v(step_2)
let step_tap_final[2] = v(step_3)
let step_tap_final[3] = v(step_4)
let step_tap_final[4] = v(step_5)
let step_tap_final[5] = v(step_6)
let step_tap_final[6] = v(step_7)

tran 0.1u 25u 0 0.1u

* SETTLE
* Half an LSB is VREF/16 of the final point. A sample is out while any tap
* lies outside it; the figure is the first sample after the last one out,
* from the edge, or the window's end when the last sample is out.
let edge = 1u
let finish = vecmax(time)
let late = time ge edge
let band = op1.vref_final / 16
let outside = abs(v(tap_1) - op1.tap_final[0]) gt band
let outside = outside + (abs(v(tap_2) - op1.tap_final[1]) gt band)
let outside = outside + (abs(v(tap_3) - op1.tap_final[2]) gt band)
let outside = outside + (abs(v(tap_4) - op1.tap_final[3]) gt band)
let outside = outside + (abs(v(tap_5) - op1.tap_final[4]) gt band)
let outside = outside + (abs(v(tap_6) - op1.tap_final[5]) gt band)
let outside = outside + (abs(v(tap_7) - op1.tap_final[6]) gt band)
let outside = outside gt 0
let last_out = vecmax(time * outside * late)
let after = time gt last_out
let settled_at = vecmin(time * after + finish * (1 - after))
if settled_at lt edge
  let settled_at = edge
end
let settle_us = (settled_at - edge) * 1e6
echo "settle_us = $&settle_us"

let band = op1.step_final / 16
let outside = abs(v(step_1) - op1.step_tap_final[0]) gt band
let outside = outside + (abs(v(step_2) - op1.step_tap_final[1]) gt band)
let outside = outside + (abs(v(step_3) - op1.step_tap_final[2]) gt band)
let outside = outside + (abs(v(step_4) - op1.step_tap_final[3]) gt band)
let outside = outside + (abs(v(step_5) - op1.step_tap_final[4]) gt band)
let outside = outside + (abs(v(step_6) - op1.step_tap_final[5]) gt band)
let outside = outside + (abs(v(step_7) - op1.step_tap_final[6]) gt band)
let outside = outside gt 0
let last_out = vecmax(time * outside * late)
let after = time gt last_out
let settled_at = vecmin(time * after + finish * (1 - after))
if settled_at lt edge
  let settled_at = edge
end
let step_us = (settled_at - edge) * 1e6
echo "step_us = $&step_us"

* The reference's own 1% settling in the same run
let outside = abs(v(vref) - op1.vref_final) gt 0.01 * abs(op1.vref_final)
let last_out = vecmax(time * outside * late)
let after = time gt last_out
let settled_at = vecmin(time * after + finish * (1 - after))
if settled_at lt edge
  let settled_at = edge
end
let vref_us = (settled_at - edge) * 1e6
echo "vref_us = $&vref_us"
.endc
.end
