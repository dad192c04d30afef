* Channel with two references
.subckt jujar_channel_open elp eln vref out fb vdd vss
xref1 pb nb vdd vss jujar_ref
xref2 pb2 nb2 vdd vss jujar_ref
xprp inp vref pb nb vdd vss jujar_pr
.ends jujar_channel_open
