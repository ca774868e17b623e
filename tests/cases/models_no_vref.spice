* A cell of another name: the benches call vref, which this file lacks.
.subckt other vdd vss en out
r1 vdd out 1k
r2 out vss 1k
.ends
