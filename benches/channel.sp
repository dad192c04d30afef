JUJAR channel main function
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
vsp sp body dc 0 sin(0 0.5m 40)
vsn sn body dc 0 sin(0 -0.5m 40)
* reference window at this corner
vwmin wmin refsense_lo dc 0
vwmax wmax refsense_hi dc 0

.control
* summing nodes, then the shared op and liveness
set sum_p = xdut.xch.inp
set sum_m = xdut.xch.inm
.include fixtures/channel_live.spice
save out sp sn body
tran 20u 200m
let vin = v(sp) - v(sn)
let vo = v(out)
set wr_singlescale
wrdata tran.txt vo vin
.endc
.end
