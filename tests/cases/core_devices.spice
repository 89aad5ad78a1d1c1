* M1, the cascode and the pair under extracted names, with one bank switch
.subckt sasilo_core vdd vss v1 v2 ct gp gn s1 s2 bit1 bit0
XM1 s2 gn pd vss sky130_fd_pr__nfet_01v8 l=0.15 nf=20 w=200
XM4 pd gp s2 vss sky130_fd_pr__nfet_01v8 l=0.15 nf=20 w=200
XM5 v1 vdd pd vss sky130_fd_pr__nfet_01v8 l=0.15 nf=10 w=100
XM6 b1a bit1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 nf=12 w=60
XM7 s1 v1 v2 vss sky130_fd_pr__nfet_01v8 l=0.15 nf=10 w=70
.ends sasilo_core
