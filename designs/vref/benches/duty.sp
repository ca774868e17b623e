vref at 10% enable duty, three windows of 30 us in a period of 300 us
vdd vdd 0 {vdd}
* ibias, the converter's bias, is drawn from vdd through vibias, so that the
* supply counts its current and i(vibias) reads it
vibias vdd ibias 0
xdut vdd 0 en vref ibias vref

* ENABLE
* The op takes the dc value and the transient the waveform, which starts low:
* one source gives the enabled operating point and the disabled start. The
* three windows are written out, 1 ns edges and 30 us high every 300 us, as
* ngspice steps over the rising edge of a periodic pulse after its first
* period once the step is long.
ven en 0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd} 31.001u {vdd} 31.002u 0
+ 301u 0 301.001u {vdd} 331.001u {vdd} 331.002u 0 601u 0 601.001u {vdd} 631.001u {vdd})

* RUNNING POINT AND ZERO-CURRENT STATE
.nodeset v(xdut.pbias)=0.57 v(xdut.nbias)=0.63 v(xdut.ncas)=0.92 v(xdut.x)=1.32
.nodeset v(xdut.su)=0
.ic v(xdut.pbias)={vdd} v(xdut.nbias)=0 v(xdut.ncas)=0 v(xdut.x)=0
.ic v(xdut.g)=0 v(xdut.su)=0 v(vref)=0

* STEP PACER
* A 2.5 MHz sine that only the enable lets through, on a node of its own: it
* holds ngspice's step near 0.07 us through each on-window, and lets it grow
* in the off-windows.
bpace pace 0 v = v(en) / {vdd} * sin(6.283185307 * 2.5e6 * time)
cpace pace 0 1p

.control
op
let value = v(vref)
set continuous = "$&value"
echo "vref_continuous = $continuous"

* The run ends with the third window, and the average spans the last two
* whole periods, from the end of the first window. The step is free up to
* 10 us; the pacer keeps it short in the windows. KLU runs the transient on
* the extracted netlist in about a third of Sparse's time, with the same
* figures, so it is selected here and the op stays on Sparse.
option klu
tran 0.1u 631u 0 10u
meas tran supply avg i(vdd) from=31u to=631u
let iavg_ua = -supply * 1e6

* SETTLE IN EACH WINDOW
* As in the start-up bench: the first sample after the last one outside the
* 1% band, or the window's end when the last sample there is outside. A
* window with a step longer than 0.1 us is read as never settled.
let outside = abs(v(vref) - $continuous) gt 0.01 * abs($continuous)
let top = length(time) - 1
let starts = time[0,top - 1]
let steps = time[1,top] - starts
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
  let step_us = vecmax(steps * (starts ge edge) * (starts lt finish)) * 1e6
  if step_us gt 0.1
    let settled_at = finish
  end
  let window_us = (settled_at - edge) * 1e6
  echo "window_{$window}_step_us = $&step_us"
  echo "window_{$window}_us = $&window_us"
  if window_us gt $worst
    set worst = "$&window_us"
  end
end
echo "settle_us = $worst"
echo "iavg_ua = $&iavg_ua"
.endc
.end
