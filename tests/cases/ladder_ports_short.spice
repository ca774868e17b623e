* A ladder with six taps, which the bench's instance lines cannot use
.subckt ladder vref vss tap_1 tap_2 tap_3 tap_4 tap_5 tap_6
r1 vref tap_6 1meg
r2 tap_6 vss 1meg
.ends ladder
