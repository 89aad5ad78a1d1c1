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
* The followers' drains, the replica feed and the follower bias feed are the paths that a
* power-down switch on the wrong rail would leave on.
.save all @m.xdut.xbuf.xmfp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbuf.xmfn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xrep.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xfb.msky130_fd_pr__pfet_01v8[id]
.meas tran followerp avg @m.xdut.xbuf.xmfp.msky130_fd_pr__nfet_01v8[id] from=500n to=600n
.meas tran followern avg @m.xdut.xbuf.xmfn.msky130_fd_pr__nfet_01v8[id] from=500n to=600n
.meas tran replica avg @m.xdut.xbias.xrep.msky130_fd_pr__pfet_01v8[id] from=500n to=600n
.meas tran feedback avg @m.xdut.xbias.xfb.msky130_fd_pr__pfet_01v8[id] from=500n to=600n
.meas tran followers_ua param='1e6 * (followerp + followern)'
.meas tran feeds_ua param='1e6 * (replica + feedback)'
.meas tran rest_ua param='off_ua - choke_ua - followers_ua - feeds_ua'
.end
