JUJAR channel gain and band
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

xdut elp eln vref out vdd 0 jujar_channel
* tap on the channel's vbp for the reference sense
vtap_vbp vbp xdut.xch.vbp dc 0
* differential signal at the lead EMFs
vsp sp body dc 0 ac 0.5
vsn sn body dc 0 ac 0.5 180
* reference window at this corner
vwmin wmin refsense_lo dc 0
vwmax wmax refsense_hi dc 0

.control
* summing nodes, then the shared op and liveness
set sum_p = xdut.xch.inp
set sum_m = xdut.xch.inm
.include fixtures/channel_live.spice
ac dec 20 1m 1meg
let h = v(out) / (v(sp) - v(sn))
let hr = real(h)
let hi = imag(h)
set wr_singlescale
wrdata ac.txt hr hi
.endc
.end
