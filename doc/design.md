# JUJAR design notes

How the first cut of the channel was sized, with the runs that made each number. All figures
are from the schematic (transistors, the kit's models, estimated wire loads) unless a line says
otherwise; nothing here is from an extracted layout, and the Python model is not built yet.
"signoff sim BENCH --corner C" stands for
`PATH=build/venv/bin:$PATH signoff sim signoff/jujar.toml BENCH --corner C` in the project root.

## 1. Summing-node budget (design review DR-1)

The summing nodes `inp` and `inm` are held only by the pseudo-resistors (PR) and see the gate of
the OTA's thin-oxide PMOS input devices. Their DC current is the net gate tunnelling current; its
shot noise is 2q times the sum of the magnitudes of the tunnelling parts.

### Candidate input devices (scratch runs, not kept in the project)
Op and .noise runs of one sg13_lv_pmos, gate 0.6 V, body on source, 250 nA, drain 0.3 V, at tt /
ss_cold / ff_hot. Net gate current in pA:

| W / L (um) | tt | ss_cold | ff_hot | note |
|---|---|---|---|---|
| 40 / 10 | 32 | 17 | 63 | channel tunnelling grows with L^2 at fixed current |
| 100 / 4 | 9.3 | 5.1 | 3.1 | |
| 200 / 2 | 4.7 | 3.7 | -30.6 | sum of magnitudes about 44 / 12 / 181 pA |
| 400 / 1 | 2.0 | 4.6 | -92 | |

At a fixed area W L (flicker noise about 5e-10 V^2 um^2 / (W L) at 1 Hz) the net current falls
with L until the overlap parts, which grow with W, take over at ff_hot. W = 200 um, L = 2 um
(400 um^2, 20 fingers for a common-centroid pair) was chosen as the least worst-corner current
for the area.

### The chosen pair in the OTA, at the channel's operating point
`signoff sim pr --corner C` (benches/pr.sp, part 1: the OTA as a follower at {vdd}/2), with the first
OTA sizing (section 2); with the present OTA the CI run reads +3.71 / +3.89 / -54.7 pA into `inp`,
sums of magnitudes 55 / 21 / 301 pA, and drops of 142 / 281 / -101 mV:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| net current into `inp` (inode_pa) | +1.04 pA | +3.16 pA | -68.1 pA |
| net current into `inm` (iinm_pa) | +0.41 pA | +2.62 pA | -53.5 pA |
| shot-noise density at 10 Hz (ishot) | 3.69e-15 A/rtHz | 1.68e-15 | 9.40e-15 |
| sum of magnitudes (isum_pa = ishot^2 / 2q) | 42.6 pA | 8.8 pA | 276 pA |

### What the budget asks, and where it stands
- Shot noise referred to the input: i_n / (2 pi f Cin), integrated from 1 Hz up, gives
  i_n / (2 pi Cin) per node. With Cin = 250 pF: 2.35 uVrms a node at tt, 6.0 uVrms at ff_hot;
  both nodes 3.3 and 8.5 uVrms. The budget line is 4 uVrms for both nodes: met at tt and ss_cold,
  over at ff_hot by a factor of 2.1, which alone passes the 8 uVrms row. Meeting it at ff_hot needs
  Cin of about 530 pF (0.35 mm^2 of MIM per side) or a sum of magnitudes under about 62 pA, that
  is an input pair of about a quarter of the area, whose flicker noise would then double.
- f_L <= 1 Hz at ff_hot (row band_low: 2 Hz) with Cf = 2.5 pF needs r_inc >= 64 GOhm at
  -68 pA. For any element whose DC drop grows at least as fast as its current (diode chains,
  resistors) r_inc |I| stays at or below the drop, so the drop would be 4.4 V (2.2 V for 2 Hz).
  Only an element whose current tracks the node current (a saturated device with a tracking bias)
  or a cancellation of the gate current itself can meet it.
- DC drop target I_net / (2 pi f_L Cf) < 50 mV: the diode-chain PR drops 84 mV at tt, 272 mV at
  ss_cold and -125 mV at ff_hot (`signoff sim pr`, part 2).

Choice for this first cut: Cin = 250 pF (one cap_cmim of the area of 100 units of 2.50 pF),
Cf = 2.5 pF (one unit), ratio 100; pair W = 200 um, L = 2 um; PR of two anti-parallel pairs of
diode-connected PMOS (4 um / 1 um) in series, bodies on vdd. With them the channel meets gain,
band and noise at tt, and misses band_low (20.6 Hz) and noise (10.5 uVrms) at ff_hot
(`signoff sim ac --corner ff_hot`, `signoff sim noise --corner ff_hot`). The analysis above says
that no sizing of a diode-type PR meets band_low at ff_hot with this input device; the attempts at
other PR structures are in the failures notes (section "Pseudo-resistor").

## 2. OTA (`cells/jujar_ota.spice`)
Two-stage Miller OTA: PMOS pair (200 um / 2 um, 20 fingers) in its own n-well with the bodies on
the tail (`nw`), NMOS mirror load (7 um / 32 um), NMOS output device (1.6 um / 1 um) with a PMOS
load from `vbp`, Cc (cap_cmim, 6.15 pF at tt) and Rz (rhigh, 156 kOhm at tt) in series from
`out` to the first-stage output. Tail 5 units (1.0 uA at tt), output load 8 units. Against the
input-induced shift (design review DR-3): matched rppd gate resistors of 25.6 kOhm and
gate-to-tail cap_cmim capacitors of 8.23 pF a side, so that the tail follows the gates at
1 MHz and above (the error falls as c / 2C, c the tail's capacitance to ground). The device
comments in the cell give each size's reason and the run behind it.

| figure (signoff sim follower / split / emi_input) | tt | ss_cold | ff_hot |
|---|---|---|---|
| follower PM (deg), row follower_pm >= 55 | 75.5 | 80.7 | 67.9 |
| follower UGF (kHz) | 439 | 330 | 608 |
| first-stage output (V), DR-8 >= 0.22 | 0.303 | 0.349 | 0.268 |
| OTA supply current (uA) | 2.62 | 1.66 | 4.86 |
| split of the input disturbance at 10 MHz (%) | 0.048 | 0.035 | 0.068 |
| input-induced shift at 1 MHz, 50 mV (uV), row 1000 | 111.5 | 93.6 | 132.9 |

The first sizing (tail 3 units, 75 kOhm gate resistors, no gate-to-tail capacitors) read
follower PM 76.2 / 83.5 / 65.0 deg and shifts at 1 MHz of 906 / 1209 / 760 uV (tt / ss_cold /
ff_hot), missing shift_input_1meg at ss_cold; the failures notes give the path between the
two. With the new sizing the channel at tt reads gain 39.49 dB, f_L 0.97 Hz, f_H 3748 Hz
(`signoff sim ac`), noise 6.35 uVrms (`noise`), supply current 3.38 uA (`idd`), loop PM 91.5 deg
(`loop`; 91.2 at ff_hot); the CI run's figures are in the README.

## 3. Channel at tt
With the first OTA sizing, `signoff sim ac / noise / idd / loop / channel --corner tt`: gain
39.52 dB at 100 Hz, f_L 0.91 Hz, f_H 4.58 kHz, noise 6.57 uVrms, supply current 2.58 uA, loop PM
90.8 deg, transient gain at 40 Hz through the electrode model 39.56 dB. With the present OTA see
section 2 and the README's table (CI run). The output sits 50 mV above the mid-rail reference, the
difference of the two PR drops at their leakage currents.

At ff_hot with the first OTA sizing (`signoff sim ... --corner ff_hot`): gain 39.33 dB, f_L 20.6 Hz (band_low missed),
f_H 8.48 kHz, noise 10.5 uVrms (missed), supply current 4.73 uA, loop PM 90.6 deg, transient
gain at 40 Hz 32.5 dB (function missed: the 40 Hz signal sits one octave above f_L).

At ss_cold no channel figure is measured: the channel's only DC state has the output 248 mV
above the reference (scratch transients, failures notes), out of the benches' 100 mV liveness
window, and ngspice's op does not reach it. The pseudo-resistors' resistance near zero current
(about 1.75 TOhm at 0 C on the ss process) turns the sub-picoampere difference between the two
summing nodes' gate currents into drops of +184 mV and -63 mV. This, the pseudo-resistor's
rectification and band_low at ff_hot are the weak points of the plan that this cut shows: all
three ask for a pseudo-resistor whose resistance follows a bias, not its own current.

## 4. Bias reference (`cells/jujar_ref.spice`)
Self-biased beta multiplier: an NMOS pair of 1 : 8 fingers with an rhigh resistor (about
660 kOhm at tt) under the wide device, so the branch current is n U_T ln 8 / R, PTAT over rhigh;
a PMOS mirror of half-unit devices, so that a unit PMOS (4 um / 4 um) on `vbp` or a unit NMOS
(2 um / 4 um) on `vbn` carries the unit current I_u. The start-up senses DC, with no capacitor:
a weak PMOS stack pulls node `su` up, a copy of the NMOS diode pulls it down once the loop
carries current, and an NMOS injector from `vbp` into `vbn` conducts only while `su` is high.

| figure (signoff sim startup, 9 unit gates of load on vbp: the first OTA) | tt | ss_cold | ff_hot |
|---|---|---|---|
| unit current I_u at the op (iref_op_na) | 201.4 nA | 127.9 nA | 373.9 nA |
| settle within 2 %, 10 us supply ramp from 0 (settle_ramp_us) | 11.55 us | 14.42 us | 11.12 us |
| settle within 2 %, released from the dead state at full supply (settle_dead_us) | 2.33 us | 4.08 us | 0.85 us |

Row startup (at most 50 us): settle_us is the later of the two cases, 11.55 / 14.42 / 11.12 us.
The live window that every bench checks (fixture `benches/fixtures/refsense.spice`) is a fit of
I_u over the rhigh corner, the supply and the temperature, within 1.1 % of 105 op runs, widened
by 0.70 to 1.30 for mismatch (20 fixed-seed samples at tt: 4.9 % one sigma). The reference
loop's slow time constant (design review DR-5) reads about 0.97 us at ss_cold in the scratch
runs of the start-up study (not kept), and 1.12 / 1.62 / 0.92 us as the follower's tau_slow in
the EMI benches of the CI run (section 6), inside the EMI records. With the present OTA the
stand-in load on `vbp` is 13 unit gates; CI reads settle_us 10.9 / 17.8 / 11.4 us. Scratch runs of the same bench with
ramps of 1 us and 10 ms: with a 10 ms ramp the settle time (about 9.3 ms) is set by the ramp
itself. The planted fault `ref_no_startup` (injector gate on its own source) is caught by the
dead-state case at ss_cold only: at tt and ff_hot leakage lifts the loop within the record
(settle 32 us and 11 us in a patched copy).

## 5. Buffer (`cells/jujar_buf.spice`)
Five-transistor NMOS-input follower from the feedback node to the 2 pF sample load, tail of two
unit NMOS on `vbn`; the output is the dominant pole.

| figure (signoff sim buffer) | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase margin, 2 pF (row buffer_pm >= 55 deg) | 81.2 deg | 83.1 deg | 79.0 deg |
| offset at {vdd}/2 | 2.95 mV | 0.43 mV | 5.35 mV |
| supply current | 0.52 uA | 0.34 uA | 0.93 uA |

## 6. EMI benches (design review DR-3, DR-6, DR-7, DR-10)
The OTA follower at 0.5 V with 1 pF (`benches/fixtures/ota_follower.spice`, with the reference and
the n-well junction), 50 mV peak through 50 ohm on the supply or on the non-inverting input, at
1 MHz, 10 MHz, 100 MHz and 1 GHz; the shift is the mean of the output over whole cycles against a
zero-amplitude run on the same grid (`jujar/measure.py`, `jujar/emi.py`). CI run, schematic:

| figure (uV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply, 1 MHz / 10 MHz / 100 MHz / 1 GHz | 3.57 / 0.90 / 0.56 / 0.47 | 2.23 / 1.91 / 1.02 / 0.90 | 3.96 / 0.32 / 0.26 / 0.24 |
| input, 1 MHz / 10 MHz / 100 MHz / 1 GHz | 111.5 / 14.9 / 1.12 / 0.78 | 93.6 / 15.4 / 1.23 / 0.96 | 132.9 / 14.1 / 0.32 / 2.38 |
| supply, 100 mV peak, largest of the four | 14.3 | | |

Eight fixed-seed mismatch samples at tt: supply 2.92 to 3.78 uV, input 108.3 to 114.8 uV. The
large-signal PSRR from the first harmonic is 28.0 to 28.5 dB (stretch row, 40 dB: missed). The
resolution check (`make emi-resolution`, outside CI, tmax halved and reltol 1e-5 at tt) moved
the supply shifts by at most 0.19 uV and the input shifts by 3.41 uV at 1 MHz (3 %), 0.71, 1.13
and 0.33 uV at the others: every one within 5 % or 2 uV; figures below about 1 uV say only that
the shift is that small.
