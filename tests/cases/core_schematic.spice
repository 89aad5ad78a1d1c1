* two core devices as the schematic names them
.subckt sasilo_core vdd vss v1 v2 ct gp gn s1 s2 bit1 bit0
xm1 v2 v1 s1 vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=10
xm3 v1 vdd pd vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10
xc1 v1 vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
.ends sasilo_core
.subckt sasilo_bias vdd vss v1
xm1 v2 v1 s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends sasilo_bias
