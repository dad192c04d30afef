* jujar_caps: input and feedback capacitors
.subckt jujar_caps in sum fb
* Cin: 200 units of 40.8 um, simulated as one cap_cmim of their area and edge
xcin sum in cap_cmim w=577.7u l=577.7u
* Cf: two units of the same cell; gain 100 is a ratio of units
xcf1 sum fb cap_cmim w=40.8u l=40.8u
xcf2 sum fb cap_cmim w=40.8u l=40.8u
* wire load: Cin bottom plate to substrate, 0.33 mm2 of Metal5
xwin in 0 cparasitic c=2p
* wire load: summing-node route
xwsum sum 0 cparasitic c=30f
* wire load: Cf bottom plates and route to out
xwfb fb 0 cparasitic c=20f
.ends jujar_caps
