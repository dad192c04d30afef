* jujar_caps: the input and feedback capacitors of one side of the channel.
* Cin = 100 units from `in` (electrode side) to `sum` (the OTA's summing node); Cf = 1 unit from
* `sum` to `fb`. Gain Cin/Cf = 100 (40 dB) is a ratio of identical units, so it holds over process.
* Unit: cap_cmim 40.8 um x 40.8 um = 2.50 pF (1.5 fF/um2 area + 40 aF/um edge at cap_typ).
* Cin = 250 pF: set by the summing node's gate-tunnelling shot noise, which refers to the input as
* i_n / (2 pi f Cin) (design notes, summing-node budget); Cf = 2.5 pF sets f_L = 1/(2 pi r_PR Cf).
* MIM lies between Metal5 and TopMetal1 over the active circuit. Top plate (PLUS) on `sum`, so that
* the bottom plate's substrate capacitance loads the driven nodes `in` and `fb`, not the TOhm node.
* Units are separate instances (matching: never m); ten rows of ten for Cin.
.subckt jujar_caps in sum fb
* Cin: ten rows of ten units
xr0 in sum jujar_caps_row10
xr1 in sum jujar_caps_row10
xr2 in sum jujar_caps_row10
xr3 in sum jujar_caps_row10
xr4 in sum jujar_caps_row10
xr5 in sum jujar_caps_row10
xr6 in sum jujar_caps_row10
xr7 in sum jujar_caps_row10
xr8 in sum jujar_caps_row10
xr9 in sum jujar_caps_row10
* Cf: one unit, the same cell as every Cin unit, placed in the middle of the array
xcf sum fb cap_cmim w=40.8u l=40.8u
* wire load (estimate): bottom plate of 101 units (0.17 mm2 of Metal5) to the substrate,
* about 6 aF/um2, on the driven electrode side
xwin in 0 cparasitic c=1p
* wire load (estimate): summing-node routing, 300 um of Metal5 at 0.1 fF/um
xwsum sum 0 cparasitic c=30f
* wire load (estimate): bottom plate of Cf and its route to the OTA output
xwfb fb 0 cparasitic c=20f
.ends jujar_caps

* ten unit capacitors of Cin, each its own instance (one row of the array)
.subckt jujar_caps_row10 bot top
xc0 top bot cap_cmim w=40.8u l=40.8u
xc1 top bot cap_cmim w=40.8u l=40.8u
xc2 top bot cap_cmim w=40.8u l=40.8u
xc3 top bot cap_cmim w=40.8u l=40.8u
xc4 top bot cap_cmim w=40.8u l=40.8u
xc5 top bot cap_cmim w=40.8u l=40.8u
xc6 top bot cap_cmim w=40.8u l=40.8u
xc7 top bot cap_cmim w=40.8u l=40.8u
xc8 top bot cap_cmim w=40.8u l=40.8u
xc9 top bot cap_cmim w=40.8u l=40.8u
.ends jujar_caps_row10
