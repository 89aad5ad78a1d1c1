* DEFAULTS
.param fin=1.22e9 ain=0.15 ton=5n

* SUPPLY
vsupply vdd 0 {vdd}

* HALF-RATE DRIVE, 150 MV PEAK PER SIDE IN ANTIPHASE BEHIND 50 OHM
vdrivep drivep 0 dc 0 sin(0 {ain} {fin})
vdriven driven 0 dc 0 sin(0 {-ain} {fin})
rsourcep drivep inp 50
rsourcen driven inn 50

* ENABLE, enb FALLS AT ton WITH A 100 PS EDGE BEHIND 100 OHM
venb enbsource 0 pwl(0 {vdd} {ton} {vdd} {ton + 100p} 0)
renb enbsource enb 100

* REPLICA CURRENT
* The bias block's xrep (10 units of 50 uA) with its diode and poly drop, fed by one ideal 50 uA unit.
* It stays on through power-down, where xmoff sinks it, so the settling is the block's own.
iunit pbias_rep 0 50u
xunit rep_drain pbias_rep vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xdrop rep_drain pbias_rep 0 sky130_fd_pr__res_high_po w=1 l=30
xrep irep pbias_rep vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 m=10

* BLOCK
xdut 0 inp inn gp gn irep enb sasilo_inbias

* THE CORE'S PAIR
* xm2a and xm2b at the core's sizes stand in for the core, drains on the cascode's source held at 0.75 V,
* sources on s2 with the bias block's 2 mA tail (40 units of xs2 from a diode of two) and its 10 pF
* bypass. The macro's estimated gate routing (cw_gp, cw_gn) comes with them.
xpairp pd gp s2 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=30.45 pd=205.8 ps=216.09
xpairn pd gn s2 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=30.45 pd=205.8 ps=216.09
vpd pd 0 0.75
itail_unit vdd nbias_low 100u
xtail_diode low_drain nbias_low 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 m=2
xtail_drop nbias_low low_drain 0 sky130_fd_pr__res_high_po w=1 l=10
xtail s2 nbias_low 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 m=40
xbypass s2 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=28 m=6
cw_gp gp 0 10f
cw_gn gn 0 10f
