JUJAR EMI on the supply, 100 mV
.include fixtures/ota_follower.spice
* supply EMF peak, stretch case
.param dvdd=100m
vamp amp 0 dc {dvdd}
* resolution check, 0 in CI
.param emi_fine=0
vfine fine 0 dc {emi_fine}
* unity feedback
vfb out fb dc 0
* reference live window
vwin_lo win_lo refsense_lo dc 0
vwin_hi win_hi refsense_hi dc 0

.control
* disturbed source, node saved beside out
set emi_source = vsup
set emi_node = vdd
.include fixtures/emi_control.spice
.endc
.end
