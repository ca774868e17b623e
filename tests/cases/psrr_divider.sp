synthetic reference that is a filtered half of the supply, through the psrr lines
* 100 kOhm from vdd to vref, 100 kOhm and 1 nF from vref to ground, 9 uA of
* supply. Hand: vref/vdd = 0.5 / (1 + j f/fp), fp = 1/(2 pi 50k 1n) = 3.183 kHz,
* so the rejection is 6.02 + 10 log(1 + (f/fp)^2): 6.02 dB at 100 Hz and
* 75.96 dB at 10 MHz. The lines from the comment on are psrr.sp's. Needs no models.
vdd vdd 0 1.8 ac 1
rupper vdd vref 100k
rlower vref 0 100k
cfilter vref 0 1n

* A loop that carries no current passes supply ripple to nothing, so without
* the supply current of a running loop the rejection is printed as 0 dB.
.control
option klu
op
let supply_ua = -i(vdd) * 1e6
echo "supply_ua = $&supply_ua"
set supply_ua = "$&supply_ua"

* One point a decade from 100 Hz, so the first and last points are the two figures.
ac dec 1 100 10meg
let rejection = -db(v(vref))
if $supply_ua lt 1
  let rejection = rejection * 0
end
let last = length(frequency) - 1
let low_hz = real(frequency[0])
let high_hz = real(frequency[last])
let psrr_100hz_db = rejection[0]
let psrr_10meg_db = rejection[last]
echo "low_hz = $&low_hz"
echo "high_hz = $&high_hz"
echo "psrr_100hz_db = $&psrr_100hz_db"
echo "psrr_10meg_db = $&psrr_10meg_db"
.endc
.end
