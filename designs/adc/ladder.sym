v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 60 60 80 60 {}
L 4 60 40 80 40 {}
L 4 60 20 80 20 {}
L 4 60 0 80 0 {}
L 4 60 -20 80 -20 {}
L 4 60 -40 80 -40 {}
L 4 60 -60 80 -60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vref dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=tap_1 dir=out}
B 5 77.5 37.5 82.5 42.5 {name=tap_2 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=tap_3 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=tap_4 dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=tap_5 dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=tap_6 dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=tap_7 dir=out}
T {@symname} -55 -130 0 0 0.25 0.25 {}
T {@name} 10 -130 0 0 0.25 0.25 {}
T {vref} -12 -96 0 0 0.2 0.2 {}
T {vss} -10 82 0 0 0.2 0.2 {}
T {tap_1} 55 53 0 1 0.2 0.2 {}
T {tap_2} 55 33 0 1 0.2 0.2 {}
T {tap_3} 55 13 0 1 0.2 0.2 {}
T {tap_4} 55 -7 0 1 0.2 0.2 {}
T {tap_5} 55 -27 0 1 0.2 0.2 {}
T {tap_6} 55 -47 0 1 0.2 0.2 {}
T {tap_7} 55 -67 0 1 0.2 0.2 {}
