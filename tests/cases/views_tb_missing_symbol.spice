**.subckt op_tb
vdd vdd GND {vdd}
ven en GND dc {vdd} pulse(0 {vdd} 1u 1n 1n 1 2)
*  xdut -  vref  IS MISSING !!!!
vibias vdd ibias 0
**.ends
.GLOBAL GND
.end
