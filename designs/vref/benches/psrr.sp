vref supply rejection, 1 V ac on the supply
vdd vdd 0 {vdd} ac 1
ven en 0 {vdd}
* ibias, the converter's bias, is drawn from vdd through vibias, so that the
* supply counts its current and i(vibias) reads it
vibias vdd ibias 0
xdut vdd 0 en vref ibias vref

.nodeset v(xdut.pbias)=0.57 v(xdut.nbias)=0.63 v(xdut.ncas)=0.92 v(xdut.x)=1.32
.nodeset v(xdut.su)=0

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
