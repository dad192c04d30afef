* jujar_pr: bias-tracking pseudo-resistor
.subckt jujar_pr a b vbp vbn vdd vss
* element: NMOS saturates for a above b, PMOS for a below b; both gates referred to b
* long L: a saturation current near the node's pA, for GOhm there
xmn a gn m vss sg13_lv_nmos w=0.15u l=280u ng=1
xmp m gp b b sg13_lv_pmos w=0.15u l=200u ng=1
* replicas on b: 50 fingers of the element's width at short L, so I_s barely moves over corners
xrn gn gn b vss sg13_lv_nmos w=7.5u l=4u ng=50
xrp gp gp b b sg13_lv_pmos w=7.5u l=4u ng=50
* replica currents: about I_u / 200 and I_u / 80, set for I_s near the node current
xsn gn vbp vdd vdd sg13_lv_pmos w=0.5u l=100u ng=1
xsp gp vbn vss vss sg13_lv_nmos w=0.5u l=40u ng=1
* wire load: inner node m
xcw_m m vss cparasitic c=1f
.ends jujar_pr
