JUJAR channel: input-referred noise from 1 Hz to 1 kHz (.noise on jujar_channel)
* Input-referred to the differential EMF at the electrodes (the source vsp; the gain from vsp to
* out is the channel's). The electrodes' 51 kOhm make their thermal noise. Liveness first.
* Figure: noise_uvrms (ngspice's integrated input noise, V rms, times 1e6).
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
vsp sp body dc 0 ac 1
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
noise v(out) vsp dec 20 1 1k
setplot noise2
let noise_uvrms = inoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
