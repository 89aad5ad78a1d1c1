.subckt sasilo_inbias vss inp inn gp gn irep enb

* INPUT COUPLING
* About 4.3 pF a side, bottom plates on the 50 ohm source side. A fourth MIM a side (5.8 pF)
* kept 92 % of the drive but held the gate bias past 100 ns after enable at ss_hot.
xccp1 gp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=24
xccp2 gp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=24
xccp3 gp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=24
xccn1 gn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=24
xccn2 gn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=24
xccn3 gn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=24

* GATE BIAS
* The gate resistors hang on the replica node itself (vgb on irep), with no buffer between.
xrgp irep gp vss sky130_fd_pr__res_high_po w=1 l=2.5 ; 1.2 kohm, Rg(Cc+Cg) near 7 ns
xrgn irep gn vss sky130_fd_pr__res_high_po w=1 l=2.5

* REPLICA STACK
xmrep irep irep tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; 0.4 of one pair device at 6.25 uA/um, a little denser than the pair's 5 uA/um, so the pair's tail keeps more headroom
* The tail stand-in is a triode nfet gated from vgb rather than a 600 ohm poly resistor.
* Its lower small-signal resistance at vgb cuts the gate settling after enable by 13 ns at tt and 23 ns at ss_cold.
xmtail tail irep vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; about 0.3 V at 0.5 mA

* POWER-DOWN
xmoff irep enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sasilo_inbias
