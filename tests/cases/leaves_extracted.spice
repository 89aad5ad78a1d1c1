* core and buffer as extracted and merged, the n follower drawn with drain and source swapped
.subckt sasilo_core vdd vss v1 v2 ct gp gn s1 s2 bit1 bit0
XM0 s2 gn pd vss sky130_fd_pr__nfet_01v8 l=0.15 nf=20 w=200
XM6 pd gp s2 vss sky130_fd_pr__nfet_01v8 l=0.15 nf=20 w=200
XM7 v1 vdd pd vss sky130_fd_pr__nfet_01v8 l=0.15 nf=10 w=100
XM8 s1 v1 v2 vss sky130_fd_pr__nfet_01v8 l=0.15 nf=10 w=70
.ends
.subckt sasilo_buf vdd vss v1 v2 ifb enb outp outn
XM3 vdd gatep outp outp sky130_fd_pr__nfet_01v8 l=0.15 nf=16 w=160
XM9 outn gaten vdd outn sky130_fd_pr__nfet_01v8 l=0.15 nf=16 w=160
XM2 pull x vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 nf=2 w=20
.ends
