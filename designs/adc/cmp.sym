v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 60 0 80 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vin dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vtap dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=clk dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=en dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=bp dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=q dir=out}
T {@symname} -55 -110 0 0 0.25 0.25 {}
T {@name} 10 -110 0 0 0.25 0.25 {}
T {vdd} -10 -76 0 0 0.2 0.2 {}
T {vss} -10 62 0 0 0.2 0.2 {}
T {vin} -55 -47 0 0 0.2 0.2 {}
T {vtap} -55 -27 0 0 0.2 0.2 {}
T {clk} -55 13 0 0 0.2 0.2 {}
T {en} -55 33 0 0 0.2 0.2 {}
T {bp} -55 53 0 0 0.2 0.2 {}
T {q} 55 -7 0 1 0.2 0.2 {}
