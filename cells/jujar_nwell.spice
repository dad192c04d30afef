* jujar_nwell: isolated well junction of the OTA
.subckt jujar_nwell nw vss
* the input pair's drawn well (layout/jujar_ota.py)
xd nw vss ddnwpsub w=65.23u l=31.38u
.ends jujar_nwell
