v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SUPPLY AND ENABLE} -40 -180 0 0 0.6 0.6 {}
C {vsource.sym} 0 0 0 0 {name=vdd value=\{vdd\}}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=GND}
C {vsource.sym} 200 0 0 0 {name=ven value="dc \{vdd\} pulse(0 \{vdd\} 1u 1n 1n 1 2)"}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=en}
C {gnd.sym} 200 30 0 0 {name=l4 lab=GND}
T {REFERENCE} 440 -180 0 0 0.6 0.6 {}
C {vref.sym} 560 0 0 0 {name=xdut}
C {lab_pin.sym} 560 -60 0 0 {name=l5 lab=vdd}
C {gnd.sym} 560 60 0 0 {name=l6 lab=GND}
C {lab_pin.sym} 480 0 0 0 {name=l7 lab=en}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=vref}
C {lab_pin.sym} 640 20 0 1 {name=l9 lab=ibias}
T {BIAS SINK} 840 -180 0 0 0.6 0.6 {}
C {vsource.sym} 960 0 0 0 {name=vibias value=0}
C {lab_pin.sym} 960 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 960 30 0 0 {name=l11 lab=ibias}
