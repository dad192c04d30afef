* jujar_nwell: isolated well junction of the OTA
.subckt jujar_nwell nw vss
* estimate of the drawn pair's well until the OTA is drawn
.param wellw=64u welll=30u
xd nw vss ddnwpsub w=wellw l=welll
.ends jujar_nwell
