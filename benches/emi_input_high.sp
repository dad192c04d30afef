JUJAR EMI on the input at the highest summing-node level
.include fixtures/ota_follower.spice
* input level: above the highest summing-node level of any corner
.param vin_dc={vdd/2 + 0.1}
* input EMF peak
.param dvin=50m
vamp amp 0 dc {dvin}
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
set emi_source = vin
set emi_node = inp
.include fixtures/emi_control.spice
.endc
.end
