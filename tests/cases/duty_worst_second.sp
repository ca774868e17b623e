synthetic duty run whose second window is the worst, through the duty lines
* Design-review case 14. Windows start at 1, 301 and 601 us. VREF reaches its
* 0.4 V in 3 us in the first and third; in the second it overshoots 10% and
* falls back linearly to 0.4 V 20 us after the edge. It crosses 0.404 V, the
* band's edge, 3 + 17 x 0.036/0.04 = 18.3 us after the edge, so settle_us must
* be the second window's 18.3 us. rsupply draws 1.8 uA, the average. The lines from .control on are duty.sp's. Needs no models.
vdd vdd 0 1.8
rsupply vdd 0 1meg
ven en 0 dc 1.8 pwl(0 0 1u 0 1.001u 1.8 31.001u 1.8 31.002u 0
+ 301u 0 301.001u 1.8 331.001u 1.8 331.002u 0 601u 0 601.001u 1.8 631.001u 1.8)
bpace pace 0 v = v(en) / 1.8 * sin(6.283185307 * 2.5e6 * time)
cpace pace 0 1p
vsynthetic vref 0 dc 0.4 pwl(0 0 1u 0 4u 0.4 31u 0.4 31.5u 0 301u 0 304u 0.44 321u 0.4 331u 0.4 331.5u 0 601u 0 604u 0.4 631u 0.4)
rload vref 0 1meg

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
