.subckt short a b
Cw0 a 1e-15
.ends short
