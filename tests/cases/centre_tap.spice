* C_CM as two MIMs on ct, beside the ct bank and a wiring capacitor
.subckt sasilo_core vdd vss v1 v2 ct gp gn s1 s2 bit1 bit0
X64 v1 vss sky130_fd_pr__cap_mim_m3_1 l=11.05 w=11.05
X70 ct vss sky130_fd_pr__cap_mim_m3_1 l=20.05 w=20.05
X88 ct b1c sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X131 vss ct
+ sky130_fd_pr__cap_mim_m3_1 l=20.05 w=20.05
Cw43 ct vss 7.75679e-14
.ends sasilo_core
.subckt sasilo_buf vdd vss v1 v2 ifb enb outp outn
xcfp ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends sasilo_buf
