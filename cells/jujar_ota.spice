* jujar_ota: two-stage Miller OTA of the recording channel.
* PMOS input pair in its own n-well, bodies on the tail node (port nw); NMOS mirror load;
* NMOS common-source output device with a PMOS load from vbp; Cc (cap_cmim) and Rz (rhigh) in
* series from out to the first-stage output, so nothing on VDD couples into a high-impedance node
* (the architecture, design rules 1 and 2).
* Bias: vbp is the gate of the unit PMOS w=4u l=4u carrying I_u (200 nA at tt); k units are one
* device of w=k*4u, ng=k, l=4u. Own current 13 units: 2.62 uA at tt, 1.66 ss_cold, 4.86 ff_hot
* (follower op, signoff sim follower). Gate load on vbp: tail + output load, 13 units of 16 um2.
* Ports: inp (non-inverting), inm (inverting), out, vbp, nw (tail = well of the pair), vdd, vss.
*
* Input-induced shift (design review DR-3, bench emi_input). A disturbance on inp rectifies in
* the pair as |v_gs1|^2 - |v_gs2|^2, which differ when the tail does not sit at the common mode
* of the two gates. The tail's capacitance to ground (the well junction on nw, the pair's and the
* tail device's junctions) draws a current that the pair must supply. At 1 MHz, above the
* follower's unity-gain frequency, the output lags the input, so the common mode carries a part in
* quadrature with the difference, and the error rectifies. Two cures:
*  - gate-to-tail capacitors xcx1, xcx2: the tail follows the gates through them, and the error
*    shrinks as c / (2 C), with c the tail-to-ground and C the gate-to-tail capacitance a side;
*  - gate resistors xrg1, xrg2: with the gate's load they cut the gate swing at 1 MHz and above
*    (v(g1)/v(inp) 0.84 at 1 MHz, -3 dB at 2.6 MHz in the follower at tt, scratch .ac); on inp
*    this lies outside the follower's loop, on inm inside it, where Rz returns its phase.
* emi_input 1 MHz shift (signoff sim emi_input): 93.6 uV ss_cold, 111.5 tt, 132.9 ff_hot; before
* (3 tail units, 75 kOhm gate resistors, no Cx) 1209 / 906 / 760. Scratch follower transients at
* 1 MHz, 50 mV, with the fixture's well junction xnw removed: 49 uV ss_cold, 54 tt, so about half
* of what remains comes from the well and half from the OTA's own tail capacitance.
.subckt jujar_ota inp inm out vbp nw vdd vss
* tail: 5 units (1.0 uA at tt, 500 nA a side): gm1 against Cc below for the channel's bandwidth;
* the follower's low-frequency GBW (|T| at 10 kHz times 10 kHz, scratch .ac of the follower
* fixture) reads 249 kHz ss_cold, 388 tt, 680 ff_hot (before: 292 / 455 / 801), and the channel's
* f_high 3748 Hz at tt (signoff sim ac; before 4575). The tail node drives 2 x 8 pF of Cx.
* l=4u as the unit for matching to the reference
xtail nw vbp vdd vdd sg13_lv_pmos w=20u l=4u ng=5
* input pair: W L = 400 um2 each for flicker noise (about 5e-10 V2 um2/(W L) at 1 Hz); L=2u keeps
* gate tunnelling low at this current; 20 fingers of 10 um for a common-centroid layout
xp1 o1 g1 nw nw sg13_lv_pmos w=200u l=2u ng=20
xp2 d1 g2 nw nw sg13_lv_pmos w=200u l=2u ng=20
* matched gate resistors (DR-3): rppd, 4 segments of 12 um, 0.5 um wide (b odd: the kit's PCell
* draws broken rppd for some even b), 25.6 kOhm at tt, 28.1 ss_cold, 23.3 ff_hot (op of the
* device alone). With 3 segments of 4 um (7 kOhm at tt) in place of these, all else as here, the
* 1 MHz shift at ss_cold reads 179 uV (scratch follower transient). Their thermal noise is below
* that of the earlier 2 x 75 kOhm: channel noise 6.35 uVrms at tt (signoff sim noise; before
* 6.57). Body on vss (substrate under the poly).
xrg1 inp g1 vss rppd w=0.5u l=12u b=3
xrg2 inm g2 vss rppd w=0.5u l=12u b=3
* gate-to-tail capacitors (DR-3): cap_cmim 74 um square, 8.23 pF at tt (9.05 ss_cold, 7.41
* ff_hot; .ac of the device alone), one a side, matched. 1 MHz shift at ss_cold with all else as
* here (scratch follower transients): 281 uV with 52 um, 153 uV with 64 um. Split of the input
* disturbance at 10 MHz (signoff sim split): 0.035 % ss_cold, 0.048 % tt, 0.068 % ff_hot (before
* 1.12 / 1.13 / 1.11 %). Top plate (the kit's PLUS) on the tail, Metal5 bottom plate on the gate,
* so the bottom plate's parasitic to the substrate (not in the kit's model) loads the two gates
* alike and not the tail. MIM lies over the active circuit.
xcx1 nw g1 cap_cmim w=74u l=74u
xcx2 nw g2 cap_cmim w=74u l=74u
* NMOS mirror load: 7 fingers of 1 um x 32 um at about 71 nA each (tt). Long L for flicker
* noise. W/L = 7/32 keeps it in moderate inversion, so its saturation voltage stays below v(o1)
* at ff_hot (DR-8: the mirror's V_DS is v(o1)).
xn1 d1 d1 vss vss sg13_lv_nmos w=7u l=32u ng=7
xn2 o1 d1 vss vss sg13_lv_nmos w=7u l=32u ng=7
* output device: short L (1 um) for gm2 per unit of gate capacitance, so the first-stage node
* carries tens of fF and the second pole sits near gm2/C_load. W sized for DR-8 and for the
* systematic offset: v(o1) 0.268 V ff_hot (>= 0.22 V), 0.303 tt, 0.349 ss_cold; follower output
* within 0.36 mV of 0.5 V at each corner (signoff sim follower)
xn3 out o1 vss vss sg13_lv_nmos w=1.6u l=1u ng=2
* output load: 8 units (1.6 uA at tt): the output stage's current sets gm2 against the 1 pF
* follower load and the gate network, which loads out through the inverting gate resistor
xpl out vbp vdd vdd sg13_lv_pmos w=32u l=4u ng=8
* Miller capacitor: cap_cmim 64 um square, 6.15 pF at tt (6.77 ss_cold, 5.54 ff_hot; .ac of the
* device alone); GBW = gm1/(2 pi Cc) with the 5-unit tail
xcc out xz cap_cmim w=64u l=64u
* nulling resistor: rhigh, the reference's own material, so Rz*gm2 tracks over corners
* (I_u ~ 1/R_rhigh); 156 kOhm at tt, 207 ss_cold, 106 ff_hot (w=0.5u l=48u, op of the device
* alone). The left-half-plane zero 1/(2 pi Cc (Rz - 1/gm2)) returns the phase that the
* inverting gate's network takes: follower PM 80.7 deg ss_cold, 75.5 tt, 67.9 ff_hot (signoff sim
* follower); with l=24u (half this Rz), 63.2 / 56.1 / 45.5 (scratch .ac of the same fixture).
xrz xz o1 vss rhigh w=0.5u l=48u
* wire loads, estimated before layout: first-stage output o1 (pair drain to mirror and output
* gate, about 100 um of Metal2) and out (output device to Cc and the port, about 100 um)
xcw1 o1 vss cparasitic c=20f
xcw2 out vss cparasitic c=20f
.ends jujar_ota
