off bench on the reference without its su pull-down
* Design-review case 12. tests/vref_benches.test writes vref_no_pulldown.spice
* beside this deck: build/vref/vref.spice less the device that ties su to vss
* while en is low. The first pulse, 0.2 us, then leaves su high, and ms3 pulls
* pbias against its clamp for as long as en stays low, so idd_off_na must read
* microamps where the whole cell reads under a nanoamp. The lines
* from the supply on are off.sp's, unchanged; the test supplies the models.
.include vref_no_pulldown.spice

vdd vdd 0 {vdd}
* ibias, the converter's bias, is drawn from vdd through vibias, so that the
* supply counts its current and i(vibias) reads it
vibias vdd ibias 0
xdut vdd 0 en vref ibias vref

* ENABLE
* Low for the op. The transient gives pulses of 0.2, 0.5 and 1 us, shorter
* than the fastest start-up, each followed by 10 us low: a start-up node left
* high keeps pulling the clamped bias line and draws current from then on.
* The fourth window follows 30 us on, longer than the slowest start-up, so the
* cell is disabled from its settled state.
ven en 0 dc 0 pwl(0 0 1u 0 1.001u {vdd} 1.2u {vdd} 1.201u 0
+ 11u 0 11.001u {vdd} 11.5u {vdd} 11.501u 0
+ 21u 0 21.001u {vdd} 22u {vdd} 22.001u 0
+ 31u 0 31.001u {vdd} 61u {vdd} 61.001u 0)

* ZERO-CURRENT STATE
.ic v(xdut.pbias)={vdd} v(xdut.nbias)=0 v(xdut.ncas)=0 v(xdut.x)=0
.ic v(xdut.g)=0 v(xdut.su)=0 v(vref)=0

* Trapezoidal integration rings in the supply current once every gate is
* clamped, so the transient uses Gear.
.option method=gear

.control
op
let settled_na = -i(vdd) * 1e9
echo "settled_na = $&settled_na"
set worst = "$&settled_na"

tran 0.01u 71u 0 0.1u
meas tran supply_1 avg i(vdd) from=9u to=10.9u
meas tran supply_2 avg i(vdd) from=19u to=20.9u
meas tran supply_3 avg i(vdd) from=29u to=30.9u
meas tran supply_4 avg i(vdd) from=69u to=70.9u
foreach pulse 1 2 3 4
  let current_na = -supply_{$pulse} * 1e9
  echo "pulse_{$pulse}_na = $&current_na"
  if current_na gt $worst
    set worst = "$&current_na"
  end
end
echo "idd_off_na = $worst"
.endc
.end
