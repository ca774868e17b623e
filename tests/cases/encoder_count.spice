* Behavioural encoder: the count of high comparators, each bit 60 ns late
.subckt encoder vdd vss clk en q_1 q_2 q_3 q_4 q_5 q_6 q_7 gclk en_sync d_0 d_1 d_2
bcount count vss v = (v(q_1) > 0.9) + (v(q_2) > 0.9) + (v(q_3) > 0.9) + (v(q_4) > 0.9) + (v(q_5) > 0.9) + (v(q_6) > 0.9) + (v(q_7) > 0.9)
bbit0 bit_0 vss v = 1.8 * (v(count) - 2 * floor(v(count) / 2 + 1e-6))
bbit1 bit_1 vss v = 1.8 * (floor(v(count) / 2 + 1e-6) - 2 * floor(v(count) / 4 + 1e-6))
bbit2 bit_2 vss v = 1.8 * floor(v(count) / 4 + 1e-6)
* 60 ns lines, matched at both ends, stand in for the register
edrive0 drive_0 vss bit_0 vss 2
rsource0 drive_0 line_0 50
tline0 line_0 vss d_0 vss z0=50 td=60n
rload0 d_0 vss 50
edrive1 drive_1 vss bit_1 vss 2
rsource1 drive_1 line_1 50
tline1 line_1 vss d_1 vss z0=50 td=60n
rload1 d_1 vss 50
edrive2 drive_2 vss bit_2 vss 2
rsource2 drive_2 line_2 50
tline2 line_2 vss d_2 vss z0=50 td=60n
rload2 d_2 vss 50
rgclk gclk vss 1meg
ren en_sync vss 1meg
.ends encoder
