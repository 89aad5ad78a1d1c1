* a finger with a multiplier, which would not add up as a width
.subckt sasilo_core vdd vss v1 v2 ct gp gn s1 s2 bit1 bit0
X0 v2 v1 s1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=7 as=2 ps=9 w=7 l=0.15 m=2
.ends
