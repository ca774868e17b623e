bias_n, bias_p and bias_nmos mirror ratios, 1 uA in, output drains held at the input voltage
vdd vdd 0 {vdd}

* NFET MIRROR
iref_n vdd feed_n 1u
vsense_n feed_n in_n 0
xbias_n in_n out_n 0 0 bias_n
ehold_n out_n 0 in_n 0 1

* PFET MIRROR
iref_p feed_p 0 1u
vsense_p in_p feed_p 0
xbias_p in_p out_p1 out_p2 vdd vdd bias_p
ehold_p1 out_p1 0 in_p 0 1
ehold_p2 out_p2 0 in_p 0 1

* BIAS_NMOS
* The cascodes are on as switches, with both ends of mc1 held at the input's
* drain voltage. The wiring's drops still pass a few nA through mc1, so m1's
* current is the sum of both holding sources. m1's source s1 is grounded.
iref_b vdd feed_b 1u
vsense_b feed_b nbias_b 0
vcas_b ncas_b 0 {vdd}
xbias_nmos d2_b nbias_b 0 d1_b 0 vref_b su_b pbias_b ncas_b 0 bias_nmos
ehold_m1 d1_b 0 d2_b 0 1
ehold_mc1 pbias_b 0 d2_b 0 1
ehold_m6 vref_b 0 d2_b 0 1
ehold_ms1 su_b 0 d2_b 0 1

.control
op

let ratio_n = abs(i(ehold_n)) / abs(i(vsense_n))
let ratio_p1 = abs(i(ehold_p1)) / abs(i(vsense_p))
let ratio_p2 = abs(i(ehold_p2)) / abs(i(vsense_p))

let error_n = abs(ratio_n / 4 - 1) * 100
let error_p1 = abs(ratio_p1 / 2 - 1) * 100
let error_p2 = abs(ratio_p2 / 2 - 1) * 100

let ratio_m1 = abs(i(ehold_m1) + i(ehold_mc1)) / abs(i(vsense_b))
let ratio_m6 = abs(i(ehold_m6)) / abs(i(vsense_b))
let ratio_ms1 = abs(i(ehold_ms1)) / abs(i(vsense_b))
let mc1_na = i(ehold_mc1) * 1e9
let error_m1 = abs(ratio_m1 / 8 - 1) * 100
let error_m6 = abs(ratio_m6 - 1) * 100
let error_ms1 = abs(ratio_ms1 / 2 - 1) * 100

echo "ratio_error_pct = $&error_n"
echo "ratio_error_pct = $&error_p1"
echo "ratio_error_pct = $&error_p2"
echo "ratio_error_pct = $&error_m1"
echo "ratio_error_pct = $&error_m6"
echo "ratio_error_pct = $&error_ms1"
echo "ratio_n = $&ratio_n"
echo "ratio_p1 = $&ratio_p1"
echo "ratio_p2 = $&ratio_p2"
echo "ratio_m1 = $&ratio_m1"
echo "ratio_m6 = $&ratio_m6"
echo "ratio_ms1 = $&ratio_ms1"
echo "mc1_na = $&mc1_na"
.endc
.end
