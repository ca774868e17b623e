cmp input offset at the lowest tap, bisection on clocked decisions
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 pulse(0 {vdd} 270n 100p 100p 20n 300n)

* TAP
* tap.tcl sets tap to tap 1 of this sample's reference under the ladder. Both
* inputs follow it, so the offset is taken against the tap itself.
.param tap = 0.05
vtap vtap 0 {tap}
vdiff vin vtap 0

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
xdut vdd 0 vin vtap clk en bp q cmp

* TOLERANCE
* At the default reltol the thresholds move by several mV with the time step,
* because the preamplifier's settling is integrated too coarsely. At 1e-5 they
* agree with 1e-6 within one bracket.
.options reltol=1e-5

.control
* CLOCKED DECISIONS
* One transient on a 300 ns clock, stopped 30 ns after each edge to read q
* and to set vdiff for the next edge. The preamplifier settles to about 3e-4
* of a step in the 270 ns between.
stop when time > 300n
tran 10n 14u 0 50n
let tap_mv = v(vtap)[0] * 1e3
let tests = 11
let stop_at = 300n
let result = vector(2)

* SEARCHES
* The SR latch loads la and lb differently in its two states, so the
* threshold depends on the decision before. One search holds q high before
* every test and the other holds it low, and the offset is the middle of
* the two thresholds. A test that would follow the other state is preceded
* by a decision at 48 mV, outside the range, which sets q.
let search = 0
while search lt 2
  let wanted = 1 - search
  let low = -32m
  let high = 32m
  let test = 0
  while test lt tests
    if (v(q)[length(v(q)) - 1] gt 0.9) ne wanted
      let prime = (2 * wanted - 1) * 48m
      let stop_at = stop_at + 300n
      set prime = "$&prime"
      set stop_at = "$&stop_at"
      delete all
      stop when time > $stop_at
      alter vdiff dc = $prime
      resume
    end
    let middle = (low + high) / 2
    let stop_at = stop_at + 300n
    set middle = "$&middle"
    set stop_at = "$&stop_at"
    delete all
    stop when time > $stop_at
    alter vdiff dc = $middle
    resume
    if v(q)[length(v(q)) - 1] gt 0.9
      let high = middle
    else
      let low = middle
    end
    let test = test + 1
  end
  let result[search] = (low + high) / 2
  let search = search + 1
end

* RESULT
* 11 halvings of 64 mV leave a bracket of 31 uV. A threshold at either end of
* the range was not found, and the run prints no offset.
let after_high = result[0] * 1e3
let after_low = result[1] * 1e3
if abs(after_high) lt 31.9 & abs(after_low) lt 31.9
  let offset_mv = (after_high + after_low) / 2
  let hysteresis_mv = after_low - after_high
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "tap_mv = $&tap_mv"
else
  echo "offset: a threshold lies at the end of the 64 mV range"
end
.endc
.end
