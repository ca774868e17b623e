* pieces of x and g after an rc extraction
.subckt cell x g vss
C0 x g 1e-15
C1 x__1 vss 2e-15
C2 x x__1 0.5e-15
C3 g__2 vss 4e-15
C4 gx vss 8e-15
.ends cell
