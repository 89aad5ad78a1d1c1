* buffer as extracted, its output wells and the follower wiring between each output and vdd
.subckt sasilo_buf vdd vss v1 v2 ifb enb outp outn
Cw69 outn vdd 20.5f
Cw75 outp vdd 4.9e-14
Cw76 vdd outp 0
Cw97 v1 vss 1.70793e-14
.ends
