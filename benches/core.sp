* DEFAULTS
.param fin=1.22e9 ain=0.15 code=2 kick=0
.param itail_osc=1.0m itail_pair=2m irep=0.5m

* SUPPLY
vsupply vdd 0 {vdd}

* RESONATOR AND ITS LOADS
* Each resonator node also carries the output buffer's input and the routing to the inductors outside
* the core. The buffer's load is its own bench's figures on the extracted buffer at tt (buf_load): 89 fF
* a node and 6.07 kohm across the tank, its shunt, gate resistors and followers together.
xtank v1 ct v2 sasilo_tank lhalf=6n
xchoke vdd ct sasilo_choke lchoke=10n
cbuffer1 v1 0 89f
cbuffer2 v2 0 89f
croute1 v1 0 25f
croute2 v2 0 25f
croute_ct ct 0 20f
rshunt v1 v2 6.07k

* TAIL CURRENTS WITH THE BIAS BLOCK'S BYPASS
itail_osc s1 0 {itail_osc}
itail_pair s2 0 {itail_pair}
cbypass_osc s1 0 1.7p
cbypass_pair s2 0 10p

* PAIR GATE BIAS
* A replica of the pair device over a triode tail, as the input bias block builds it, so the gate
* bias follows the corner and the pair's tail keeps its headroom.
irep 0 gbias {irep}
xreplica gbias gbias rtail 0 sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xreplica_tail rtail gbias 0 0 sky130_fd_pr__nfet_01v8 w=11 l=0.5 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
rgate_p gbias gp 1.2k
rgate_n gbias gn 1.2k

* HALF-RATE DRIVE, 150 MV PEAK PER SIDE IN ANTIPHASE BEHIND 50 OHM, AC-COUPLED
vdrivep drivep 0 dc 0 sin(0 {ain} {fin})
vdriven driven 0 dc 0 sin(0 {-ain} {fin})
rsourcep drivep inp 50
rsourcen driven inn 50
ccouplep inp gp 4.3p
ccouplen inn gn 4.3p

* BAND CODE BEHIND 100 OHM
vband1 bandsrc1 0 {floor(code / 2) * vdd}
vband0 bandsrc0 0 {(code - 2 * floor(code / 2)) * vdd}
rband1 bandsrc1 bit1 100
rband0 bandsrc0 bit0 100

* CORE
xcore vdd 0 v1 v2 ct gp gn s1 s2 bit1 bit0 sasilo_core

* START-UP KICK
ikick 0 v1 pulse(0 {kick} 1n 20p 20p 100p 1)
