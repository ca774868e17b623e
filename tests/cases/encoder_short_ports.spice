* An encoder without its d_2 port, which the benches' instance lines cannot use
.subckt encoder vdd vss clk en q_1 q_2 q_3 q_4 q_5 q_6 q_7 gclk en_sync d_0 d_1
rgclk gclk vss 1k
.ends encoder
