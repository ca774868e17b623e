vref start-up from the zero-current state, enable rising at 1 us
vdd vdd 0 {vdd}
* ibias, the converter's bias, is drawn from vdd through vibias, so that the
* supply counts its current and i(vibias) reads it
vibias vdd ibias 0
xdut vdd 0 en vref ibias vref

* ENABLE
* The op takes the dc value and the transient the pulse, which starts low: one
* source gives the enabled operating point and the disabled start.
ven en 0 dc {vdd} pulse(0 {vdd} 1u 1n 1n 1 2)

* RUNNING POINT AND ZERO-CURRENT STATE
.nodeset v(xdut.pbias)=0.57 v(xdut.nbias)=0.63 v(xdut.ncas)=0.92 v(xdut.x)=1.32
.nodeset v(xdut.su)=0
.ic v(xdut.pbias)={vdd} v(xdut.nbias)=0 v(xdut.ncas)=0 v(xdut.x)=0
.ic v(xdut.g)=0 v(xdut.su)=0 v(vref)=0

.control
op
let value = v(vref)
set continuous = "$&value"
echo "vref_continuous = $continuous"

* KLU runs the transient on the extracted netlist in less time than Sparse,
* with the same figures. In make models it stays set for the sections that
* follow in the corner's process, the resistor check at tt.
option klu
tran 0.1u 41u 0 0.1u

* SETTLE
* The figure is the first sample after the last one outside the 1% band, or
* the window's end when the last sample is outside, so an overshoot that
* leaves the band again is never read as settled.
let edge = 1u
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
