sasilo follower bias replica and the headroom of its ifb source, enabled operating point

.include ../cells/sasilo.spice
.include macro.sp

* REFERENCE RAISED BY BOOST
* A poly resistor of the same kind in parallel with xr1 raises the reference by the share boost
* while the resistors of the replica stay at the corner. At boost = 0 it is 39 cm long and
* carries about 5 nA.
.param boost=0
xboost xdut.xbias.ref 0 0 sky130_fd_pr__res_high_po w=1 l={39.4 / max(boost, 1e-4)}

.control
set num_threads=1
op
let i_ref_ua = 1e6 * @m.xdut.xbias.xm2.msky130_fd_pr__pfet_01v8[id]
if i_ref_ua < 10
  echo "ERROR: the reference did not start, $&i_ref_ua uA"
  quit 1
end
let i_fb_ua = 1e6 * @m.xdut.xbias.xfb.msky130_fd_pr__pfet_01v8[id]
let fb_ratio = i_fb_ua / i_ref_ua
let v_xfb = v(vdd) - v(xdut.ifb)
let vdsat_xfb = abs(@m.xdut.xbias.xfb.msky130_fd_pr__pfet_01v8[vdsat])
let xfb_margin_mv = 1e3 * (v_xfb - vdsat_xfb)
let v_xm14 = v(vdd) - v(xdut.xbias.fb_drain)
let vdsat_xm14 = abs(@m.xdut.xbias.xm14.msky130_fd_pr__pfet_01v8[vdsat])
let xm14_margin_mv = 1e3 * (v_xm14 - vdsat_xm14)
let i_top_ua = 1e6 * @m.xdut.xbuf.xmtop.msky130_fd_pr__pfet_01v8[id]
let i_shift_ua = -1e6 * @m.xdut.xbuf.xm3.msky130_fd_pr__pfet_01v8[id]
let i_sink_ua = 1e6 * @m.xdut.xbuf.xm6.msky130_fd_pr__nfet_01v8[id]
let i_replica_ua = 1e6 * @m.xdut.xbuf.xmrep.msky130_fd_pr__nfet_01v8[id]
let v_ifb = v(xdut.ifb)
let v_rep = v(xdut.xbuf.rep)
let vfb_offset_mv = 1e3 * (v(xdut.xbuf.vfb) - v(xdut.ifb))
let v_outp = v(outp)
let output_offset_mv = 1e3 * (v(outp) - v(xdut.xbuf.rep))
let i_follower_ma = 1e3 * @m.xdut.xbuf.xmfp.msky130_fd_pr__nfet_01v8[id]
let i_tail_ma = 1e3 * @m.xdut.xbias.xtp.msky130_fd_pr__nfet_01v8[id]
let tail_margin_mv = 1e3 * (v(outp) - @m.xdut.xbias.xtp.msky130_fd_pr__nfet_01v8[vdsat])
echo "i_ref_ua = $&i_ref_ua"
echo "i_fb_ua = $&i_fb_ua"
echo "fb_ratio = $&fb_ratio"
echo "v_xfb = $&v_xfb"
echo "vdsat_xfb = $&vdsat_xfb"
echo "xfb_margin_mv = $&xfb_margin_mv"
echo "v_xm14 = $&v_xm14"
echo "xm14_margin_mv = $&xm14_margin_mv"
echo "i_top_ua = $&i_top_ua"
echo "i_shift_ua = $&i_shift_ua"
echo "i_sink_ua = $&i_sink_ua"
echo "i_replica_ua = $&i_replica_ua"
echo "v_ifb = $&v_ifb"
echo "v_rep = $&v_rep"
echo "vfb_offset_mv = $&vfb_offset_mv"
echo "v_outp = $&v_outp"
echo "output_offset_mv = $&output_offset_mv"
echo "i_follower_ma = $&i_follower_ma"
echo "i_tail_ma = $&i_tail_ma"
echo "tail_margin_mv = $&tail_margin_mv"
.endc
.end
