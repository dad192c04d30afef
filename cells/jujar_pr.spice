* jujar_pr: MOS pseudo-resistor from a summing node (`a`) to the reference or the feedback node
* (`b`). First cut: two anti-parallel pairs of diode-connected PMOS in series (a - m - b), bodies
* on vdd. No bias, no supply current (junction leakage only).
*
* Ports: a b vdd vss (vss carries only the inner node's wire load).
*
* Operating point: `a` carries the DC gate-tunnelling current of the OTA input device, a few pA
* of either sign (benches/pr.sp with the present OTA: +1.04 pA tt, +3.16 pA ss_cold, -68.1 pA
* ff_hot). In each pair the device that conducts it is a diode-connected PMOS in weak inversion,
* so each pair has r_inc ~ n U_T / |I| and the stack 2 n U_T / |I|. The stack doubles r_inc
* against one pair and halves the PR's noise current (2 q |I| / 2), at twice the DC drop.
*
* Not met (the architecture's sizing targets, f_L <= 1 Hz at ff_hot): r_inc >= 64 GOhm with
* Cf = 2.5 pF needs r_inc * |I| >= 4.4 V at -68 pA (0.07 V at tt). For any series chain of
* exponential elements (weak-inversion diodes, junctions) r_inc * |I| stays at or below the DC
* drop across the chain, so a diode chain needs volts of drop; a saturated device reaches it only
* if its current is set within about 2 % of the node's current, which no bias inside this cell
* can track (the node current changes sign between corners). No sweep of other structures (the
* Harrison pair, longer chains) is recorded yet; benches/pr.sp prints this cell's drop, r_inc and
* rectified shift at the node's current at each corner.
*
* Rectified shift, not met (target 700 uV at every corner): with a 50 mV peak, 1 MHz sine across
* the cell, benches/pr.sp reads -12.2 mV tt, -20.4 mV ss_cold and +11.8 mV ff_hot. Each
* conducting diode is exponential in its own source-to-gate voltage against a fixed body, so its
* mean current grows by about I0(a / n U_T) under a sine of peak a; the drop moves by about
* -n U_T ln I0(a / n U_T) a pair, whatever the current. A stack of N such elements with fixed
* gates and bodies does no better: the sine's common mode across each element adds up to the
* same second-order term.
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
xcw_m m vss cparasitic c=1f
.ends jujar_pr
