sasilo supply current in power-down, after an active spell

.include ../cells/sasilo.spice
.include macro.sp

* ACTIVE FOR 100 NS WITH DRIVE, THEN EN LOW
.param code=2 ain=0.15 fin=1.22e9 en0=1 ton=100n

.tran 10p 600n 0 20p

* SUPPLY CURRENT OVER THE LAST 100 NS
* The drive stays on, as it would between bursts, so the pair's gates keep swinging.
.meas tran off_ua avg par('-1e6 * i(vsupply)') from=500n to=600n
.meas tran choke_ua avg par('1e6 * i(v.xdut.xchoke.vsense)') from=500n to=600n
.meas tran active_ma avg par('-1e3 * i(vsupply)') from=60n to=100n

* BRANCHES
* The extracted leaves name their devices afresh, so the branches are read at nets. With the tails off,
* whatever a follower that a wrong-rail switch left on conducts flows into its 2 kohm load.
.meas tran outputs_ua avg par('1e6 * (v(outp) + v(outn)) / 2k') from=500n to=600n
.meas tran rest_ua param='off_ua - choke_ua - outputs_ua'
.end
