* JUJAR recording channel, the level above the leaf blocks (architecture, section Blocks).
* out - vref = (Cin/Cf) (v(elp) - v(eln)), Cin/Cf = 100 (40 dB); f_L = 1/(2 pi r_PR Cf);
* f_H about GBW Cf/(Cin+Cf+Cp).
* jujar_channel_open leaves the OTA's output (vo_ota) and the feedback node (vo_fb) apart so that
* the loop bench can break the loop there (design review DR-9); jujar_channel joins them.
* The leaf blocks (jujar_ref, jujar_ota, jujar_buf, jujar_pr, jujar_caps, jujar_nwell) are
* included by the benches; this file defines only the two levels above them.
.subckt jujar_channel_open elp eln vref out vo_ota vo_fb vdd vss
* bias: vbp feeds the OTA's tail and second-stage load, vbn the buffer's tail
xref vbp vbn vdd vss jujar_ref
* non-inverting side: Cin from the electrode elp to inp, Cf from inp to the reference
xcp elp inp vref jujar_caps
xprp inp vref vdd vss jujar_pr
* inverting side: Cin from eln to inm, Cf from inm to the feedback node
xcm eln inm vo_fb jujar_caps
xprm inm vo_fb vdd vss jujar_pr
* the OTA, its isolated well on the tail (port nw) and that well's junction to the substrate
xota inp inm vo_ota vbp nw vdd vss jujar_ota
xnw nw vss jujar_nwell
* five-transistor buffer from the feedback node to the sample load
xbuf vo_fb out vbn vdd vss jujar_buf
* wire load (estimate): OTA output to the buffer and Cf, 200 um of Metal2
xwfb vo_fb vss cparasitic c=20f
* wire load (estimate): buffer output to the pad of the sample load
xwout out vss cparasitic c=50f
.ends jujar_channel_open

.subckt jujar_channel elp eln vref out vdd vss
* the closed channel: the OTA's output is the feedback node
xch elp eln vref out vo vo vdd vss jujar_channel_open
.ends jujar_channel
