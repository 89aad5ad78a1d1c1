* Stand-in for the bias block with an instance of no model, which ngspice refuses
.subckt sasilo_bias vdd vss en band1 band0 enb bit1 bit0 s1 s2 tp tn irep ifb
rs1 s1 s1_bypass 8
cs1 s1_bypass vss 1.7p
xbroken s1 vss no_such_model
is1 s1 vss 1m
is2 s2 vss 2m
renb enb vss 1meg
rbit1 bit1 vss 1meg
rbit0 bit0 vss 1meg
.ends
