JUJAR channel supply current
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
vsp sp body dc 0
vsn sn body dc 0
* reference window at this corner
vwmin wmin refsense_lo dc 0
vwmax wmax refsense_hi dc 0

.control
* summing nodes, then the shared op and liveness
set sum_p = xdut.xch.inp
set sum_m = xdut.xch.inm
.include fixtures/channel_live.spice
save vsup#branch vrefsense#branch wmin wmax
tran 0.2u 200u
meas tran isup_a avg i(vsup) from=100u to=200u
meas tran isense_a avg i(vrefsense) from=100u to=200u
meas tran iref_end_a find i(vrefsense) at=200u
let iref_end_na = iref_end_a * 1e9
echo "iref_end_na = $&iref_end_na"
if iref_end_na < v(wmin)
  echo "dead: the reference current left its window during the run"
  quit 1
end
let idd_ua = (-isup_a - isense_a) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
