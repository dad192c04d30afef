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
* summing nodes, then the shared op and liveness
set sum_p = xdut.inp
set sum_m = xdut.inm
.include fixtures/channel_live.spice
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
