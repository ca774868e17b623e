* Eight ideal 1 MOhm segments, the one from tap 1 to vss 1% high
.subckt ladder vref vss tap_1 tap_2 tap_3 tap_4 tap_5 tap_6 tap_7
r1 tap_1 vss 1.01meg
r2 tap_2 tap_1 1meg
r3 tap_3 tap_2 1meg
r4 tap_4 tap_3 1meg
r5 tap_5 tap_4 1meg
r6 tap_6 tap_5 1meg
r7 tap_7 tap_6 1meg
r8 vref tap_7 1meg
.ends ladder
