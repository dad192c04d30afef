JUJAR channel baseline under a supply disturbance
.include ../cells/jujar_ref.spice
.include ../cells/jujar_ota.spice
.include ../cells/jujar_buf.spice
.include ../cells/jujar_pr.spice
.include ../cells/jujar_caps.spice
.include ../cells/jujar_nwell.spice
.include ../cells/jujar_channel.spice
.include fixtures/electrode.spice
.include fixtures/refsense.spice
* phase copies of the channel and their rest copies, made at each run by jujar.baseline
.include fixtures/phase.spice

* supply EMF peak
.param dvdd=50m
vamp amp 0 dc {dvdd}

* channel: supply EMF behind 50 ohm, no decoupling
vsup vsup_src 0 dc {vdd} ac 1
rsup vsup_src vdd 50
* mid-rail reference behind 10 kOhm
vmid vmid_src 0 dc {vdd/2}
rmid vmid_src vref 10k
* sample load: 2 pF cap_cmim
xcload out 0 cap_cmim w=36.5u l=36.5u
* leads at rest
vsp sp body dc 0
vsn sn body dc 0
xdut elp eln vref out vdd 0 jujar_channel
* tap on the channel's vbp for the reference sense
vtap_vbp vbp xdut.xch.vbp dc 0
vwmin wmin refsense_lo dc 0
vwmax wmax refsense_hi dc 0

.control
* summing nodes, then the shared op and liveness
set sum_p = xdut.xch.inp
set sum_m = xdut.xch.inm
.include fixtures/channel_live.spice
* supply sine at 1, 10, 100 MHz and 1 GHz
let ampv = v(amp)
set phamp = "$&ampv"
set phsource = vsup
set phout = out
set phtags = ( shift_1meg shift_10meg shift_100meg shift_1g )
set phfreqs = ( 1e6 1e7 1e8 1e9 )
* 5 % of the row's limit
set phfloor_max = 50
.include fixtures/phase_control.spice
.endc
.end
