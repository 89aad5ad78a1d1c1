Bias block start-up from a slow supply ramp and from an enable edge

* RAMPED COPY
vramp supply_ramp 0 pwl(0 0 20u {vdd})
ren_ramp supply_ramp en_ramp 100
rband1_ramp 0 band1_ramp 100
rband0_ramp supply_ramp band0_ramp 100
xramp supply_ramp 0 en_ramp band1_ramp band0_ramp enb_ramp bit1_ramp bit0_ramp s1_ramp s2_ramp tp_ramp tn_ramp irep_ramp ifb_ramp sasilo_bias
cenb_ramp enb_ramp 0 60f
cbit1_ramp bit1_ramp 0 150f
cbit0_ramp bit0_ramp 0 80f
vs1_ramp s1_ramp 0 0.8
vs2_ramp s2_ramp 0 0.3
vtp_ramp tp_ramp 0 0.75
vtn_ramp tn_ramp 0 0.75
* The pfet loads follow the ramp to keep their drains from forward-biasing the n-well early in the ramp.
virep_ramp supply_ramp irep_ramp 0.7
vifb_ramp supply_ramp ifb_ramp 0.15

* ENABLED COPY
vsupply supply 0 {vdd}
ven en_source 0 pwl(0 0 21u 0 21.0001u {vdd})
ren en_source en 100
vband1 band1_source 0 0
rband1 band1_source band1 100
vband0 band0_source 0 {vdd}
rband0 band0_source band0 100
xenabled supply 0 en band1 band0 enb bit1 bit0 s1 s2 tp tn irep ifb sasilo_bias
cenb enb 0 60f
cbit1 bit1 0 150f
cbit0 bit0 0 80f
vs1 s1 0 0.8
vs2 s2 0 0.3
vtp tp 0 0.75
vtn tn 0 0.75
virep irep 0 1.1
vifb supply ifb 0.15

* Gear integration, because trapezoidal steps ring on the wide ifb mirror once the steps grow long.
.option method=gear

.control
set num_threads=1
save v(xramp.ref) v(xenabled.ref) i(vs1) i(vs2) i(vtp) i(vtn) i(virep) i(vifb)
tran 1n 22u 0 5n
let last = length(time) - 1
if abs(time[last] - 22u) > 1n
  echo "ERROR: the transient stopped at $&time[last] s"
  quit 1
end

* FIGURES
* The two copies have the same resistor at the same temperature, so the ratio of their ref voltages is the ratio of their reference currents.
let ref_ramp = v(xramp.ref)[last]
let ref_enabled = v(xenabled.ref)[last]
if ref_enabled < 0.2
  echo "ERROR: the enabled copy did not start, ref at $&ref_enabled V"
  quit 1
end
let start_ratio = ref_ramp / ref_enabled
let i_s1_ma = -1e3 * i(vs1)[last]
let i_s2_ma = -1e3 * i(vs2)[last]
let i_tp_ma = -1e3 * i(vtp)[last]
let i_tn_ma = -1e3 * i(vtn)[last]
let i_irep_ma = 1e3 * i(virep)[last]
let i_ifb_ma = -1e3 * i(vifb)[last]
echo "start_ratio = $&start_ratio"
echo "i_s1_ma = $&i_s1_ma"
echo "i_s2_ma = $&i_s2_ma"
echo "i_tp_ma = $&i_tp_ma"
echo "i_tn_ma = $&i_tn_ma"
echo "i_irep_ma = $&i_irep_ma"
echo "i_ifb_ma = $&i_ifb_ma"

* RUN TIME
rusage
.endc
.end
