.subckt sasilo vdd vss inp inn en band1 band0 outp outn

* RESONATOR
xtank v1 ct v2 sasilo_tank lhalf=6n
xchoke vdd ct sasilo_choke lchoke=10n

* BLOCKS
xcore vdd vss v1 v2 ct gp gn s1 s2 bit1 bit0 sasilo_core
xinbias vss inp inn gp_inbias gn_inbias irep enb sasilo_inbias
xbuf vdd vss v1 v2 ifb enb outp outn sasilo_buf
xbias vdd vss en band1 band0 enb bit1 bit0 s1_bias s2_bias outp outn irep ifb sasilo_bias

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

* The source routes from the core's edge to the bias block's bypasses, about 10 um of met3 as wide as
* the core's tracks (2.0 and 1.7 um, 0.24 and 0.28 ohm) with a via array at each end, from the floorplan.
rs1_route s1_edge s1_route 0.5 tc1=3.424e-3
rs2_route s2_edge s2_route 0.5 tc1=3.424e-3

* Each follower's p-well meets the deep n-well on vdd, a junction that the extraction holds only as an
* overlap. The kit's pw2dn diode has a level-3 model whose near-zero series resistance triples ngspice's
* Newton iterations, so a capacitance at the junction's bias stands in for it.

* ESTIMATES FROM THE DRAWN LEAVES
* Written by layout/estimates.py (make estimates) from each leaf's layout script; not edited by hand.
* M1's source strap to the s1 track, the via2 array and the met3 track to the core's edge (layout/core.py)
rs1_core s1 s1_edge 1.318 tc1=0.003424
* the pair's source strap to the s2 track, the via2 array and the met3 track to the core's edge (layout/core.py)
rs2_core s2 s2_edge 0.6725 tc1=0.003424
* s1 port to M1's bypass in the bias block, outside xr_s1's body: met3 and met4 feed 0.092, poly from body to contacts 1.832, 220 licons and 220 mcons a head 1.466, via stacks on both heads 0.127, met4 to the cap 0.007, via3 array and plate spread 0.040 ohm, from the drawn geometry with Magic's sheet and contact values (layout/bias.py)
r_s1_bias s1_route s1_bias 3.564 tc1=0.003424
* s2 port to the pair's bypass in the bias block: met4 pad 0.041, fan-out into the top-plate sheet 0.043, spread over both plate sheets 0.047, via3 arrays 0.0002 ohm, from the drawn geometry with Magic's sheet and contact values (layout/bias.py)
r_s2_bias s2_route s2_bias 0.1321 tc1=0.003424
* outp p-well (9.55 x 13.60 um) to deep n-well on vdd, pw2dn at tt and 1.10 V reverse (47.6 fF), less the 15.6 fF overlap that the extraction holds (layout/buf.py)
cj_outp outp vdd 31.98f
* outn p-well (9.55 x 13.60 um) to deep n-well on vdd, pw2dn at tt and 1.10 V reverse (47.6 fF), less the 15.6 fF overlap that the extraction holds (layout/buf.py)
cj_outn outn vdd 31.98f
* gp port to its coupling MIMs' top plates: the met3 track, the hub's via2 and via3, the met4 strap and the joins down the column (layout/inbias.py)
rgp_inbias gp gp_inbias 1.2 tc1=0.003424
* gn port to its coupling MIMs' top plates: the met3 track, the hub's via2 and via3, the met4 strap and the joins down the column (layout/inbias.py)
rgn_inbias gn gn_inbias 1.2 tc1=0.003424
* END OF ESTIMATES

.ends sasilo
