.subckt sasilo_buf vdd vss v1 v2 ifb enb outp outn

* COUPLING
* Bottom plates on v1 and v2, where their substrate capacitance adds to the tank.
xcfp gatep v1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF against about 60 fF at the gate
xcfn gaten v2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* GATE BIAS
xrbp vfb gatep vss sky130_fd_pr__res_high_po w=1 l=14.2 ; 5 kohm, Rb(Cf+Cg) near 10 ns
xrbn vfb gaten vss sky130_fd_pr__res_high_po w=1 l=14.2

* TANK SHUNT
* Lowers the loaded Q so that the lock holds with 3 dB less drive at every corner. Both ends sit at the
* resonator's DC, so it draws no DC current. Cutting the gate-bias resistors to the same shunt instead took
* the follower bias buffer's phase margin down to 36 degrees at ff_hot.
xshunt v1 v2 vss sky130_fd_pr__res_high_po w=1 l=9.2 ; about 3.2 kohm, 2.4 kohm across the tank with the two Rb

* FOLLOWERS
* Each follower sits in its own p-well over deep n-well with the body on its source.
* With the body on vss the gate would need more than vdd - 0.15 V at ss_cold for a 0.65 V output.
xmfp vdd gatep outp outp sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 ; 11.6 uA/um with the load current, gm/ID near 13
xmfn vdd gaten outn outn sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22

* REPLICA
xmrep ifb ifb rep rep sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 9 uA/um, close to the followers
* Long resistors are drawn as straight segments in series; each segment has its own head, so the
* segments are 0.3 um shorter than an equal split and the sum stays within 0.1 % of one long body.
xrrep1 rep rep_mid vss sky130_fd_pr__res_high_po w=1 l=15.9 ; with xrrep2, 10.86 kohm as one 33 um body
xrrep2 rep_mid vss vss sky130_fd_pr__res_high_po w=1 l=15.9
* A share of the replica current comes from vdd, so the gate bias falls with the supply.
* This holds ifb below vdd - 0.15 V at 1.62 V, where its source runs out of headroom.
xmtop top enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtop1 top top_a vss sky130_fd_pr__res_high_po w=1 l=14.1 ; with xrtop2 to xrtop4, 19.43 kohm as one 60 um body
xrtop2 top_a top_b vss sky130_fd_pr__res_high_po w=1 l=14.1
xrtop3 top_b top_c vss sky130_fd_pr__res_high_po w=1 l=14.1
xrtop4 top_c ifb vss sky130_fd_pr__res_high_po w=1 l=14.1

* BIAS BUFFER
* A flipped voltage follower copies the replica onto vfb, so the coupling MIMs charge through xm2
* rather than through the replica's 11 kohm.
xm3 ifb vin vin vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; level shift, matches xm1
xm5 vin ifb vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 8 uA, as xm6
xm1 vfb vin x vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; weak inversion, keeps vin above 0.3 V
xm6 x ifb vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 8 uA puts the pole on x above the loop's crossing
xm2 pull x vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; 0.2 to 0.5 mA pull-up at wake
* The enable switch sits on the drain side of xm2. On its source side the enable edge kicks x high through xm2's gate
* capacitance and delays the wake-up by about 15 ns.
xm7 vfb enb pull vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* POWER-DOWN
xmoff ifb enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoffb vfb enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoffx x enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffv vin enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sasilo_buf
