* M1 as three extracted fingers, the second drawn with drain and source swapped
.subckt sasilo_core vdd vss v1 v2 ct gp gn s1 s2 bit1 bit0
X0 v2 v1 s1 vss sky130_fd_pr__nfet_01v8 ad=1.02 pd=7.29 as=1.22 ps=8.75 w=7 l=0.15
X1 s1 v1 v2 vss sky130_fd_pr__nfet_01v8 ad=1.02 pd=7.29 as=1.22 ps=8.75 w=7 l=0.15
X4 v1 vdd pd vss sky130_fd_pr__nfet_01v8 ad=1.02 pd=7.29 as=1.22 ps=8.75 w=10 l=0.15
X7 v2 v1
+ s1 vss sky130_fd_pr__nfet_01v8 ad=1.02 pd=7.29 as=1.22 ps=8.75 w=7 l=0.15
C0 v1 vss 12.5f
.ends
