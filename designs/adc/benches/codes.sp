encoder codes of the eight clean thermometer patterns, one a clock period
vdd vdd 0 {vdd}

* CLOCK AND ENABLE
* clk rises at 50 ns in every 100 ns period. en is up at 10 ns, so the
* synchronised enable rises after the edge at 150 ns and gclk first rises
* at 250 ns.
vclk clk 0 pulse(0 {vdd} 49.9n 0.2n 0.2n 49.8n 100n)
ven en 0 pwl(0 0 10n 0 10.2n {vdd})

* PATTERNS
* Comparator k rises at 210 + 100 k ns, 10 ns after a falling edge of gclk,
* so the pattern of code k stands from 210 + 100 k ns and is registered at
* the falling edge at 300 + 100 k ns.
vq1 q_1 0 pwl(0 0 310n 0 310.2n {vdd})
vq2 q_2 0 pwl(0 0 410n 0 410.2n {vdd})
vq3 q_3 0 pwl(0 0 510n 0 510.2n {vdd})
vq4 q_4 0 pwl(0 0 610n 0 610.2n {vdd})
vq5 q_5 0 pwl(0 0 710n 0 710.2n {vdd})
vq6 q_6 0 pwl(0 0 810n 0 810.2n {vdd})
vq7 q_7 0 pwl(0 0 910n 0 910.2n {vdd})

xdut vdd 0 clk en q_1 q_2 q_3 q_4 q_5 q_6 q_7 gclk en_sync d_0 d_1 d_2 encoder
cgclk gclk 0 50f

.control
tran 0.5n 1050n

* CODES
* d is read 40 ns after each falling edge, at 340 + 100 k ns for code k.
let wrong = 0
let code = 0
while code le 7
  let when = (340 + 100 * code) * 1e-9
  meas tran bit_0 find v(d_0) at=$&when
  meas tran bit_1 find v(d_1) at=$&when
  meas tran bit_2 find v(d_2) at=$&when
  let read = (bit_0 gt 0.9) + 2 * (bit_1 gt 0.9) + 4 * (bit_2 gt 0.9)
  echo "code_$&code = $&read"
  if read ne code
    let wrong = wrong + 1
  end
  let code = code + 1
end
echo "wrong_codes = $&wrong"
.endc
.end
