.subckt sasilo vdd vss inp inn en band1 band0 outp outn

* RESONATOR
xtank v1 ct v2 sasilo_tank lhalf=6n
xchoke vdd ct sasilo_choke lchoke=10n

* BLOCKS
xcore vdd vss v1 v2 ct gp gn s1 s2 bit1 bit0 sasilo_core
xinbias vss inp inn gp gn irep enb sasilo_inbias
xbuf vdd vss v1 v2 ifb enb outp outn sasilo_buf
xbias vdd vss en band1 band0 enb bit1 bit0 s1 s2 outp outn irep ifb sasilo_bias

* ESTIMATED ROUTING OUTSIDE THE CORE
* The core's own wiring comes from its extraction. These are the routes from the core's edge to the
* inductors, the input bias and the bias block, and from the buffer to the pins, from the floorplan's
* wire lengths (about 100 um of met4 to each inductor tap).
cw_v1 v1 vss 15f
cw_v2 v2 vss 15f
cw_ct ct vss 10f
cw_gp gp vss 10f
cw_gn gn vss 10f
cw_outp outp vss 30f
cw_outn outn vss 30f
cw_s1 s1 vss 10f
cw_s2 s2 vss 10f

* ESTIMATED WELL JUNCTIONS
* Each follower's p-well (13 x 14.2 um, on its source) meets the deep n-well on vdd.
* The kit's pw2dn diode gives 67 fF there at 1 V reverse bias. Its level-3 model, with a
* series resistance near zero, triples ngspice's Newton iterations, so the capacitance stands in.
cj_outp outp vdd 67f
cj_outn outn vdd 67f

.ends sasilo
