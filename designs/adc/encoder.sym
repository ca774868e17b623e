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
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=clk dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=en dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=q_1 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=q_2 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=q_3 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=q_4 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=q_5 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=q_6 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=q_7 dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=gclk dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=en_sync dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=d_0 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=d_1 dir=out}
B 5 77.5 37.5 82.5 42.5 {name=d_2 dir=out}
T {@symname} -55 -130 0 0 0.25 0.25 {}
T {@name} 10 -130 0 0 0.25 0.25 {}
T {vdd} -10 -96 0 0 0.2 0.2 {}
T {vss} -10 82 0 0 0.2 0.2 {}
T {clk} -55 -87 0 0 0.2 0.2 {}
T {en} -55 -67 0 0 0.2 0.2 {}
T {q_1} -55 -47 0 0 0.2 0.2 {}
T {q_2} -55 -27 0 0 0.2 0.2 {}
T {q_3} -55 -7 0 0 0.2 0.2 {}
T {q_4} -55 13 0 0 0.2 0.2 {}
T {q_5} -55 33 0 0 0.2 0.2 {}
T {q_6} -55 53 0 0 0.2 0.2 {}
T {q_7} -55 73 0 0 0.2 0.2 {}
T {gclk} 55 -47 0 1 0.2 0.2 {}
T {en_sync} 55 -27 0 1 0.2 0.2 {}
T {d_0} 55 -7 0 1 0.2 0.2 {}
T {d_1} 55 13 0 1 0.2 0.2 {}
T {d_2} 55 33 0 1 0.2 0.2 {}
