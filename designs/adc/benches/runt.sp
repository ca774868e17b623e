encoder clock gate with en falling and rising during high phases of clk
vdd vdd 0 {vdd}

* CLOCK
* 10 MHz, high for 50 ns from 50 ns in every period
vclk clk 0 pulse(0 {vdd} 49.9n 0.2n 0.2n 49.8n 100n)

* ENABLE
* Up at 10 ns with clk low, down at 470 ns within the high phase from
* 450 ns, and up again at 570 ns within the high phase from 550 ns. The
* synchroniser passes the rise on at 750 ns, again with clk high.
ven en 0 pwl(0 0 10n 0 10.2n {vdd} 470n {vdd} 470.2n 0 570n 0 570.2n {vdd})

* COMPARATORS
* Held at code 3
vq1 q_1 0 {vdd}
vq2 q_2 0 {vdd}
vq3 q_3 0 {vdd}
vq4 q_4 0 0
vq5 q_5 0 0
vq6 q_6 0 0
vq7 q_7 0 0

xdut vdd 0 clk en q_1 q_2 q_3 q_4 q_5 q_6 q_7 gclk en_sync d_0 d_1 d_2 encoder

* The gated clock drives the clock gates of seven comparators and the
* converter's wiring.
cgclk gclk 0 50f

.control
tran 0.5n 950n

* PULSES
* Each rising crossing of half the supply on gclk and the falling crossing
* after it; gclk starts low, so fall k ends pulse k. A pulse still high at
* the end is not counted.
let half = 0.9
let high = v(gclk) gt half
let last = length(high) - 1
let step_up = high[1,last] gt high[0,last - 1]
let rises = mean(step_up) * length(step_up)
let step_down = high[1,last] lt high[0,last - 1]
let falls = mean(step_down) * length(step_down)
echo "pulses = $&falls"
let shortest = 1
let pulse = 1
while pulse le falls
  meas tran rise_at when v(gclk)=0.9 rise=$&pulse
  meas tran fall_at when v(gclk)=0.9 fall=$&pulse
  let width = fall_at - rise_at
  if width lt shortest
    let shortest = width
  end
  let pulse = pulse + 1
end
* A gated clock that never pulses is the worst case, not a pass.
if falls lt 1
  let shortest = 0
end
let runt_ns = shortest * 1e9
echo "runt_ns = $&runt_ns"
.endc
.end
