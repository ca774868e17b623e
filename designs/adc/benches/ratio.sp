ladder tap ratios against k/8, top held at 0.4 V
vtop top 0 0.4
xdut top 0 tap_1 tap_2 tap_3 tap_4 tap_5 tap_6 tap_7 ladder

.control
op
let top = v(top)
let error = vector(7)
let error[0] = (v(tap_1) / top - 1 / 8) * 8
let error[1] = (v(tap_2) / top - 2 / 8) * 8
let error[2] = (v(tap_3) / top - 3 / 8) * 8
let error[3] = (v(tap_4) / top - 4 / 8) * 8
let error[4] = (v(tap_5) / top - 5 / 8) * 8
let error[5] = (v(tap_6) / top - 6 / 8) * 8
let error[6] = (v(tap_7) / top - 7 / 8) * 8
let ratio_lsb = vecmax(abs(error))
echo "ratio_lsb = $&ratio_lsb"
let worst_tap = 0
let index = 0
while index lt 7
  if abs(error[index]) ge ratio_lsb
    let worst_tap = index + 1
  end
  let index = index + 1
end
echo "worst_tap = $&worst_tap"
let ladder_mohm = top / (-i(vtop)) / 1e6
echo "ladder_mohm = $&ladder_mohm"
.endc
.end
