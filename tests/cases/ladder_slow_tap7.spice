* Taps as separate 1 pF low-passes on k/8 of vref, tap 7 at 1 us and the rest at 0.1 us
.subckt ladder vref vss tap_1 tap_2 tap_3 tap_4 tap_5 tap_6 tap_7
e1 drive_1 vss vref vss 0.125
r1 drive_1 tap_1 0.1meg
c1 tap_1 vss 1p
e2 drive_2 vss vref vss 0.25
r2 drive_2 tap_2 0.1meg
c2 tap_2 vss 1p
e3 drive_3 vss vref vss 0.375
r3 drive_3 tap_3 0.1meg
c3 tap_3 vss 1p
e4 drive_4 vss vref vss 0.5
r4 drive_4 tap_4 0.1meg
c4 tap_4 vss 1p
e5 drive_5 vss vref vss 0.625
r5 drive_5 tap_5 0.1meg
c5 tap_5 vss 1p
e6 drive_6 vss vref vss 0.75
r6 drive_6 tap_6 0.1meg
c6 tap_6 vss 1p
e7 drive_7 vss vref vss 0.875
r7 drive_7 tap_7 1meg
c7 tap_7 vss 1p
rload vref vss 8meg
.ends ladder
