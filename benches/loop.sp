JUJAR channel: loop gain of the OTA in the capacitive feedback loop (jujar_channel_open)
* The loop is broken between the OTA's output vo_ota and the feedback node vo_fb (design review
* DR-9), on the same netlist as the closed channel. Two injections (Middlebrook's double
* injection): a series voltage, then a current into vo_fb. Figures pm_deg, ugf_hz from
* jujar/post.py loop; liveness first, as in the ac bench.
.include ../cells/jujar_ref.spice
.include ../cells/jujar_ota.spice
.include ../cells/jujar_buf.spice
.include ../cells/jujar_pr.spice
.include ../cells/jujar_caps.spice
.include ../cells/jujar_nwell.spice
.include ../cells/jujar_channel.spice
.include fixtures/electrode.spice
.include fixtures/channel_env.spice
.include fixtures/refsense.spice


xdut elp eln vref out vo_ota vo_fb vdd 0 jujar_channel_open
* bench tap on the channel's internal bias node vbp (its name after ngspice flattens the
* hierarchy), so the refsense fixture senses the reference from outside the IP; 0 V, no current
vtap_vbp vbp xdut.vbp dc 0
* the break: 0 V at DC, the voltage injection (+ on the forward side vo_fb)
vprobe vo_fb vo_ota dc 0 ac 1
* the current injection into vo_fb, off in the first run
iprobe 0 vo_fb dc 0 ac 0
vsp sp body dc 0
vsn sn body dc 0
* the reference's live window at this corner and temperature (refsense_lo, refsense_hi of
* fixtures/refsense.spice), copied to nodes the control block reads
vwmin wmin refsense_lo dc 0
vwmax wmax refsense_hi dc 0

.control
op
let iref_na = i(vrefsense) * 1e9
let vout_dc_v = v(out)
let vref_dc_v = v(vref)
echo "iref_na = $&iref_na"
echo "vout_dc_v = $&vout_dc_v"
* the summing nodes' DC levels, for the record
let vinp_v = v(xdut.inp)
let vinm_v = v(xdut.inm)
echo "vinp_dc_v = $&vinp_v"
echo "vinm_dc_v = $&vinm_v"
if iref_na < v(wmin)
  echo "dead: the reference current is below its window"
  quit 1
end
if iref_na > v(wmax)
  echo "out of window: the reference current is above its window"
  quit 1
end
* live: the output within 100 mV of the mid-rail reference. Its DC offset is the difference of
* the two pseudo-resistors' drops at their leakage currents (tens of mV, see the design notes) plus
* the OTA's and the buffer's offsets; a dead OTA or bias leaves the output near a rail.
let offset_mv = abs(vout_dc_v - vref_dc_v) * 1e3
echo "vout_offset_mv = $&offset_mv"
if offset_mv > 100
  echo "not live: the output is more than 100 mV from the mid-rail reference"
  quit 1
end
ac dec 20 1 100meg
let vr = v(vo_ota)
let vf = v(vo_fb)
let vrr = real(vr)
let vri = imag(vr)
let vfr = real(vf)
let vfi = imag(vf)
set wr_singlescale
wrdata loop_v.txt vrr vri vfr vfi
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 100meg
* current from the returned side (vo_ota) into the joined node; i(vprobe) flows from vo_fb to vo_ota
let ir = -i(vprobe)
let if = ir + 1
let irr = real(ir)
let iri = imag(ir)
let ifr = real(if)
let ifi = imag(if)
wrdata loop_i.txt irr iri ifr ifi
.endc
.end
