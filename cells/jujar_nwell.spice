* jujar_nwell: the junction of the OTA's isolated n-well to the p-substrate, the kit's ddnwpsub.
* Magic's extraction of this kit carries no n-well capacitance, so every level above the OTA
* (the follower fixture included) hangs this cell on the OTA's port nw.
.subckt jujar_nwell nw vss
* well of the drawn pair: two 200/2 um devices in 20 fingers each, dummies and ntap ring, first
* estimate 64 um x 30 um until the OTA is drawn; one parameter for the channel and the fixture
.param wellw=64u welll=30u
xd nw vss ddnwpsub w=wellw l=welll
.ends jujar_nwell
