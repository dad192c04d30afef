JUJAR channel loop gain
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


xdut elp eln vref out fb vdd 0 jujar_channel_open
* tap on the channel's vbp for the reference sense
vtap_vbp vbp xdut.vbp dc 0
* loop break: voltage injection, + on fb
vprobe fb out dc 0 ac 1
* current injection into fb
iprobe 0 fb dc 0 ac 0
vsp sp body dc 0
vsn sn body dc 0
* reference window at this corner
vwmin wmin refsense_lo dc 0
vwmax wmax refsense_hi dc 0

.control
op
let iref_na = i(vrefsense) * 1e9
let vout_dc_v = v(out)
let vref_dc_v = v(vref)
let vinp_dc_v = v(xdut.inp)
let vinm_dc_v = v(xdut.inm)
let vout_offset_mv = abs(vout_dc_v - vref_dc_v) * 1e3
let vsum_split_mv = abs(vinp_dc_v - vinm_dc_v) * 1e3
echo "iref_na = $&iref_na"
echo "vout_dc_v = $&vout_dc_v"
echo "vinp_dc_v = $&vinp_dc_v"
echo "vinm_dc_v = $&vinm_dc_v"
echo "vout_offset_mv = $&vout_offset_mv"
echo "vsum_split_mv = $&vsum_split_mv"
* liveness; ngspice's short transient fallback leaves the TOhm nodes apart
if iref_na < v(wmin)
  echo "dead: the reference current is below its window"
  quit 1
end
if iref_na > v(wmax)
  echo "out of window: the reference current is above its window"
  quit 1
end
if vout_offset_mv > 50
  echo "not live: the output is more than 50 mV from the mid-rail reference"
  quit 1
end
if vsum_split_mv > 10
  echo "not live: the summing nodes are more than 10 mV apart"
  quit 1
end
ac dec 20 1 100meg
let vr = v(out)
let vf = v(fb)
let vrr = real(vr)
let vri = imag(vr)
let vfr = real(vf)
let vfi = imag(vf)
set wr_singlescale
wrdata loop_v.txt vrr vri vfr vfi
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 100meg
* current from out into the joined node
let ir = -i(vprobe)
let if = ir + 1
let irr = real(ir)
let iri = imag(ir)
let ifr = real(if)
let ifi = imag(if)
wrdata loop_i.txt irr iri ifr ifi
.endc
.end
