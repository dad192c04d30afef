* jujar_caps: the input and feedback capacitors of one side of the channel.
* Cin = 100 units from `in` (electrode side) to `sum` (the OTA's summing node); Cf = 1 unit from
* `sum` to `fb`. Gain Cin/Cf = 100 (40 dB) is a ratio of identical units, so it holds over process.
* Unit: cap_cmim 40.8 um x 40.8 um = 2.50 pF (1.5 fF/um2 area + 40 aF/um edge at cap_typ).
* Cin = 250 pF: set by the summing node's gate-tunnelling shot noise, which refers to the input as
* i_n / (2 pi f Cin) (design notes, summing-node budget); Cf = 2.5 pF sets f_L = 1/(2 pi r_PR Cf).
* MIM lies between Metal5 and TopMetal1 over the active circuit. Top plate (PLUS) on `sum`, so that
* the bottom plate's substrate capacitance loads the driven nodes `in` and `fb`, not the TOhm node.
* Cin is drawn as 100 unit cells (ten rows of ten, Cf in the middle) but is simulated as one
* cap_cmim of the same area and perimeter: each kit cap_cmim carries a 55 mOhm series resistor, and
* 100 of them in parallel on this TOhm node made ngspice's solution leak about 1.6 pA at 0.45 V
* (round-off; a 10 s transient of this cell alone, 0.45 V -> 0.386 V; one instance of the same
* area moved 36 uV), which is the size of the gate current that the node must carry.
.subckt jujar_caps in sum fb
* Cin: 408.5 um x 408.5 um = 250.35 pF, the area and edge of 100 units of 40.8 um
* (1.5 fF/um2 x 408.5^2 + 40 aF/um x 4 x 408.5 = 100 x 2.5035 pF); top plate on the summing node
xcin sum in cap_cmim w=408.5u l=408.5u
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
