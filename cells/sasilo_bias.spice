.subckt sasilo_bias vdd vss en band1 band0 enb bit1 bit0 s1 s2 tp tn irep ifb

* ENABLE BUFFERS
* Buffer pfets are at L = 0.25 because L = 0.15 leaks about 4 nA/um at ff, 1.98 V and 85 C.
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; seven switch gates outside (about 60 fF) and eight here, enb falls in 0.2 to 0.3 ns
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; enb rises in 0.33 to 0.57 ns over the corners
xenable_n enable enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; three small switch gates
xenable_p enable enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* BAND CODE BUFFERS
xband0a_n band0_bar band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum load on the pin
xband0a_p band0_bar band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xband0b_n bit0 band0_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 60 fF of switch gates plus wiring
xband0b_p bit0 band0_bar vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xband1a_n band1_bar band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum load on the pin
xband1a_p band1_bar band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xband1b_n bit1 band1_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 120 fF of switch gates plus wiring
xband1b_p bit1 band1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* REFERENCE
* The current into ref is fed back through xm5 and the pfet mirror, so ref settles at Vgs of xm1.
* Vgs/R alone fell by 19 % from -40 to 85 C, and the tank's amplitude grew towards cold with it. A second
* branch adds Vgs of xm1 less Vgs of a wide diode in weak inversion, over its own resistor, which grows with
* temperature. The unit now rises by 6 to 15 % from -40 to 85 C at each process corner.
xm1 sense ref vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48 ; 1.5 uA/um
* xr1 is 330 um drawn as six straight segments in series. Each added pair of heads is worth about
* 0.92 um of body, so the segments are 54.03 um and the total keeps its value (Vgs/R part, about 6 uA at tt).
xr1a ref r1_1 vss sky130_fd_pr__res_high_po w=1 l=54.03
xr1b r1_1 r1_2 vss sky130_fd_pr__res_high_po w=1 l=54.03
xr1c r1_2 r1_3 vss sky130_fd_pr__res_high_po w=1 l=54.03
xr1d r1_3 r1_4 vss sky130_fd_pr__res_high_po w=1 l=54.03
xr1e r1_4 r1_5 vss sky130_fd_pr__res_high_po w=1 l=54.03
xr1f r1_5 vss vss sky130_fd_pr__res_high_po w=1 l=54.03
xr_ptata ref ptat_mid vss sky130_fd_pr__res_high_po w=1 l=2.665 ; 6.5 um in two segments, shortened for the added heads as xr1; difference part, about 44 uA at tt
xr_ptatb ptat_mid ptat vss sky130_fd_pr__res_high_po w=1 l=2.665
xptat ptat ptat vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=30.45 pd=205.8 ps=216.09 m=2 ; 0.11 uA/um, deep in weak inversion against xm1
xm2 ref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; 2.5 uA/um, short so that the pole on pbias stays high
xm4 sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; one unit into xm1
xm5 pbias sense vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; 5 uA/um, keeps sense low for headroom under xm4
xm6 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; one unit
xcomp sense comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF Miller across xm1, so ref holds the dominant pole
xzeroa comp zero_mid vss sky130_fd_pr__res_high_po w=1 l=3.415 ; 8 um in two segments, shortened for the added heads as xr1; above 1/gm of xm1, so the zero lands in the left half-plane near the crossing
xzerob zero_mid ref vss sky130_fd_pr__res_high_po w=1 l=3.415

* START-UP
* The kick fades as started charges, over about 50 ns. A faster release let the loop fall back to zero current.
xstart_sense started pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak, sets the fade time with xstart_hold
xstart_hold started vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 53 fF, sets the fade time with xstart_sense
xkick_enable kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; off in power-down
xkick sense started kick vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; ref within 1 % about 30 ns after en at ss_cold

* FEEDS TO THE GATE LINES
xm7 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; one unit
xm8 nbias_low pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 m=2 ; two units, halves the slew time of nbias_low
xm10 pbias_rep nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; one unit
xm11 pbias_fb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; one unit

* NFET GATE LINES
* Each diode sits behind a poly drop, so its drain voltage matches the outputs it copies to.
xm9 tail_drain nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 12 uA/um, small drains on tp and tn
xdrop_taila nbias tail_mid vss sky130_fd_pr__res_high_po w=1 l=5.415 ; 12 um in two segments, shortened for the added heads as xr1; xm9 near 0.65 V, between xm10 and the tails
xdrop_tailb tail_mid tail_drain vss sky130_fd_pr__res_high_po w=1 l=5.415
xm12 low_drain nbias_low vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 m=2 ; 1.25 uA/um, Vdsat near 0.1 V for s2
xdrop_lowa nbias_low low_mid vss sky130_fd_pr__res_high_po w=1 l=4.415 ; 10 um in two segments, shortened for the added heads as xr1; xm12 near 0.3 V like xs2
xdrop_lowb low_mid low_drain vss sky130_fd_pr__res_high_po w=1 l=4.415

* PFET GATE LINES
xm13 rep_drain pbias_rep vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; 2.5 uA/um, leaves 0.3 V for irep at 1.62 V
xdrop_repa rep_drain rep_mid vss sky130_fd_pr__res_high_po w=1 l=14.415 ; 30 um in two segments, shortened for the added heads as xr1; xm13 near 0.65 V like xrep
xdrop_repb rep_mid pbias_rep vss sky130_fd_pr__res_high_po w=1 l=14.415
xm14 fb_drain pbias_fb vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06 ; 0.2 uA/um, ifb works with 0.15 V across it
xdrop_fba fb_drain fb_mid vss sky130_fd_pr__res_high_po w=1 l=17.415 ; 36 um in two segments, shortened for the added heads as xr1; xm14 at 0.28 to 0.6 V, clear of triode at ss and fs hot
xdrop_fbb fb_mid pbias_fb vss sky130_fd_pr__res_high_po w=1 l=17.415

* TAILS
xs1 s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=21 ; 21 units of 50 uA, so that the oscillator leads its injection (I_inj/I_osc 0.4 to 0.8)
xs2 s2 nbias_low vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 m=40 ; 40 units of 50 uA, 2 mA
xtp tp nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=30 ; 30 units of 50 uA
xtn tn nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=30 ; 30 units of 50 uA
xrep irep pbias_rep vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 m=10 ; 10 units of 50 uA
xfb ifb pbias_fb vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06 ; one unit of 50 uA

* BYPASS
* M1's source node closes a loop around the amplitude with the tank envelope, a mode near 190 MHz.
* 1.7 pF keeps its damping near 0.6 at ss_cold, where 8.5 pF squegged. The series resistor acts at the
* carrier only and damps the locked state near the lock edges.
xc_s1 s1_bypass vss sky130_fd_pr__cap_mim_m3_1 w=28.98 l=28.98 m=1 ; 1.7 pF, 40 ohm at 2.3 GHz; square, the area of 30 x 28 um, because Magic need not keep a rectangle's w and l
xr_s1 s1 s1_bypass sky130_fd_pr__res_generic_po w=20 l=2.05 ; 4.6 ohm at tt, so that with the drawn path's 5.4 ohm (cells/sasilo.spice) M1's source sees about 10 ohm; 20 ohm took the swing's fall at ff_hot past 1 dB
xc_s2 s2 vss sky130_fd_pr__cap_mim_m3_1 w=28.98 l=28.98 m=6 ; 10 pF; squares as xc_s1

* POWER-DOWN SWITCHES
xoff_ref ref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; L = 0.5 keeps the off leakage out of the mirrors
xoff_sense sense enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xoff_ref
xoff_started started enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xoff_ref
xoff_nbias nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xoff_ref
xoff_nbias_low nbias_low enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xoff_ref
xoff_pbias pbias enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xoff_ref
xoff_pbias_rep pbias_rep enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xoff_ref
xoff_pbias_fb pbias_fb enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xoff_ref
.ends
