* Behavioural encoder whose gclk never leaves ground
.subckt encoder vdd vss clk en q_1 q_2 q_3 q_4 q_5 q_6 q_7 gclk en_sync d_0 d_1 d_2
rgclk gclk vss 1k
ren en_sync vss 1meg
rd0 d_0 vss 1meg
rd1 d_1 vss 1meg
rd2 d_2 vss 1meg
.ends encoder
