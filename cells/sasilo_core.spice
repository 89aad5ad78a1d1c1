.subckt sasilo_core vdd vss v1 v2 ct gp gn s1 s2 bit1 bit0

* PIERCE DEVICE
* gm/ID about 12.2 at 1.0 mA (14 uA/um), gm about 12 mS, so that the oscillator leads the pair; every code starts at every corner
xm1 v2 v1 s1 vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=10 ad=10.15 as=12.18 pd=72.9 ps=87.48

* PUSH-PUSH PAIR
* near weak inversion (5 uA/um, gm/ID 16) so the 2f current stays close to the DC current
* Drawn as one interdigitated row that shares its 21 source and 20 drain strips between the two
xm2a pd gp s2 vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=30.45 pd=205.8 ps=216.09
xm2b pd gn s2 vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=30.45 pd=205.8 ps=216.09

* CASCODE
* gate at vdd keeps every device under 1.95 V and the pair drains off the tank
xm3 v1 vdd pd vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* RESONATOR CAPACITORS
* C2 carries the MIM that balances M1's gate and the cascode drain, which sit on v1 only
* Sized on the whole macro with the core, buffer and input bias extracted, so that each sign-off corner's code free-runs within 0.5 % of 2.44 GHz (ss on 01, tt on 10, ff on 11)
xc1 v1 vss sky130_fd_pr__cap_mim_m3_1 w=9.88 l=9.88 ; the buffer's bottom plates and gate wiring add about 32 fF a node, and the drawn bias block lowers every code by about 0.45 %
xc2 v2 vss sky130_fd_pr__cap_mim_m3_1 w=11.77 l=11.77 ; about 85 fF more than C1, for M1's gate and the cascode drain on v1; square, so it mirrors C1

* COMMON-MODE CAPACITOR
* 2C plus 1/(w0^2 Lck) for the choke in parallel; with the ct bank and wiring about 15 % above the balancing value
xccm1 ct vss sky130_fd_pr__cap_mim_m3_1 w=19.3 l=19.3 ; cut with C1 and C2, so that it keeps its share of 2C
xccm2 ct vss sky130_fd_pr__cap_mim_m3_1 w=19.3 l=19.3

* BAND BANK, BIT 0
* unit about 105 fF of MIM, a step of about 4.7 %; switch Q about 24 at 2.44 GHz (25.6 ohm on at tt)
xcb0a v1 b0a sky130_fd_pr__cap_mim_m3_1 w=7.09 l=7.09
xcb0b v2 b0b sky130_fd_pr__cap_mim_m3_1 w=7.09 l=7.09
xcb0c ct b0c sky130_fd_pr__cap_mim_m3_1 w=10.04 l=10.04
xsb0a b0a bit0 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xsb0b b0b bit0 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xsb0c1 b0c bit0 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; twice the side switch, in two halves about the axis
xsb0c2 b0c bit0 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* BAND BANK, BIT 1
* Two steps cover the 9.5 % from ss_cold to ff_hot, so both land within 1 % of 2.44 GHz
xcb1a v1 b1a sky130_fd_pr__cap_mim_m3_1 w=9.73 l=9.73
xcb1b v2 b1b sky130_fd_pr__cap_mim_m3_1 w=9.73 l=9.73
xcb1c ct b1c sky130_fd_pr__cap_mim_m3_1 w=13.74 l=13.74
xsb1a b1a bit1 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xsb1b b1b bit1 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xsb1c1 b1c bit1 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 ; as xsb0c1
xsb1c2 b1c bit1 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

.ends sasilo_core
