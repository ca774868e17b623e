rdiv, resarray_1 and divider ratios, 1 uA through each resistor, far ends and body at ground
vdd vdd 0 {vdd}

* RDIV, R1 7 SEGMENTS AND R2 4
i1_rdiv 0 r1_rdiv 1u
i2_rdiv 0 r2_rdiv 1u
xrdiv r1_rdiv 0 r2_rdiv 0 0 rdiv

* RESARRAY_1, R1 2 SEGMENTS AND R2 3
i1_array 0 r1_array 1u
i2_array 0 r2_array 1u
xresarray_1 r1_array 0 r2_array 0 0 resarray_1

* DIVIDER, R1 59 SEGMENTS AND R2 40
i1_divider 0 r1_divider 1u
i2_divider 0 r2_divider 1u
xdivider r1_divider 0 r2_divider 0 0 divider

.control
op

let ratio_rdiv = v(r1_rdiv) / v(r2_rdiv)
let ratio_array = v(r1_array) / v(r2_array)
let error_rdiv = abs(ratio_rdiv / (7 / 4) - 1) * 100
let error_array = abs(ratio_array / (2 / 3) - 1) * 100
let ratio_divider = v(r1_divider) / v(r2_divider)
let error_divider = abs(ratio_divider / (59 / 40) - 1) * 100

echo "ratio_error_pct = $&error_rdiv"
echo "ratio_error_pct = $&error_array"
echo "ratio_error_pct = $&error_divider"
echo "ratio_rdiv = $&ratio_rdiv"
echo "ratio_array = $&ratio_array"
echo "ratio_divider = $&ratio_divider"
let r1_rdiv_ohm = v(r1_rdiv) / 1u
echo "r1_rdiv_ohm = $&r1_rdiv_ohm"
.endc
.end
