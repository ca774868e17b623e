.subckt garbled a b
Cw0 a b 1.2x
.ends garbled
