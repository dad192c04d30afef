* jujar_ota: two-stage Miller OTA of the recording channel.
* PMOS input pair in its own n-well, bodies on the tail node (port nw); NMOS mirror load;
* NMOS common-source output device with a PMOS load from vbp; Cc (cap_cmim) and Rz (rhigh) in
* series from out to the first-stage output, so nothing on VDD couples into a high-impedance node
* (the architecture, design rules 1 and 2).
* Bias: vbp is the gate of the unit PMOS w=4u l=4u carrying I_u (200 nA at tt); k units are one
* device of w=k*4u, ng=k, l=4u.
* Ports: inp (non-inverting), inm (inverting), out, vbp, nw (tail = well of the pair), vdd, vss.
.subckt jujar_ota inp inm out vbp nw vdd vss
* tail: 3 units (600 nA at tt, 300 nA a side) so that GBW holds about 400 kHz at tt with margin
* for the 0.65x current at ss_cold; l=4u as the unit for matching to the reference
xtail nw vbp vdd vdd sg13_lv_pmos w=12u l=4u ng=3
* input pair: W L = 400 um2 each for flicker noise (about 5e-10 V2 um2/(W L) at 1 Hz); L=2u keeps
* gate tunnelling low at this current; 20 fingers of 10 um for a common-centroid layout
xp1 o1 inp nw nw sg13_lv_pmos w=200u l=2u ng=20
xp2 d1 inm nw nw sg13_lv_pmos w=200u l=2u ng=20
* NMOS mirror load: 0.5 um x 12 um fingers at 100 nA each (3 a side); W/L=1/24 puts Vgs at
* 0.30 V tt, 0.29 V ff_hot, 0.33 V ss_cold (design review DR-8: >= 0.22 V); long L for flicker
* noise and output resistance
xn1 d1 d1 vss vss sg13_lv_nmos w=1.5u l=12u ng=3
xn2 o1 d1 vss vss sg13_lv_nmos w=1.5u l=12u ng=3
* output device: the same 0.5 um x 12 um finger at the same 100 nA per finger (8 fingers,
* 800 nA), so its Vgs equals the mirror's and the first stage has no systematic offset
xn3 out o1 vss vss sg13_lv_nmos w=4u l=12u ng=8
* output load: 4 units (800 nA at tt), gm2 about 25 uS puts the second pole near 3 MHz with 1 pF
xpl out vbp vdd vdd sg13_lv_pmos w=16u l=4u ng=4
* Miller capacitor: GBW = gm1/(2 pi Cc), gm1 about 9 uS at 300 nA -> 3.2 pF for about 450 kHz;
* cap_cmim about 1.5 fF/um2 -> 46 um x 46 um
xcc out xz cap_cmim w=46u l=46u
* nulling resistor: rhigh, the reference's own material, so Rz*gm2 tracks over corners
* (I_u ~ 1/R_rhigh); about 1.3/gm2 = 52 kOhm at tt, w=0.5u l=18u in rhigh
xrz xz o1 vss rhigh w=0.5u l=18u
* wire load: first-stage output and out, estimated before layout
cw1 o1 vss 20f
cw2 out vss 20f
.ends jujar_ota
