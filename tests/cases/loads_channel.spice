* Channel with two loads on each bias net
.subckt jujar_channel_open elp eln vref out fb vdd vss
xref pb nb vdd vss jujar_ref
xcp elp inp vref jujar_caps
xprp inp vref pb nb vdd vss jujar_pr
xota inp inm vo pb nw vdd vss jujar_ota
xnw nw vss jujar_nwell
xbuf vo out nb vdd 0 jujar_buf
xwvo vo vss cparasitic c=20f
xsense s1 pb vdd vdd sg13_lv_pmos w=1u l=4u ng=1
.ends jujar_channel_open
