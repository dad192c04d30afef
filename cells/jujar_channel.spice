* jujar_channel: recording channel
.subckt jujar_channel_open elp eln vref out fb vdd vss
* bias
xref vbp vbn vdd vss jujar_ref
* non-inverting side
xcp elp inp vref jujar_caps
xprp inp vref vbp vbn vdd vss jujar_pr
* inverting side, fed back from the buffer output
xcm eln inm fb jujar_caps
xprm inm fb vbp vbn vdd vss jujar_pr
* amplifier and its well junction
xota inp inm vo vbp nw vdd vss jujar_ota
xnw nw vss jujar_nwell
* buffer inside the loop
xbuf vo out vbn vdd vss jujar_buf
* wire load: OTA output to buffer
xwvo vo vss cparasitic c=20f
* wire load: buffer output to Cf, pseudo-resistor and pad
xwout out vss cparasitic c=50f
.ends jujar_channel_open

.subckt jujar_channel elp eln vref out vdd vss
xch elp eln vref out out vdd vss jujar_channel_open
.ends jujar_channel
