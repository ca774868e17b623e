v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=vref dir=out}
B 5 77.5 17.5 82.5 22.5 {name=ibias dir=inout}
T {@symname} -55 -70 0 0 0.25 0.25 {}
T {@name} 10 -70 0 0 0.25 0.25 {}
T {vdd} -10 -36 0 0 0.2 0.2 {}
T {vss} -10 22 0 0 0.2 0.2 {}
T {en} -55 -7 0 0 0.2 0.2 {}
T {vref} 55 -7 0 1 0.2 0.2 {}
T {ibias} 55 13 0 1 0.2 0.2 {}
