* Channel whose reference drives only the OTA
.subckt jujar_channel_open elp eln vref out fb vdd vss
xref pb nb vdd vss jujar_ref
xota inp inm vo pb nw vdd vss jujar_ota
xcp elp inp vref jujar_caps
.ends jujar_channel_open
