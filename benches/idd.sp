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
op
let iref_na = i(vrefsense) * 1e9
let vout_dc_v = v(out)
let vref_dc_v = v(vref)
let vinp_dc_v = v(xdut.xch.inp)
let vinm_dc_v = v(xdut.xch.inm)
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
