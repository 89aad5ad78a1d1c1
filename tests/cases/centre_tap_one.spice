* one C_CM half only
.subckt sasilo_core vdd vss v1 v2 ct gp gn s1 s2 bit1 bit0
X70 ct vss sky130_fd_pr__cap_mim_m3_1 l=20.05 w=20.05
X88 ct b1c sky130_fd_pr__cap_mim_m3_1 l=12 w=12
.ends sasilo_core
