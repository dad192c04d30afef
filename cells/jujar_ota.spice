* jujar_ota: two-stage Miller OTA of the recording channel.
* PMOS input pair in its own n-well, bodies on the tail node (port nw); NMOS mirror load;
* NMOS common-source output device with a PMOS load from vbp; Cc (cap_cmim) and Rz (rhigh) in
* series from out to the first-stage output, so nothing on VDD couples into a high-impedance node
* (the architecture, design rules 1 and 2).
* Bias: vbp is the gate of the unit PMOS w=4u l=4u carrying I_u (200 nA at tt); k units are one
* device of w=k*4u, ng=k, l=4u. Own current 9 units: 1.8 uA at tt (follower op: 1.81 uA).
* Gate load on vbp: tail + output load, 9 units of 16 um2 (about 0.8 pF).
* Ports: inp (non-inverting), inm (inverting), out, vbp, nw (tail = well of the pair), vdd, vss.
.subckt jujar_ota inp inm out vbp nw vdd vss
* tail: 3 units (600 nA at tt, 300 nA a side): gm1 about 9.5 uS, so GBW = gm1/(2 pi Cc); the
* follower's loop gain times frequency at 10 kHz reads 454 kHz tt, 291 kHz ss_cold (0.65x
* current), 800 kHz ff_hot; l=4u as the unit for matching to the reference
xtail nw vbp vdd vdd sg13_lv_pmos w=12u l=4u ng=3
* input pair: W L = 400 um2 each for flicker noise (about 5e-10 V2 um2/(W L) at 1 Hz); L=2u keeps
* gate tunnelling low at this current; 20 fingers of 10 um for a common-centroid layout
xp1 o1 g1 nw nw sg13_lv_pmos w=200u l=2u ng=20
xp2 d1 g2 nw nw sg13_lv_pmos w=200u l=2u ng=20
* matched gate resistors (design review DR-3): rppd, 6 segments of 24 um, 0.5 um wide, 75 kOhm
* each (op at tt), a pole with the pair's gate capacitance (about 0.9 pF a side) of a few MHz.
* Above it they cut the gate swing, so the uneven split of an input disturbance across the pair
* (the well's junction loads the tail) no longer reaches the gates: benches/split.sp reads 1.1 %
* at 10 MHz and under 0.04 % at 100 MHz and 1 GHz, against 8 to 10 % without them. Cost, in the
* follower runs with the Rz below: 12 deg of phase margin at tt, 9 at ss_cold, 17 at ff_hot
* (hence the larger Rz), and 0.23 uVrms more output noise at tt (1 Hz-1 kHz, 5.35 to 5.58:
* thermal noise of the two resistors). Body on vss (substrate under the poly).
xrg1 inp g1 vss rppd w=0.5u l=24u b=5
xrg2 inm g2 vss rppd w=0.5u l=24u b=5
* NMOS mirror load: 4 fingers of 1 um x 32 um at 75 nA each. Long L for flicker noise: in the
* follower's .noise at tt (1 Hz-1 kHz, at the output), 7.8 uVrms with 1.5 um x 12 um, 5.9 with
* 3 um x 24 um, 5.6 with this one. W/L = 1/8 keeps it in moderate inversion (Vgs 0.29 V tt,
* 0.30 V ff_hot and ss_cold), so its saturation voltage stays below v(o1) at ff_hot (DR-8: the
* mirror's V_DS is v(o1); 63 mV of margin over the model's vdss there). Its gate area
* (128 um2 a device) sets the mirror pole, which costs the follower phase: PM 65 deg at ff_hot
* against 77 with 1.5 um x 12 um.
xn1 d1 d1 vss vss sg13_lv_nmos w=4u l=32u ng=4
xn2 o1 d1 vss vss sg13_lv_nmos w=4u l=32u ng=4
* output device: short L (1 um) for gm2 per unit of gate capacitance, so the first-stage node
* carries tens of fF, not tenths of a pF, and the second pole sits near gm2/C_load. W sized for
* design review DR-8: at its 1.2 uA (tt) v(o1) = Vgs is 0.30 V tt, 0.26 V ff_hot (>= 0.22 V),
* 0.35 V ss_cold; gm2 about 21 uS tt. Its Vgs matches the mirror's within 50 mV, so the
* systematic offset stays under 0.5 mV at the follower's op.
xn3 out o1 vss vss sg13_lv_nmos w=1.2u l=1u ng=2
* output load: 6 units (1.2 uA at tt): the output stage's current sets gm2 against the 1 pF
* follower load
xpl out vbp vdd vdd sg13_lv_pmos w=24u l=4u ng=6
* Miller capacitor: GBW = gm1/(2 pi Cc), gm1 about 9.5 uS at 300 nA -> 3.2 pF;
* cap_cmim about 1.5 fF/um2 -> 46 um x 46 um
xcc out xz cap_cmim w=46u l=46u
* nulling resistor: rhigh, the reference's own material, so Rz*gm2 tracks over corners
* (I_u ~ 1/R_rhigh); 130 kOhm at tt (w=0.5u l=40u, op at tt), about 2.8/gm2: the zero
* lands in the left half plane below the second pole and returns the phase that the gate
* resistors' pole takes (follower PM at ff_hot 65 deg)
xrz xz o1 vss rhigh w=0.5u l=40u
* wire loads, estimated before layout: first-stage output o1 (pair drain to mirror and output
* gate, about 100 um of Metal2) and out (output device to Cc and the port, about 100 um)
xcw1 o1 vss cparasitic c=20f
xcw2 out vss cparasitic c=20f
.ends jujar_ota
