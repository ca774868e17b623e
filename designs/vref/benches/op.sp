vref operating point, enabled, at the running point
vdd vdd 0 {vdd}
* The start-up bench's enable source: the dc analyses read its dc value, and
* the binned-set check runs the three benches on one circuit.
ven en 0 dc {vdd} pulse(0 {vdd} 1u 1n 1n 1 2)
* ibias, the converter's bias, is drawn from vdd through vibias, so that the
* supply counts its current and i(vibias) reads it
vibias vdd ibias 0
xdut vdd 0 en vref ibias vref

.nodeset v(xdut.pbias)=0.57 v(xdut.nbias)=0.63 v(xdut.ncas)=0.92 v(xdut.x)=1.32
.nodeset v(xdut.su)=0

* REPLICA UNITS
* Two m3 units and one m5 unit copy the bias from their own supply through
* buffers, so that they neither load the cell nor add to its supply current.
vreplica replica 0 {vdd}
egate_replica gate_replica 0 xdut.pbias 0 1
ediode_replica diode_replica 0 xdut.pbias 0 1
edrain_replica drain_replica 0 xdut.x 0 1
xbias_replica_1 diode_replica gate_replica replica replica sky130_fd_pr__pfet_01v8 w=4 l=16
xbias_replica_2 diode_replica gate_replica replica replica sky130_fd_pr__pfet_01v8 w=4 l=16
xm5_replica drain_replica gate_replica replica replica sky130_fd_pr__pfet_01v8 w=4 l=16

.control
op

let idd_ua = -i(vdd) * 1e6
let headroom_v = v(vdd) - v(xdut.x)
let ib_ua = (@m.xbias_replica_1.msky130_fd_pr__pfet_01v8[id] + @m.xbias_replica_2.msky130_fd_pr__pfet_01v8[id]) * 1e6
let m5_margin_v = headroom_v - abs(@m.xm5_replica.msky130_fd_pr__pfet_01v8[vdsat])
let ibias_ua = i(vibias) * 1e6
echo "vref = $&v(vref)"
echo "idd_ua = $&idd_ua"
echo "headroom_v = $&headroom_v"
echo "ib_ua = $&ib_ua"
echo "m5_margin_v = $&m5_margin_v"
echo "ibias_ua = $&ibias_ua"
.endc
.end
