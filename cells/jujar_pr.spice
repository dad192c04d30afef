* jujar_pr: MOS pseudo-resistor from a summing node (`a`) to the reference or the feedback node
* (`b`). First cut: two anti-parallel pairs of diode-connected PMOS in series (a - m - b), bodies
* on vdd. No bias, no supply current (junction leakage only).
*
* Ports: a b vdd vss (vss is not used inside: it stays in the port list of the channel's blocks).
*
* Operating point: `a` carries the DC gate-tunnelling current of the OTA input device, a few pA
* of either sign (provisional: +4.7 pA tt, +3.7 pA ss_cold, -31 pA ff_hot). In each pair the
* device that conducts it is a diode-connected PMOS in weak inversion, so each pair has
* r_inc ~ n U_T / |I| and the stack 2 n U_T / |I|: about 10 GOhm at tt and ss_cold, 3 GOhm at
* ff_hot. The stack doubles r_inc against one pair, halves the PR's noise current (2 q |I| / 2)
* and halves its rectification of a disturbance across it (each pair sees half of it), at twice
* the DC drop.
*
* Not met (the architecture's sizing targets, f_L <= 1 Hz at ff_hot): r_inc >= 64 GOhm with
* Cf = 2.5 pF needs r_inc * |I| >= 2.0 V at -31 pA (0.30 V at tt). For any series chain of
* exponential elements (weak-inversion diodes, junctions) r_inc * |I| stays at or below the DC
* drop across the chain, so a diode chain needs volts of drop; a saturated device reaches it only
* if its current is set within about 2 % of the node's current, which no bias inside this cell
* can track (the node current changes sign between corners). Sweeps of the Harrison pair, chains
* and anti-parallel pairs are recorded in the datasheet notes.
*
* Bodies on vdd: the body effect keeps each device's zero-bias current far below the node
* current at every corner (0 C to 70 C), so the diodes stay exponential (r_inc = n U_T / |I|)
* instead of turning into a GOhm-scale linear leak at ff_hot.

.subckt jujar_pr a b vdd vss
* mpa1: pair 1, conducts a -> m (source a, gate and drain m); 4 um / 1 um: the zero-bias current
* stays well below the node current at ff_hot, and the drop at ss_cold below 0.3 V
xmpa1 m m a vdd sg13_lv_pmos w=4u l=1u ng=1
* mpa2: pair 1, conducts m -> a; same size as mpa1 so the element is symmetric about zero current
xmpa2 a a m vdd sg13_lv_pmos w=4u l=1u ng=1
* mpb1: pair 2, conducts m -> b; same size: the two pairs split a disturbance evenly
xmpb1 b b m vdd sg13_lv_pmos w=4u l=1u ng=1
* mpb2: pair 2, conducts b -> m; same size as mpb1
xmpb2 m m b vdd sg13_lv_pmos w=4u l=1u ng=1
* wire load (estimate): inner node m, about 10 um of Metal1
cw_m m vss 1f
.ends jujar_pr
