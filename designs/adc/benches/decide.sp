cmp decision time and kick at the lowest tap, half an LSB either side
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 pulse(0 {vdd} 50n 100p 100p 50n 2.5u)

* TAP
* tap.tcl sets tap to tap 1 of the reference under the ladder, which is also
* the LSB (VREF/8). vtap is fed from an ideal copy through one segment's
* 1.25 MOhm, with the tap capacitor on it, and vpin carries the pin's current.
.param tap = 0.05
.param ctap = 110f
.param sign = 1
videal ideal 0 {tap}
rfeed ideal vtap 1.25meg
ctap vtap 0 {ctap}
vpin vtap vtap_pin 0

* INPUT
* The first edge at 50 ns decides the other way, so that q swings at the
* second edge at 2.55 us. vin steps at 150 ns, and the tap settles from the
* step's coupling (1.25 MOhm times about 0.2 pF) long before the second edge.
vdiff vin ideal pwl(0 {-sign * tap / 2} 150n {-sign * tap / 2} 151n {sign * tap / 2})

* TAIL BIAS
ibias bp 0 0.7u
xdiode_1 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xdiode_2 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xdiode_3 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xdiode_4 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xdiode_5 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xdiode_6 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xdiode_7 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4

* COMPARATOR
xdut vdd 0 vin vtap_pin clk en bp q cmp

* TOLERANCE
* The default reltol reads the decision up to 10% short. From 1e-4 down the
* figures stay within 1%.
.options reltol=1e-5

.control
let decide = vector(2)
let kick = vector(2)
let charge = vector(2)
let swing = vector(2)
let step = vector(2)
let run = 0
while run lt 2
  if run eq 1
    alterparam sign = -1
    reset
  end
  tran 1n 3.6u 0 20n

  * DECISION TIME
  * From clk at half swing to q at half of its swing, at the second edge
  meas tran edge when v(clk) = 0.9 rise = 2
  meas tran valid when v(q) = 0.9 cross = 1 td = 2.5u
  let decide[run] = (valid - edge) * 1e9

  * KICK
  * From 1 ns before the second edge to the end of the run, which holds the
  * decision and the reset at the falling edge, against the first point of
  * that window. The charge is what has left the pin since then, the integral
  * of its current, which equals C_tap times the disturbance plus the charge
  * that went out through the segment.
  let start = edge - 1n
  let late = time ge start
  let index = vector(length(time))
  let first = vecmax(index * (1 - late)) + 1
  let base = v(vtap)[first]
  let kick[run] = vecmax(abs(v(vtap) - base) * late) * 1e3
  let pin = -integ(i(vpin))
  let charge[run] = vecmax(abs(pin - pin[first]) * late) * 1e15
  let pb_base = v(xdut.pb)[first]
  let swing[run] = vecmax(abs(v(xdut.pb) - pb_base) * late) * 1e3

  * INPUT STEP
  * The tap's disturbance from the step of vin by one LSB, before the edge
  let stepping = (time gt 150n) * (time lt 2.5u)
  let step[run] = vecmax(abs(v(vtap) - v(ideal)) * stepping) * 1e3
  let run = run + 1
end

* RESULT
* Both signs, each named by the input's sign, and the worse of the two
let decide_rise_ns = decide[0]
let decide_fall_ns = decide[1]
let decide_ns = vecmax(decide)
let kick_mv = vecmax(kick)
let kick_fc = vecmax(charge)
let swing_pb_mv = vecmax(swing)
let step_mv = vecmax(step)
echo "decide_rise_ns = $&decide_rise_ns"
echo "decide_fall_ns = $&decide_fall_ns"
echo "decide_ns = $&decide_ns"
echo "kick_mv = $&kick_mv"
echo "kick_fc = $&kick_fc"
echo "swing_pb_mv = $&swing_pb_mv"
echo "step_mv = $&step_mv"
let tap_mv = v(ideal)[0] * 1e3
echo "tap_mv = $&tap_mv"
.endc
.end
