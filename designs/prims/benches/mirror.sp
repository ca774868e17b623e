bias_n mirror ratio, 1 uA in, output drain held at the input voltage
vdd vdd 0 {vdd}
iref vdd feed 1u
vsense feed in 0
xdut in out1 0 0 bias_n
ehold out1 0 in 0 1

.control
op
let ratio = abs(i(ehold)) / abs(i(vsense))
let ratio_error_pct = abs(ratio / 4 - 1) * 100
echo "ratio_error_pct = $&ratio_error_pct"
echo "ratio = $&ratio"
.endc
.end
