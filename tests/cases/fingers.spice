* M1 as three fingers, the second drawn the other way round, and a switch of two fingers
.subckt sasilo_core vdd vss v1 v2 ct gp gn s1 s2 bit1 bit0
X0 v2 v1 s1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=7 as=2 ps=9 w=7 l=0.15
X1 s1 v1 v2 vss sky130_fd_pr__nfet_01v8 ad=2 pd=9 as=1 ps=7 w=7 l=0.15
X2 b0a bit0 vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X3 v2 v1
+ s1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=7 as=2 ps=9 w=7 l=0.15
X4 vss bit0 b0a vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.15
X5 v1 b0a sky130_fd_pr__cap_mim_m3_1 l=6 w=6
Cw0 v1 vss 2.5e-14
.ends
