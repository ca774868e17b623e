vref at 10% enable duty, three windows of 30 us in a period of 300 us
vdd vdd 0 {vdd}
xdut vdd 0 en vref vref

* ENABLE
* The op takes the dc value and the transient the pulse, which starts low: one
* source gives the enabled operating point and the disabled start.
ven en 0 dc {vdd} pulse(0 {vdd} 1u 1n 1n 30u 300u)

* RUNNING POINT AND ZERO-CURRENT STATE
.nodeset v(xdut.pbias)=0.57 v(xdut.nbias)=0.63 v(xdut.ncas)=0.92 v(xdut.x)=1.32
.nodeset v(xdut.g)=0.52 v(xdut.su)=0 v(vref)=0.40
.ic v(xdut.pbias)={vdd} v(xdut.nbias)=0 v(xdut.ncas)=0 v(xdut.x)=0
.ic v(xdut.g)=0 v(xdut.su)=0 v(vref)=0

.control
op
let value = v(vref)
set continuous = "$&value"
echo "vref_continuous = $continuous"

* The run ends with the third window, and the average spans the last two
* whole periods, from the end of the first window.
tran 0.1u 631u 0 0.1u
meas tran supply avg i(vdd) from=31u to=631u
let iavg_ua = -supply * 1e6

* SETTLE IN EACH WINDOW
* As in the start-up bench: the first sample after the last one outside the
* 1% band, or the window's end when the last sample there is outside.
let outside = abs(v(vref) - $continuous) gt 0.01 * abs($continuous)
set worst = 0
foreach window 0 1 2
  let edge = 1u + $window * 300u
  let finish = edge + 30u
  let open = (time ge edge) * (time le finish)
  let last_out = vecmax(time * outside * open)
  let after = (time gt last_out) * open
  let settled_at = vecmin(time * after + finish * (1 - after))
  if settled_at lt edge
    let settled_at = edge
  end
  let window_us = (settled_at - edge) * 1e6
  echo "window_{$window}_us = $&window_us"
  if window_us gt $worst
    set worst = "$&window_us"
  end
end
echo "settle_us = $worst"
echo "iavg_ua = $&iavg_ua"
.endc
.end
