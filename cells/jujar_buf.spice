* jujar_buf: five-transistor unity-gain buffer from the feedback node to the 2 pF sample load.
*
* Ports: in out vbn vdd vss.
*   in:  non-inverting input (the channel's feedback node, at the mid-rail reference, +-0.2 V of
*        signal); the inverting input is tied to `out` inside.
*   out: drives the 2 pF cap_cmim sample load.
*   vbn: the bias interface's NMOS gate; the tail is k = 2 unit NMOS devices (2 x I_u, 400 nA at
*        tt, about 0.26 uA at ss_cold and 0.68 uA at ff_hot).
*
* Topology: NMOS pair mn1 (gate `in`, drain on the mirror diode) and mn2 (gate and drain on
* `out`), PMOS mirror mp3 (diode) / mp4 (output), NMOS tail mn5. The output node with the 2 pF
* load is the only high-impedance node, so it is the dominant pole: UGF ~ gm1 / (2 pi 2 pF),
* about 0.5 MHz; the mirror pole and its doublet sit an order of magnitude higher.
*
* Systematic offset: in a follower mn2 has V_DS = V_GS, and mn1's drain sits on the mirror diode.
* The PMOS mirror is sized for a large V_SG (moderate inversion, long L) so that the diode node
* sits near `out`: mn1/mn2 and mp3/mp4 then see nearly equal drain voltages, and DIBL and
* channel-length modulation cancel. Offset from the buffer bench (benches/buffer.sp: jujar_ref as
* the bias, in = {vdd}/2): +2.95 mV tt, +0.43 mV ss_cold, +5.35 mV ff_hot.
*
* Headroom: at ss_cold (1.08 V, 0 C) with `in` at 0.34 V (mid-rail minus 0.2 V) the tail node
* sits at about 0.15 V; the tail still carries about 90 % of its current there.

.subckt jujar_buf in out vbn vdd vss
* mn1, mn2: input pair, 20 um / 4 um in 4 fingers: weak inversion at 100-340 nA each for a low
* V_GS (tail headroom at ss_cold) and gm ~ I/(n U_T); long L for low DIBL (offset)
xmn1 d1 in tail vss sg13_lv_nmos w=20u l=4u ng=4
xmn2 out out tail vss sg13_lv_nmos w=20u l=4u ng=4
* mp3, mp4: mirror load, 2 um / 10 um: V_SG of 0.45-0.6 V puts the diode node d1 near `out` (equal
* drain voltages, low systematic offset) and leaves V_SD of mp4 >= 0.3 V at in = {vdd}/2 + 0.2 V
xmp3 d1 d1 vdd vdd sg13_lv_pmos w=2u l=10u ng=1
xmp4 out d1 vdd vdd sg13_lv_pmos w=2u l=10u ng=1
* mn5: tail, k = 2 units of the bias interface (w = 2 x 2u, ng = 2, the unit's L = 4u): 400 nA at
* tt, inside the block's 0.6 uA budget, with slew 0.2 V/us into 2 pF
xmn5 tail vbn vss vss sg13_lv_nmos w=4u l=4u ng=2
* wire load (estimate, the kit's cparasitic): mirror node d1, about 50 um of Metal1/Metal2 inside
* the cell
xcw_d1 d1 vss cparasitic c=5f
* wire load (estimate, the kit's cparasitic): tail node, about 30 um of Metal1 inside the cell
xcw_tail tail vss cparasitic c=3f
.ends jujar_buf
