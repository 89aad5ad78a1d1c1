* Stand-in for the bias block with its tails 3 % low on s1 and 1 % high on s2
.subckt sasilo_bias vdd vss en band1 band0 enb bit1 bit0 s1 s2 tp tn irep ifb
rs1 s1 s1_bypass 8
cs1 s1_bypass vss 1.7p
is1 s1 vss 0.97m
is2 s2 vss 2.02m
renb enb vss 1meg
rbit1 bit1 vss 1meg
rbit0 bit0 vss 1meg
.ends
