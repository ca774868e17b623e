mim capacitance, 1 V ac at 1 MHz on the top plate, bottom plate at ground
vdd vdd 0 {vdd}

* MIM, TWO 24 UM UNITS
vtop top 0 dc 0 ac 1
xmim top 0 mim

* The source's current leaves its positive node, so it reads -j w C.
* Magic's extraction does not take the MIM layer as a shield between metal 4
* and metal 3, so the extracted array reads about 105 fF (4.5%) above the
* model's 2.333 pF.
.control
ac lin 1 1e6 1e6

let cap_pf = -imag(i(vtop)) / (2 * pi * 1e6) * 1e12
echo "cap_pf = $&cap_pf"
.endc
.end
