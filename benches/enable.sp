sasilo enable and power-down edges of enb into the whole macro

.include ../cells/sasilo.spice
.include macro.sp

* POWERED DOWN, EN HIGH AT 20 NS, LOW AGAIN AT 420 NS
.param code=2 ain=0.15 fin=1.22e9 en0=0 ton=20n toff=420n
.param high='0.9*vdd' low='0.1*vdd' middle='0.5*vdd'

.save v(en) v(xdut.enb) v(xdut.xbias.enable) i(vsupply) v(xdut.xbias.ref) v(xdut.xbuf.vfb)
.tran 5p 700n 0 5p

* ENB EDGES, 10 TO 90 %
.meas tran enb_fall trig v(xdut.enb) val=high fall=1 targ v(xdut.enb) val=low fall=1
.meas tran enb_rise trig v(xdut.enb) val=low rise=1 targ v(xdut.enb) val=high rise=1
.meas tran enable_rise trig v(xdut.xbias.enable) val=low rise=1 targ v(xdut.xbias.enable) val=high rise=1
.meas tran enable_fall trig v(xdut.xbias.enable) val=high fall=1 targ v(xdut.xbias.enable) val=low fall=1

* PIN TO ENB, 50 %
.meas tran wake_delay trig v(en) val=middle rise=1 targ v(xdut.enb) val=middle fall=1
.meas tran sleep_delay trig v(en) val=middle fall=1 targ v(xdut.enb) val=middle rise=1

* SUPPLY CURRENT
* Power-down ends when the supply current last falls through 20 uA, ten times the off-current limit.
.meas tran active_ma avg par('-1e3 * i(vsupply)') from=350n to=420n
.meas tran off_ua avg par('-1e6 * i(vsupply)') from=650n to=700n
.meas tran current_down when par('-1e6 * i(vsupply)')=20 fall=last
.meas tran enable_off when v(en)=middle fall=1

* IN NS
.meas tran enb_fall_ns param='1e9 * enb_fall'
.meas tran enb_rise_ns param='1e9 * enb_rise'
.meas tran enable_rise_ns param='1e9 * enable_rise'
.meas tran enable_fall_ns param='1e9 * enable_fall'
.meas tran wake_delay_ns param='1e9 * wake_delay'
.meas tran sleep_delay_ns param='1e9 * sleep_delay'
.meas tran power_down_ns param='1e9 * (current_down - enable_off)'
.end
