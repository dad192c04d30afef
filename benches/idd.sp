JUJAR channel: supply current (transient from the op, mean over a settled window)
* Mean current into the chip supply pin from 100 us to 200 us of a transient from the op, less
* the bench's reference sense device (fixtures/refsense.spice), which also hangs on vdd.
* Liveness: the reference current at the op and at the end of the window.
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
* bench tap on the channel's internal bias node vbp (its name after ngspice flattens the
* hierarchy), so the refsense fixture senses the reference from outside the IP; 0 V, no current
vtap_vbp vbp xdut.xch.vbp dc 0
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
let vinp_v = v(xdut.xch.inp)
let vinm_v = v(xdut.xch.inm)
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
