JUJAR channel recovery
.include ../cells/jujar_ref.spice
.include ../cells/jujar_ota.spice
.include ../cells/jujar_buf.spice
.include ../cells/jujar_pr.spice
.include ../cells/jujar_caps.spice
.include ../cells/jujar_nwell.spice
.include ../cells/jujar_channel.spice
.include fixtures/electrode.spice
.include fixtures/refsense.spice

* case: lead 0 power-up, 1 step on elp, 2 step on eln
.param lead = 0
.param step_mv = 300
* edge of the supply ramp or the step
.param edge_us = 10
* event time
.param t_event = 10m
* record length in slow time constants
.param rec_taus = 12
* time points of the record at least
.param rec_points = 100000

* supply and mid-rail: from 0 at the event for power-up, steady otherwise
.param v0 = {lead == 0 ? 0 : vdd}
vsup vsup_src 0 dc {vdd} pwl(0 {v0} {t_event} {v0} {t_event + edge_us * 1e-6} {vdd})
rsup vsup_src vdd 1
vmid vmid_src 0 dc {vdd/2} pwl(0 {v0/2} {t_event} {v0/2} {t_event + edge_us * 1e-6} {vdd/2})
rmid vmid_src vref 10k
* sample load: 2 pF cap_cmim
xcload out 0 cap_cmim w=36.5u l=36.5u

* lead EMFs on the body side of each electrode
.param step_v = {step_mv * 1e-3}
.param ep = {lead == 1 ? step_v : 0}
.param en = {lead == 2 ? step_v : 0}
vsp sp body dc 0 pwl(0 0 {t_event} 0 {t_event + edge_us * 1e-6} {ep})
vsn sn body dc 0 pwl(0 0 {t_event} 0 {t_event + edge_us * 1e-6} {en})

xdut elp eln vref out vdd 0 jujar_channel
* tap on the channel's vbp for the reference sense
vtap_vbp vbp xdut.xch.vbp dc 0
* reference window at this corner
vwmin wmin refsense_lo dc 0
vwmax wmax refsense_hi dc 0
* ac probe current into the non-inverting summing node
iprobe 0 xdut.xch.inp dc 0 ac 1

.csparam cond_lead = {lead}
.csparam cond_step_mv = {lead == 0 ? 0 : step_mv}
.csparam cond_edge_us = {edge_us}
.csparam t_event_s = {t_event}
.csparam n_taus = {rec_taus}
.csparam n_points = {rec_points}

.control
echo "lead = $&cond_lead"
echo "step_mv = $&cond_step_mv"
echo "edge_us = $&cond_edge_us"
* summing nodes, then the shared op and liveness at the full supply
set sum_p = xdut.xch.inp
set sum_m = xdut.xch.inm
.include fixtures/channel_live.spice
let vout_op_mv = (vout_dc_v - vref_dc_v) * 1e3
echo "vout_op_mv = $&vout_op_mv"
let vout_op_v = vout_dc_v - vref_dc_v
echo "$&vout_op_v" > op.txt

* ---- slow time constant at the op ----
* the non-inverting node: its pseudo-resistor against Cin, Cf and the gate
ac lin 1 1m 1m
let yp = 1 / v(xdut.xch.inp)
let tau_s = imag(yp) / (2 * pi * 1e-3 * real(yp))
let r_pr_gohm = 1e-9 / real(yp)
let c_node_pf = 1e12 * imag(yp) / (2 * pi * 1e-3)
echo "r_pr_gohm = $&r_pr_gohm"
echo "c_node_pf = $&c_node_pf"
echo "tau_slow_s = $&tau_s"
if tau_s <= 0
  echo "recovery: no slow time constant at the op"
  quit 1
end

* ---- record ----
let rec_s = t_event_s + n_taus * tau_s
let tmax_s = rec_s / n_points
let tstep_s = tmax_s / 10
echo "rec_s = $&rec_s"
* kept as variables across plots
set rec_v = "$&rec_s"
* the default trtol steps over the loop leaving saturation
option trtol=1
save out vref vdd sp sn body xdut.xch.inp xdut.xch.inm i(vrefsense) refsense_lo refsense_hi
tran $&tstep_s $&rec_s 0 $&tmax_s
let vo = v(out)
let vr = v(vref)
let vp = v(xdut.xch.inp)
let vm = v(xdut.xch.inm)
let vs = v(vdd)
if cond_lead = 0
  let stim = v(vdd)
end
if cond_lead = 1
  let stim = v(sp) - v(body)
end
if cond_lead = 2
  let stim = v(sn) - v(body)
end
set wr_singlescale
wrdata record.txt vo vr vp vm vs stim
* a transient that stopped early leaves a short record
let tv = time
let nt = length(tv)
let t_end = tv[nt-1]
let rec_s = $rec_v
if t_end < rec_s * (1 - 1e-6)
  echo "recovery: the transient stopped at $&t_end s of $rec_v s"
  quit 1
end

* ---- liveness at the end of the record ----
let n = length(vo)
let iend = 1e9 * i(vrefsense)
let iref_end_na = iend[n-1]
let lo = v(refsense_lo)
let hi = v(refsense_hi)
let lo_end = lo[n-1]
let hi_end = hi[n-1]
echo "iref_end_na = $&iref_end_na"
if iref_end_na < lo_end
  echo "dead: the reference current is below its window at the end of the record"
  quit 1
end
if iref_end_na > hi_end
  echo "out of window: the reference current is above its window at the end of the record"
  quit 1
end
.endc
.end
