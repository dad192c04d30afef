# JUJAR design notes

How the channel was sized, with the runs that made each number. Sections 1 to 12 give figures
from the schematic (transistors, the kit's models, estimated wire loads) unless a line says
otherwise; section 13 gives the drawn blocks. The Python model is not built yet.
"signoff sim BENCH --corner C" stands for
`PATH=build/venv/bin:$PATH signoff sim signoff/jujar.toml BENCH --corner C` in the project root.

## 1. Summing-node budget (design review DR-1), first cut

This section is the first cut's; section 9 gives the present pseudo-resistor and section 10 the
channel as it stands.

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

The OTA is unchanged since; the EMI figures of the present design are in the README's table.
Two-stage Miller OTA: PMOS pair (200 um / 2 um, 20 fingers) in its own n-well with the bodies on
the tail (`nw`), NMOS mirror load (7 um / 32 um), NMOS output device (1.6 um / 1 um) with a PMOS
load from `vbp`, Cc (cap_cmim, 6.15 pF at tt) and Rz (rhigh, 156 kOhm at tt) in series from
`out` to the first-stage output. Tail 5 units (1.0 uA at tt), output load 8 units. Against the
input-induced shift (design review DR-3): matched rppd gate resistors of 25.6 kOhm and
gate-to-tail cap_cmim capacitors of 8.23 pF a side, so that the tail follows the gates at
1 MHz and above (the error falls as c / 2C, c the tail's capacitance to ground). The device
comments in the cell give each size's reason; the runs behind them are here.

| figure (signoff sim follower / split / emi_input, schematic, the runs that sized the OTA, before the follower fixture carried the pseudo-resistors' bias loads; the present figures are in the README) | tt | ss_cold | ff_hot |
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
two. With the new sizing the first-cut channel (buffer outside the loop) at tt read gain 39.49 dB, f_L 0.97 Hz, f_H 3748 Hz
(`signoff sim ac`), noise 6.35 uVrms (`noise`), supply current 3.38 uA (`idd`), loop PM 91.5 deg
(`loop`; 91.2 at ff_hot); the CI run's figures are in the README.

## 3. Channel at tt, first cut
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

### How the EMI decks run
The three decks (`benches/emi_supply.sp`, `emi_input.sp`, `emi_supply_100mv.sp`) hold the
netlist part only: the follower fixture, the disturbance's peak (`dvdd` of 50 mV or 100 mV on the
supply EMF, `dvin` of 50 mV on the input EMF, read back in the control block through the source
`vamp`), the resolution switch `emi_fine`, the unity feedback and the reference's live window.
Their one control script is `benches/fixtures/emi_control.spice`, which each deck includes inside
its `.control` block after setting two ngspice variables: `emi_source`, the fixture's source that
carries the sine (`vsup` or `vin`; any other value stops the run), and `emi_node`, the node saved
beside `out` (`vdd`, the chip's supply pin, or `inp`, the OTA's non-inverting input). `signoff
sim` reads the include into the run deck (`build/signoff/.../run.sp`), as it does every project
`.include`. `jujar/emi.py` reads the files that the script writes and prints the figures
(shifts, drifts, and in the supply case PSRR).

Runs, all from the op:
- op, liveness (design review DR-4): the follower's output within 20 mV of 0.5 V and the sensed
  reference current inside its corner's window; nothing else runs otherwise, so every figure
  fails. `live.txt`: vout (V), iref (nA), window low and high (nA), one a line.
- step: a 10 mV supply step at 1 us with 200 ns edges, so that capacitive kicks do not mask the
  slow tail, for tau_slow, the slower decay of `out` and of the sensed reference current (design
  review DR-7). `step.txt`: t, v(out), i(vrefsense).
- 1 MHz, 10 MHz, 100 MHz, 1 GHz: at zero amplitude, then disturbed, with the same tstep, tmax,
  tstart and options (design review DR-6). `emi_TAG_0.txt` and `emi_TAG_a.txt`: t, v(out),
  v(emi_node) from tstart to the end.

Record length: the judged windows (whole cycles, counted as in `jujar/emi.py`) end at the record's
end; the earlier of the two lies tau_slow before the later one and must start at least 7 tau_slow
after the sine. The script takes tau_slow from its own step run (half the time from 1/e to 1/e^3
of the largest excursion from the final value, the rule of `jujar/measure.decay_time`; a failed
measure keeps its sentinel) and runs each frequency to 12 tau + the window + two cycles (the tau
gap's rounding and a spare), so the earlier window starts near 11 tau; it writes from 6 tau on.
`jujar/emi.py` measures tau again (six e-folds; in scratch runs of other OTA sizings it read up to
1.9 times the deck's estimate, where `out` crosses its final value after the step) and fails the
run when a window starts before 7 of its tau: 12 tau allows 1.5 times the estimate (8.5 tau
allowed 1.06). A tau_slow above 3 us stops the run (design review DR-10: the 1 GHz runs' point
count grows with it).

Time step, fixed: tmax = period / 20 at 1, 10 and 100 MHz and period / 10 at 1 GHz, where the runs
cost the most points (design review DR-10). `emi_fine=1` halves every tmax and sets
reltol = 1e-5: the resolution check of design review DR-6, run outside CI (`make
emi-resolution`, or one bench with `signoff sim signoff/jujar.toml emi_supply --corner tt
--samples 0 -j 1 --at emi_fine=1`). The frequency, points-per-cycle and window-cycle vectors sit
in ngspice's const plot, which `destroy all` leaves alone.

Sources: every transient sets both of the fixture's sine sources in full with `alter` (offset,
peak, frequency, no delay), so that the runs do not depend on the fixture's own sine values, and
the zero-amplitude and disturbed runs differ only in the peak of `emi_source`: supply case
vsup = vdd + amplitude * sin, vin = 0.5 V; input case vsup = vdd, vin = 0.5 V + amplitude * sin.

When the three decks' control blocks became the one shared script, the three benches were run at
tt before and after (`signoff sim signoff/jujar.toml emi_supply emi_input emi_supply_100mv
--corner tt --samples 0 -j 2`, schematic, 2 min 38 s each time): every printed figure and every
file written by the decks was byte-for-byte the same (for example tau_slow 1.1237 us, supply shift
at 1 MHz -3.5698 uV, input shift at 1 MHz -111.47 uV, 100 mV supply shift at 1 MHz -14.277 uV).
With the shared script, the supply case with `--at emi_fine=1` at tt ran (2 min 30 s, schematic)
and printed the resolution check's note; against the run before it, `python3 -m jujar.resolution`
read moves of 0.191 uV at 1 MHz (-3.570 to -3.761 uV), 0.005 uV at 10 MHz, 0.001 uV at 100 MHz and
0.049 uV at 1 GHz, each within its 2 uV allowance. The input case was not rerun with the fine
settings after the change, and `make emi-resolution` was not run.

## 7. Fixtures and benches
What each bench and fixture does, for you to read beside its deck. Figures are from the
schematic, with the run that made them.

### Follower fixture (`benches/fixtures/ota_follower.spice`)
The OTA as a unity-gain follower at 0.5 V (parameter `vin_dc`) with a 1 pF cap_cmim load (25.8 um
square at about 1.5 fF/um2), with the channel's reference, the same `jujar_nwell` junction on the
OTA's well as in the channel, and the reference's other loads as the channel places them
(`benches/fixtures/bias_loads.spice`): its two `jujar_pr` on `vbp` and `vbn` and its `jujar_buf`
on `vbn`, every signal pin of theirs on node `level`, the input's DC level. The control script
reads the input level from the same node. Used by the `follower`, `split` and EMI benches and by
the model bench. The ideal source `vlevel` thus holds the buffer's output too, where the channel
lets it follow its input into 2 pF: a scratch copy of the fixture with the buffer's output free on
a 2 pF cap_cmim (`signoff sim signoff/jujar.toml model --corner tt`, 2026-12-26, extracted OTA and
reference, not kept) gave a 100 MHz supply-induced shift of +0.3864 uV against +0.3853 uV with
the output held, and the model followed it (+0.384 uV); the same run, whose loads then differed
from the channel's as derived, ran the channel-loaded follower apart (+0.3857 uV).

- Parameters, which the including deck may override after the `.include`: `dvdd`, the peak of the
  sine EMF in series with the supply behind 50 ohm (no decoupling on chip); `dvin`, the peak of the
  sine EMF in series with the 0.5 V input source behind 50 ohm; `fdist`, the frequency of both
  sines; `tdist`, their start. The sine offsets repeat the DC values, so that a transient keeps
  the supply at {vdd} and the input at 0.5 V (failure notes).
- The fixture leaves the OTA's output `out` and its inverting input `fb` apart: the deck joins
  them (a 0 V source, or the loop-break probe of `follower`).
- Nodes for the deck: `out`, `fb`, `inp`, `vdd` (the chip's supply pin, after the 50 ohm), `vbp`,
  `vbn`, `nw`, and the refsense fixture's `vrefsense`. Ammeters: `vidd` (the whole fixture:
  reference, OTA, bias loads, refsense) and `vidd_ota` (the OTA alone, part of `vidd`'s).

### Reference sense (`benches/fixtures/refsense.spice`)
A kit unit PMOS (4 um / 4 um, the bias interface's unit) with its gate on `vbp` copies the unit
current I_u into the ammeter `vrefsense`, which holds its drain at {vdd}/2, where the sense device
is saturated at every corner. The sensed current in nA is `1e9 * i(vrefsense)` (positive). A
live reference reads inside its window; a dead one reads leakage only (pA), more than four decades
below the lowest window (about 90 nA).

The bench provides node `vdd` (the supply pin of the cell under test), node `vbp`, ground, the
parameter `vdd` and the kit's model libraries (the resistor library defines `rsh_rhigh`). The
fixture adds the nodes `refsense_d`, `refsense_lo`, `refsense_hi`, the sources `vrefsense`,
`brefsense_lo`, `brefsense_hi` and the parameters `refsense_i27_na`, `refsense_margin`,
`iref_min_na`, `iref_max_na`; a bench must not reuse those names.

Two windows, in nA:
- `v(refsense_lo)`, `v(refsense_hi)`: node voltages (1 V per nA, isolated nodes that load nothing)
  holding the window at the run's temperature (ngspice's `temper`), for this resistor corner and
  {vdd}. Read them after the op.
- `.param iref_min_na`, `iref_max_na`: the same window widened to 0-70 C (low end at 0 C, factor
  0.8416; high end at 70 C, factor 1.3054), because ngspice's parameter parser has no `temper`.
  They judge liveness only; a bench that can read node voltages uses the nodes.

Centre: the sensed current is I = n U_T ln(K) / R(T), PTAT over the rhigh resistor, so it
follows the kit's rhigh sheet resistance `rsh_rhigh` (1360 typ, 1700 wcs, 1020 bcs Ohm/sq), the
temperature and, weakly, the supply; the MOS process moves it by about 1 %:

    I_c = 201.4 nA * (1360 / rsh_rhigh)^1.13 * (1 + 0.21 /V * (vdd - 1.2))
          * (1 + 6.343e-3 (T - 27) + 1.765e-5 (T - 27)^2)

Fitted to op runs of `jujar_ref` with this sense device and 9 more unit PMOS on `vbp` (the startup
bench's load then) at 7 corners (MOS tt / ss / ff with rhigh typ, and tt/wcs, tt/bcs, ss/wcs,
ff/bcs), 0, 27 and 70 C, and vdd 1.08, 1.14, 1.2, 1.26, 1.32 V (105 points, 128 to 375 nA): the
fit lies within 1.1 % of every point. Mismatch: 20 fixed-seed samples (seeds 1-20,
mos_tt_mismatch and res_typ_mismatch, 27 C, 1.2 V) gave 201.2 nA mean, 4.9 % one sigma, 180 to
219 nA. Window: I_c times 0.70 to 1.30, about 6 sigma of that mismatch plus the fit's error. The
fitting runs had the cell's wire loads as plain capacitors; with the kit's cparasitic in their
place the startup bench's ops read the same (201.4, 127.94, 373.88 nA at tt, ss_cold, ff_hot).
The fit holds for the cell as sized when it was made: refit it after you resize `jujar_ref`.

### Electrode model (`benches/fixtures/electrode.spice`)
Each lead is 51 kOhm || 47 nF in series; the `elp` lead carries a 300 mV half-cell offset; a
third, identical lead ties the body to the channel's mid-rail reference `vref`. Bench parts, not
IP. The bench provides `sp` and `sn` (the signal EMFs on the body side of each lead, referred to
`body`) and `vref`; it gets `elp`, `eln` (the channel's input pins) and `body`.

### `follower`
Loop gain of the OTA as a unity-gain follower, by Middlebrook's double injection at the break
between `out` and `fb`: a series voltage (`vprobe`, + on the forward side `fb`), then a current
into `fb` (`iprobe`).

    Tv = -v(out)/v(fb)                    voltage injected
    Ti = -i_ret/i_fwd                     current injected; i_ret flows from out into fb,
                                          i_fwd = i_ret + 1 from fb into the OTA's input
    T  = (Tv Ti - 1) / (Tv + Ti + 2)      exact for any impedance on either side

`pm_deg` is 180 + phase(T) at the first fall of |T| through 1 (`ugf_hz`). The same two injections
written out and read by `python3 -m jujar.post loop` gave the same `pm_deg` within 0.001 deg and
`ugf_hz` within 0.03 % (one run at tt, an earlier sizing of the OTA). Liveness first (design
review DR-4): the op must converge, the sensed reference current must lie in its corner's window
and the output within 20 mV of 0.5 V; `pm_deg` and `ugf_hz` print as failing values (-999)
otherwise. The op also prints the first-stage output `vo1_v` (design review DR-8: at least
0.22 V at ff_hot) and the OTA's own supply current `idd_ua`.

### `split`
The follower fixture, closed, with ac 1 on the input EMF (in series with the 0.5 V source, behind
50 ohm). Above the loop band the follower no longer holds `fb` at `inp`: the disturbance divides
between the two gate-to-tail capacitances and the tail-to-ground capacitance (well junction, tail
device).

The figure: a = (|v(g1) - v(nw)|^2 - |v(g2) - v(nw)|^2) / |e|^2, with g1, g2 the gates of the pair
(inside the OTA) and e the EMF (1 V ac), printed in %. The pair's second-order term turns a
gate-source phasor V into a DC drain current (1/4) I'' |V|^2 per device, so the DC difference
current that the mirror passes on, and thus the rectified input offset, goes as
|V_gs1|^2 - |V_gs2|^2. With a tail capacitance c to ground and gate-to-tail C a side, a is
c / (2C + c) times the gate swing squared: it counts both the split's asymmetry and any cut of the
gate swing. In weak inversion the offset is (E^2 / (4 n U_T)) a: with E = 50 mV peak and n U_T
about 34 mV, about 18.5 mV times a (design review DR-3); `shift_est_*_uv` print that estimate, and
`emi_input` measures the shift itself. One transient of this fixture at tt, 10 MHz, 50 mV peak
(tmax 1 ns, reltol 1e-4, mean over 10-15 us and 15-20 us against a zero-amplitude run) read
-1826 uV with the OTA's gate resistors removed (estimate 1800 uV) and -233 uV with them (estimate
208 uV); at 100 MHz (tmax 0.1 ns) with them, -10 uV (estimate 7 uV). These runs had the first OTA
sizing. Liveness as in `follower`; the figures print as -999 without it.

### `buffer`
The buffer's feedback is inside the cell, so its loop gain comes from the closed-loop response of
the unity follower: H = v(out)/v(in), L = H / (1 - H), from .ac at the op, with the input at
{vdd}/2 through 50 ohm and the 2 pF sample load (cap_cmim 36.5 um square at 1.5 fF/um2). Liveness
first: the op must converge, the output must sit within 20 mV of the input's DC, and the sensed
reference current must lie in its window at the run's temperature; `pm_deg` and `ugf_hz` print
as -999 otherwise.

### `startup`
Two power-up cases, each recorded to 90 us past the end of the ramp (100 us by default), with a
time step of at most 50 ns, or 1/2000 of a long ramp:
- case 0, the specification's case: the supply ramps from 0 to {vdd} through 1 ohm, every node
  starting at 0 (`uic`). The PMOS gates start at 0 V, so this case can start a beta multiplier
  without any help from its start-up.
- case 1, the dead state: the supply is at {vdd} throughout; the initial op holds `vbp` at the
  supply and `vbn` at ground (the zero-current state, `.ic` without `uic`), and the hold is
  released at t = 0. Every other node, the start-up's included, starts from that op, so the
  start-up sees the dead state as it would sense it in DC. Only the start-up (or, slowly,
  leakage) lifts the loop out of it.

It prints:
- `iref_op_na`: the live op of the same circuit at {vdd}, the liveness figure; it must converge
  and lie inside the live window.
- `iref_lo_na`, `iref_hi_na`: the live window at this corner and temperature (refsense nodes).
- `iref_na`, `iref_dead_na`: the sensed current at the end of the record, cases 0 and 1.
- `settle_ramp_us`, `settle_dead_us`: the time from t = 0 (the start of the ramp, or the release)
  until the sensed current stays within 2 % of `iref_op_na`. Each reads 1e6 (far above the row's
  50 us) unless the op converged inside the window and that case's end-of-record current lies
  inside the window and within 2 % of `iref_op_na`: a reference that never starts carries a
  steady leakage current that would otherwise read as settled.
- `settle_us`: the later of the two; the reference must settle from either initial state.

Load: a stand-in for the channel's bias devices, 19 unit PMOS gates on `vbp` (the OTA's tail, 5,
its second-stage load, 8, and the gate area of the two pseudo-resistors' replica sources, 6) plus
the refsense unit PMOS; 7 unit NMOS gates on `vbn` (the buffer's tail, 2, and the gate area of
the two replica sinks, 5). Start-up with this load: 16.0 / 22.4 / 11.0 us (CI of 2026-12-25). Parameters (`signoff sim ... --at NAME=VALUE`): `ramp_us`, the supply ramp time
(default 10); `dead_nodeset`, 1 to put a `.nodeset` on the dead state (`vbp` at {vdd}, `vbn` at 0)
before the op, to show that the op leaves it (default 0).

## 8. Measurement code (`jujar/`)
- `python3 -m jujar.post {ac|loop|channel} [FOLDER]` and `python3 -m jujar.emi {supply|input}
  [FOLDER]` are signoff's `post` scripts. FOLDER defaults to `$SIGNOFF_DIR`, the run's folder.
  They print "name = number" lines and exit non-zero with the reason when a file is missing or
  garbled or a figure cannot be measured, so that a run that cannot be judged fails.
- `jujar/measure.py` takes sampled waveforms as simulators write them: time points unevenly
  spaced, values linear between points. Integrals are exact for that piecewise-linear waveform,
  and window edges are interpolated, so a mean or a harmonic over whole cycles does not depend on
  where the simulator put its points (design review DR-6). Every function raises `MeasureError`
  when it cannot measure (a missing or garbled file, a window outside the record, a crossing that
  is not there); it never returns a number then.
- `decay_time` follows the excursion after a step down through six e-folds and returns the
  slowest local time constant (design review DR-7): a tail of a tenth of the fast part at the peak
  is found, one of a hundredth is not (a listed miss in `tests/test_measure.py`).
- `jujar/post.py channel`: gain from the first harmonic of `out` over that of the input EMF at
  40 Hz, over 4 whole cycles from 100 ms.
- `python3 -m jujar.resolution BASE.txt FINE.txt` compares the figures that `python3 -m jujar.emi`
  printed for two runs of one EMI bench (design review DR-6): every signed shift must agree
  within 5 % or 2 uV. It prints one line a frequency and exits non-zero when a shift moved too
  far, or when a file is missing, garbled or lacks a shift the other has.
- `jujar.phasenet` writes the baseline bench's phase copies of the channel (section 12). It
  flattens the cells into ngspice's flat names and fails on a cell it cannot read: a missing
  file or `.ends`, an element kind it does not handle, a node count that does not match the
  ports, fewer than three phases, an unknown element or gate node to leave apart. Its tests run
  ngspice on a diode rectifier with a closed-form answer. `python3 -m jujar.baseline` is the
  command bench that makes the copies from the netlists the sign-off simulates and runs
  `benches/baseline.sp` on them.
- `python3 -m jujar.recovery [FOLDER]` is the post script of the recovery records (section 14):
  the time from an event until out - vref stays within 10 mV and 1 mV of its final value, a band
  measured only when the record shows it has settled.
- `python3 -m jujar.fingers EXTRACTED OUT` merges the parallel fingers of an extracted netlist
  into whole devices (section 13); `layout/rules.py` measures two of the kit's layout rules on
  the drawn blocks (section 13).
- `python3 -m jujar.plots RUNS IMG` draws the datasheet's plots from the run folders of
  `make datasheet`, and `python3 -m jujar.datasheet mim FILE ...` prints the MIM area of cells
  (cap_cmim w times l) and of GDS files (layer 36/0, merged). Before it draws the noise density,
  `jujar.datasheet` integrates it as ngspice does and holds it to the bench's `noise_uvrms`
  within 0.2 %: ngspice integrates the output PSD as a power of f between points and refers each
  interval to the input at the gain of its upper point, so at ff_hot, whose gain still rises at
  the bottom of the band, the input density's own integral is 2.9 % higher (6.35 against
  6.17 uVrms; `make datasheet`, 2026-12-25). The figure the row judges is ngspice's.
- Tests (`tests/`): signals and run folders with known answers, each tight enough to catch a
  factor of 2, a swapped sign or a swapped edge; uneven grids where a function claims not to care;
  worst-picks in both orders; a shift that has not settled and a dead circuit (EMI); missing and
  garbled inputs, which must fail.

## 9. Summing node and pseudo-resistor (`cells/jujar_pr.spice`)

The pseudo-resistor is a bias-tracking element between a summing node `a` and its low-impedance
side `b` (`vref` on the non-inverting side, `out` on the inverting side):
- an NMOS (0.15 um / 280 um) from `a` to an inner node and a PMOS (0.15 um / 200 um) from there
  to `b`; the NMOS saturates for current from `a` to `b`, the PMOS for the other direction, so the
  element reads I = I_s tanh-like about zero and its drop stays small while the node current
  stays under the saturation current I_s;
- both gates are referred to `b` by diode replicas (50 fingers of the element's width, 4 um long),
  fed from the reference by a PMOS on `vbp` (0.5 um / 100 um) and an NMOS on `vbn` (0.5 um /
  40 um); the replicas' currents enter and leave `b`, never `a`;
- bodies and wells: the PMOS's well is `b`, the NMOS's body the substrate; nothing on the node
  sits in a well at VDD, and the one diffusion on `a` is the NMOS's 0.15 um drain.
The long element against the short replica makes I_s move little over the corners (a sweep of
the element alone with the bench's reference: the NMOS side's current at +0.12 V reads 5.3, 6.6
and 9.5 pA at tt, ss_cold and ff_hot for an earlier sizing), where the reference's own current
moves 0.64x to 1.86x. Sizing runs and the attempts on `band_low` are in the failure notes
("band_low at ff_hot: three levers").

`signoff sim pr --corner C` (schematic, 2026-12-25). The follower's input is held by a copy of the
element to mid-rail, as the channel's non-inverting node is at DC:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| summing-node level (V) | 0.6325 | 0.6195 | 0.5873 |
| node current into `inp` / `inm` (pA) | +1.55 / +0.67 | +2.91 / +2.27 | -27.0 / -17.9 |
| junction leakage of the element on `a` (pA) | -0.22 | -0.24 | -0.37 |
| drop of the element at the node current (mV) | +32.5 | +79.5 | -72.7 |
| element's resistance at the node current (GOhm) | 33.7 | 165 | 1.66 |
| rectified shift, 50 mV at 1 MHz across it (uV; row 700) | 23893 | 30609 | 1320 |

Cin and Cf: Cin = 200 units of 2.50 pF (one cap_cmim of 577.7 um square in the simulation, 500.7
pF by .ac against 2.503 pF for a unit), Cf = two units (5.0 pF). The shot noise of the node
current refers to the input as i_n / (2 pi f Cin), so the doubled Cin halves it: channel noise at
ff_hot 6.62 uVrms against 10.4 with 250 pF. MIM area: 2 x 202 units of 40.8 um square is
0.673 mm2 for the two sides, 3.85 times the kit's recommended total MIM area per chip (MIM.gR,
174,800 um2), plus the OTA's 0.015 mm2 (Cc and the two gate-to-tail capacitors). MIM.gR is a
recommendation that the kit's DRC checks only with its RECOMMENDED switch; this area is the
price of the noise row at ff_hot and of `band_low` at tt and ss_cold.

## 10. Channel with the buffer in the loop (`cells/jujar_channel.spice`)

Cf and the inverting pseudo-resistor return from the buffer's output `out`, so the loop divides
the buffer's gain error; `jujar_channel_open` leaves `out` and `fb` apart for the `loop` bench,
which breaks the loop there with the 2 pF load on `out`. The channel benches judge liveness from a
converged op: reference current in its window, output within 50 mV of `vref`, summing nodes
within 10 mV of each other. The five channel decks (`ac`, `noise`, `idd`, `loop`, `channel`) share
that op and liveness in `benches/fixtures/channel_live.spice`, included in their `.control` after
they name the summing nodes (`sum_p`, `sum_m`). Options `itl1=2000 srcsteps=100` (failure notes).

`signoff sim ac noise loop idd channel --corner C` (schematic, 2026-12-25):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain at 100 Hz (dB; row 39 to 41, target 40 +- 0.3) | 39.73 | 39.73 | 39.44 |
| f_L (Hz; row 2) | 1.92 | 0.94 | 14.5 (missed) |
| f_H (Hz; row 2000) | 3802 | 2418 | 7185 |
| noise 1 Hz to 1 kHz (uVrms; row 8) | 5.47 | 5.38 | 6.62 |
| loop phase margin (deg; row 55) | 90.3 | 90.5 | 89.4 |
| 40 Hz through the electrodes (dB; row 39 to 41) | 39.83 | 39.86 | 39.09 |
| output minus `vref` (mV) | +20.5 | +44.1 | +19.4 |
| summing nodes, `inp` / `inm` (V) | 0.6323 / 0.6324 | 0.6203 / 0.6206 | 0.5868 / 0.5866 |
| supply current (uA; row 5 at tt) | 3.38 | 2.15 | 6.24 |

Gain at tt lies 0.27 dB under 40 dB: the non-inverting node's divider Cin / (Cin + Cf + the
pair's gate load with the gate-to-tail capacitors). Output offset over 8 fixed-seed mismatch
samples at tt (`signoff sim ac --corner tt --samples 8`): 8.7 to 28.1 mV (project row 50 mV).
The input-induced shift of the follower with its input at mid-rail plus 0.1 V, above the highest
summing-node level of any corner (ss_cold, 80 mV above mid-rail): 107.4 / 96.9 / 130.4 uV
(`signoff sim emi_input_high`, project row 1000 uV).

## 11. Crossings (`make crossings`, outside CI)

`make crossings` runs `startup`, `follower`, `buffer`, `pr` and `ac` once at each corner of
`crossings/crossings.toml` (schematic, `--samples 0`, 2026-12-25, on the present cells; the run
that made this table was started before the last commits, which touched no cell). Passives stay
with their MOS corner unless the name says otherwise. "not live" means the channel's op gave
no DC state with the output within 50 mV of `vref`; "op failed" that ngspice reached none.

| crossing | startup (us) | follower PM (deg) | buffer PM (deg) | ac: gain (dB) / f_L (Hz) / f_H (Hz) | pr_rectified (uV) |
|---|---|---|---|---|---|
| ff, 70 C, 1.08 V | 10.1 | 68.0 | 79.7 | 39.63 / 8.46 (missed) / 6507 | no figure (run not settled) |
| ff, 0 C, 1.08 V | 14.7 | 73.3 | 79.5 | not live: output 482 mV below `vref` | 28999 |
| ff, 0 C, 1.32 V | 12.4 | 72.1 | 78.7 | 39.71 / 7.23 (missed) / 5633 | 2560 |
| ss, 70 C, 1.08 V | 18.5 | 77.2 | 83.3 | op failed | 20495 |
| ss, 70 C, 1.32 V | 16.2 | 76.5 | 82.6 | 39.71 / 2.51 (missed) / 3104 | 14987 |
| tt, 0 C, 1.08 V | 18.7 | 77.3 | 81.5 | not live | 16646 |
| tt, 0 C, 1.32 V | 16.3 | 76.6 | 80.7 | 39.76 / 2.84 (missed) / 3653 | 25068 |
| ss with bcs passives, 0 C, 1.08 V | 19.9 | 72.4 | 80.0 | op failed | 27576 |
| ff with wcs passives, 70 C, 1.32 V | 11.7 | 76.6 | 82.1 | 39.22 / 20.6 (missed) / 3417 | 1086 |
| tt with wcs passives, 27 C, 1.2 V | 17.1 | 78.9 | 82.6 | 39.71 / 2.31 (missed) / 2721 | 21922 |
| tt with bcs passives, 27 C, 1.2 V | 14.9 | 70.6 | 79.5 | 39.76 / 1.22 / 5785 | 25958 |

The reference, the OTA follower and the buffer meet their rows at every crossing. The channel
does not: it stops at four crossings (at ff, 0 C, 1.08 V the summing nodes rise 93 mV and the
inverting side's element cannot carry its node's current, so the output rails; the others end
with no DC state), and f_L misses at six, where the node current is negative and large (ff, ss
at 70 C) or where the element's saturation current sits far above the node current (tt at 0 C
1.32 V, tt with wcs passives). The whole run took 20 minutes on 2 cores beside a CI run. These cases stand in `signoff/pending` under
`crossings`, with the open `band_low`.

## 12. Baseline under a supply disturbance (`benches/baseline.sp`)

The channel's output DC shift with 50 mV peak on VDD (behind 50 ohm, no decoupling) at 1, 10,
100 MHz and 1 GHz. Its rectified currents are femtoamperes on nodes that settle over seconds, so no
transient fits CI (failure notes, "Baseline under a supply disturbance"). The bench solves the mean
of the node currents over a period instead:

- In periodic steady state every charge returns to its value after a period, so a node's mean
  current is the mean of its devices' static currents. With each node's voltage its DC level
  plus its fundamental (the phasor from an ac of the channel), that mean is the average over
  eight phases of the period, exact for terms up to the seventh order.
- `jujar.phasenet` flattens the channel into one subcircuit with every node a port, and writes
  eight copies of it (copy k on each node's level plus phase k of its phasor, through a B source
  from a common node) and eight rest copies. The bench is a command (`python3 -m jujar.baseline`)
  that makes the copies at each run from the netlists that the sign-off simulates: the extracted
  reference and OTA (section 13) and the other cells' schematics. Parallel instances of one size
  on the same nodes are one instance with m in the copies, their junction areas the mean; an
  instance with all its nodes on one net (a dummy) is left out, and so are the extracted
  netlist's plain resistors and capacitors. A copy's devices would draw their own mismatch, not
  the channel's, so the bench is for nominal runs: no row samples it.
- Every op of the network runs Newton's method (2000 tries) and then gmin stepping: the
  channel alone always needs gmin stepping (0.2 s), and with the copies beside it each iteration
  costs all sixteen, so a corner takes about three minutes (186 / 192 / 183 s at tt / ss_cold /
  ff_hot, scratch runs of the deck one at a time on the extracted blocks). Cutting the first try to 100 iterations, or seeding every
  op with the channel's op (`.nodeset`), was faster at some corners and failed at others
  (failure notes).
- Every common node is held at the channel's op. One op gives each node's held current in the
  disturbed copies less the rest copies; divided by eight, that is the node's rectified current.
  Those currents go back into the channel as sources, and an ac at 1 nHz (Cin is 3e17 ohm there)
  solves their shift through the channel's own linearisation at its op, loop included.
- Linear elements (the kit's resistors and capacitors) stay out of the copies: their mean current
  is their rest current. The input pair stands apart (every instance with its gate on `g1` or
  `g2` of the OTA): the kit model's gate current steps by
  5.68e-14 A at its size, and one step on a 31 to 76 GOhm summing node is 2 to 4 mV. Its
  channel's share of the shift is the follower's `shift_supply_*` rows (1.97 / 1.26 / 2.18 uV
  at 1 MHz, tt / ss_cold / ff_hot). Its gate current's share: a fit of the gate current against
  the drain voltage at ss_cold over +-100 mV gives a second derivative of -1.5e-11 (xp1) and
  -2.3e-11 A/V^2 (xp2), and with the drain-to-gate swings of the channel's ac (0.2 to 2.0 mV) a
  rectified gate current under 0.02 fA, about 1.5 uV at the output; the curvature spans about
  one step of the quantised current, so this is an order of magnitude (scratch runs, schematic).
- The deck also runs each frequency at a thousandth of the amplitude, which rectifies a
  millionth: what that prints is the numerical floor (`floor_uv`). Above 50 uV, 5 % of the row,
  the deck prints no `shift_max_uv` and the row fails.

The method is tested on a diode rectifier whose mean current is known in closed form (Bessel
function I0): 764.421 uV from the bench's own control script against 764.4209 uV computed
(`tests/test_phasenet.py`, both orders of two frequencies, and the diode turned round for the
sign).

`signoff sim signoff/jujar.toml baseline --corner C` (schematic with estimated wire loads, before
the blocks were drawn, 2026-12-25), signed shifts in uV; the README gives the present figures,
on the extracted blocks:

| frequency | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 MHz | -30.76 | +143.32 | +26.16 |
| 10 MHz | -43.08 | +21.27 | +27.31 |
| 100 MHz | -21.40 | -20.49 | +16.73 |
| 1 GHz | -23.23 | -24.40 | +15.24 |
| largest (row 1000 uV) | 43.08 | 143.32 | 27.31 |
| floor | 0.092 | 0.276 | 0.040 |

With sixteen phases in place of eight (a scratch run of the same bench) every shift moved by
0.5 uV or less. Each corner takes 45 s (ff_hot) to 3 min (ss_cold) with three running at once.

## 13. Drawn core (`layout/`)

The OTA and the reference are drawn; the buffer, the pseudo-resistors and the capacitor arrays
are not, and the benches simulate their schematics. Each drawn block is one KLayout script that
places the kit's SG13_dev PCells one at a time and wires them by hand-written coordinates.
`make layout` writes `build/gds/jujar_ota.gds` and `build/gds/jujar_ref.gds`; the PNG beside each
script is made by `klayout -zz -rd png=1 -r layout/CELL.py` (with KLAYOUT_PATH set to the kit's
`libs.tech/klayout`). `signoff/ota.toml` and `signoff/ref.toml` hold the kit's DRC, LVS against
the cell and a capacitance-only extraction, with one row each (follower_pm, startup);
`signoff/jujar.toml` gives both blocks their layout, so every bench of the channel and of the
follower simulates their extracted netlists. Their estimated wire loads are gone from the cells.

### OTA (`layout/jujar_ota.py`), 319.3 um x 81.8 um, 26,103 um2
- Input pair: each device is four units of 50 um / 2 um (5 fingers), in two rows ABBA over BAAB
  with a dummy at each row end, all in one n-well tied to `nw` by its ntap ring. The bottom row
  is mirrored and shifted by half a finger pitch so that both rows' drains reach the `o1` and
  `d1` buses between the rows without crossing. The well is 65.23 um x 31.38 um; `jujar_nwell`
  takes that size (it had been estimated at 64 um x 30 um).
- Mirror: fourteen units of 1 um / 32 um interleaved ABBA..., one gate strip; tail and output
  load: thirteen units of 4 um / 4 um (LTLLTLTLTLLTL) in one well on `vdd`.
- Gate resistors and gate-to-tail capacitors (74 um x 74 um each) are mirror images about the
  pair's axis; the output device, Rz and Cc (64 um x 64 um) sit right of `xcx2`; a ptap guard
  ring on `vss` runs round the block.
- Coupling that is not symmetric in the extracted netlist (`signoff extract signoff/ota.toml
  jujar_ota`, 2026-12-25): `g2` to `o1` 2.08 fF against 0.83 fF from `g1` to
  `d1`, and `g2` to `nw` 61.0 fF against 59.4 fF from `g1`, because Rz and the `o1` route run
  about 3 um from `xcx2`'s bottom plate. Against the 8.2 pF gate-to-tail capacitors that is about
  2e-4; the EMI rows run on this netlist.
- Wiring capacitance 526.7 fF, area 26,103 um2 (extracted: the pex and lvs figures of
  `signoff run signoff/ota.toml` in the CI run of 2026-12-25).

### Reference (`layout/jujar_ref.py`), 57.3 um x 24.7 um, 1,415 um2
- The 1 : 8 NMOS pair as one row D B4 A B4 D (B4 a four-finger half of `mn2`, A the unit
  `mn1`, D a dummy with all terminals on `vss`); the PMOS mirror above `mn1`, sharing its source;
  the three-device start-up stack in the same well.
- The PMOS mirror and the resistor have no dummies; the NMOS pair has one at each end.
- `rdeg` as ten straight rhigh segments of 22.6 um in series, at 0.8 um pitch so that their
  implant and block layers merge. The schematic's single device of l = 22 um with b = 9 bends
  models about 226.1 um of length (each bend adds about 0.68 um); ten segments of 22.6 um are
  226 um, and the extracted resistance is about 0.4 % above the schematic's.
- Magic leaves each rhigh segment's body as a floating net of 1.6 to 2.5 fF; the sign-off ties
  each to ground through 1e15 ohm.
- Wiring capacitance 70.8 fF, area 1,415 um2 (extracted: `signoff run signoff/ref.toml`,
  2026-12-25).

### The extracted OTA is simulated with its fingers merged
Magic extracts every finger as its own device: the pair becomes forty instances of 10 um / 2 um.
The kit model's gate current is quantised per instance (section 12), and with forty instances on
the TOhm summing nodes ngspice's op did not converge: in a scratch run of the baseline deck at tt
the op on the extracted OTA failed with gmin and source stepping, and with the schematic OTA it
converged in 0.44 s; forty instances as one device of m = 20 also converged (1.6 s). `make merged`
therefore runs `signoff extract` and `python3 -m jujar.fingers`, which joins parallel fingers
(same model, gate, body, length and finger width, same two nets either way round) into one
device with the summed width, finger count and each side's junction areas, and keeps every
extracted capacitance. The configurations simulate that netlist (their `extracted` key); the
sign-off matches it to the schematic and compares its capacitance with Magic's. A merged device
draws one mismatch sample for its whole area, as the fingers' average would.

### The kit's rules measured by the project (`layout/rules.py`, run by `make rules` in CI)
It reads each GDS, flattens its top cell and prints two figures:
- LU.b: the largest distance from any point of N+ active outside an n-well to the nearest
  contacted pSD tie in the p-well (at most 20 um). It is a true largest distance, to the farthest
  point of the area; the kit's deck flags an area only when no part of it is within 20 um.
- The smallest space beside wide lines: Metal1 0.22 um beside lines wider than 0.3 um, Metal2 to
  Metal5 0.24 um beside lines wider than 0.39 um, each over a run above 1 um; 0.6 um where width
  and run pass 10 um; TopMetal2 5 um beside lines wider than 5 um over a run above 50 um. Two
  wide lines side by side count, which the kit's deck does not flag.

Figures of `make rules` on the drawn GDS (the CI run of 2026-12-25):

| block | LU.b largest (um) | M1.e smallest (um) | M2.e smallest (um) | other wide-line rules |
|---|---|---|---|---|
| jujar_ota | 18.30 (a mirror unit's far end) | 1.000 | 0.400 | no space within ten times the rule |
| jujar_ref | 5.10 | 1.570 | no wide line | no wide line or no space within range |

The OTA's LU.b figure leaves 1.7 um: a guard ring nearer the mirror would widen it.

### Figures on the extracted blocks
The README's results table gives every row from the CI run on the extracted OTA and reference,
beside the same row on the schematic before drawing. Every row met on the schematic is met on the
extracted blocks. The largest moves: the input-induced shift at 1 MHz, 108.3 / 91.0 / 129.5 uV to
132.0 / 110.8 / 156.6 uV (tt / ss_cold / ff_hot); band_low at ff_hot, 14.5 to 12.07 Hz (still
missed); the channel's output offset, +20.5 / +44.1 / +19.4 to +15.9 / +12.8 / -16.6 mV; and the
baseline row, 43.1 / 143.3 / 27.3 to 46.0 / 122.0 / 36.1 uV. The follower's phase margin fell by
under 0.5 deg.

### Planted faults
`signoff/jujar.toml` plants two faults in copies of the project: `ref_no_startup` (section 4)
and `pair_body_vdd`; `signoff/ota.toml` plants `pair_unit_crossed`, which LVS catches.
`pair_body_vdd` (`tests/faults/pair_body_vdd.patch`) puts the input pair's bodies on `vdd` in
place of the tail `nw`: in the cell, and in the layout, where the pair's ntap ring goes to `vdd`
through a Metal3 riser and the pair's sources, the tail's riser and the gate-to-tail capacitors'
top plates meet on a Metal2 bus in each row. After `patch -p1` and `make -B layout merged` in a
copy, the netgen comparison that `signoff sim` runs matched the extracted copy to the patched cell
uniquely; the kit's KLayout DRC deck (main table, density and extra rules off) found no violation
in the patched GDS, as in the unpatched one; `layout/rules.py` passed. The benches still hang
`jujar_nwell` on `nw`, so in the copy the tail keeps a well junction that the patched layout has
on `vdd`.

Figures of `signoff sim signoff/jujar.toml BENCH --corner C --samples 0 -j 1` on the extracted
OTA, unpatched, then patched (2026-12-25), with the follower fixture's earlier stand-in loads on
the reference (section 15); they were not run again on the present fixture. Unpatched figures
marked (R) are from the CI run of that day, as absolute values; the rest are from runs of the
unpatched project the same day.

| figure (bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| shift_input_high, signed at 1 MHz (uV, `emi_input_high`) | -130.4 / +1092.1 | -116.0 / +1017.5 | -156.5 / +1103.5 |
| input-induced shift at 1 MHz, signed (uV, `emi_input`) | -132.0 / +1027.7 | 110.8 (R) / +996.7 | 156.7 (R) / +1024.1 |
| input-induced shift at 10 MHz (uV, `emi_input`) | 16.7 / 84.9 | 16.9 (R) / 78.9 | 17.0 (R) / 85.2 |
| supply-induced shift at 1 MHz, signed (uV, `emi_supply`) | -1.85 / +523.2 | 0.84 (R) / +438.3 | 2.36 (R) / +553.1 |
| supply-induced shift at 100 MHz, signed (uV, `emi_supply`) | +0.48 / -41.5 | 1.29 (R) / -49.6 | 0.08 (R) / -38.7 |
| follower phase margin (deg, `follower`) | 75.16 / 77.67 | 80.41 / 83.27 | 67.55 / 69.44 |
| follower unity-gain frequency (kHz, `follower`) | 434.4 / 415.2 | 326.7 / 308.9 | 600.8 / 580.5 |
| channel output minus `vref` (mV, `ac`) | +15.9 / +58.2, stops | +12.8 / op fails | -16.6 / -57.9, stops |
| `pr_rectified` (uV, `pr`) | 24332 / 31587 | | |
| `startup` (us, `startup`) | 15.50 / 15.50 | | |

In the follower at 0.5 V (the follower deck with its op printed and the loop gain at 1 Hz read,
in scratch runs on the same netlists, not kept), unpatched / patched at tt / ss_cold / ff_hot: tail
0.747 / 0.815, 0.807 / 0.848, 0.676 / 0.773 V; the pair's |V_GS| 0.247 / 0.315, 0.307 / 0.348,
0.176 / 0.273 V, at a source-to-body voltage of 0.38, 0.23 and 0.55 V; the tail device's
|V_DS| 0.452 / 0.384, 0.273 / 0.232, 0.643 / 0.546 V; loop gain at 1 Hz 72.5 / 72.8, 72.8 / 73.0,
71.9 / 72.3 dB. In the channel's op at tt the summing nodes rise from 0.636 to 0.699 V and the
tail from 0.883 to 0.985 V: `xp1`'s net gate current rises from 1.7 to 2.4 pA, and through the
pseudo-resistors (section 9) that moves the summing nodes and leaves the output 58 mV off.

The patched copy misses shift_input_high at every corner, by 9 % at tt, 2 % at ss_cold and 10 %
at ff_hot, and shift_input_1meg at tt and ff_hot; the fault is aimed at shift_input_high. One
reading, not checked apart: with the bodies on the tail the pair's source-to-body voltage stays
zero while the gate-to-tail capacitors carry the tail with the gates at RF; on `vdd` it swings
with the tail, common to both devices while their V_GS swings are opposite, and the product
rectifies into a differential current, with the sign the table shows. The supply-induced shifts
grow 200 to 500 times but stay under half their 1000 uV rows. The channel benches see the fault
first, but only as a stop: at tt and ff_hot their liveness check ends the run (output more than
50 mV from `vref`), and at ss_cold the op does not converge ("timestep too small" at the well
junction), so their rows have no figure to catch it with.

The fault moves the model's figures (section 15): `signoff sim signoff/jujar.toml model --corner
tt` on the patched, extracted copy (2026-12-26) gives a supply-induced shift at 100 MHz of
-41.36 uV against +0.380 uV unpatched (the bench's own transient: -41.64 uV, `agree_pct` 0.67),
a low corner of 0.76 Hz against 1.44 Hz, and a gain of 39.83 dB against 39.82 dB.

## 14. Recovery records (`make recovery`, outside CI)

The design review's R-4 asks for the channel's recovery from power-up and from +300 mV and
-300 mV steps on each electrode lead, recorded at each corner. These records run for minutes of
simulated time, so they are a make target, not a row: `make recovery` runs the ten records (ss_cold
and tt, each power-up and the four steps), two at a time, prints one table and writes it to
`build/records/recovery.txt`. It exits non-zero after the last record when a run failed or a figure
was not measured. It simulates the extracted OTA and reference and the schematic for the rest.

### The bench (`benches/recovery.sp`)
The whole channel (`jujar_channel`) with the electrode model on both leads and the body, the
`elp` lead's 300 mV half-cell offset in place, the supply behind 1 ohm, the mid-rail reference
behind 10 kOhm and the 2 pF sample load, as in `benches/channel.sp`. Its own configuration,
`records/records.toml`, includes `signoff/jujar.toml` and adds the bench, so the corners and the
extracted netlists are the sign-off's; CI does not run it. Parameters (`--at NAME=VALUE`):

- `lead`: 0 for power-up, 1 for a step on `elp`, 2 for a step on `eln`.
- `step_mv`: the step's size (+300 or -300), an EMF on the body side of the lead, so it reaches
  the pin through the electrode's 51 kOhm || 47 nF.
- `edge_us`: the edge of the supply ramp or the step, 10 us by default.
- `t_event`: when the event starts, 10 ms by default.
- `rec_taus` and `rec_points`: the record's length in slow time constants (12) and its time points
  at least (100000).

Power-up: the supply and the mid-rail reference are 0 until `t_event`, then ramp to {vdd} and
{vdd}/2 in `edge_us` (10 us, the same ramp as the startup row). The transient starts from the DC
state at a supply of 0, with the electrode offset in place: `elp` sits 300 mV below the body, and
Cin holds it. The reference sense's ammeter holds its 0.6 V throughout, so before the ramp about
7 uA flows from it through the sense device into the unpowered supply, which the 1 ohm holds at
7 uV. Steps: the transient starts from the live op at {vdd}.

Before the transient the deck runs the channel's shared op and liveness (the reference in its
window, the output within 50 mV of `vref`, the summing nodes within 10 mV) at the full supply,
for every case; it prints `vout_op_mv` and writes it to `op.txt`. It then measures the slowest
time constant: an ac at 1 mHz with 1 A of ac current into the non-inverting summing node gives
its admittance G + j omega C, where G is the pseudo-resistor's conductance at the op and C is Cin,
Cf and the pair's gate; `tau_slow_s` = C / G. This node restores with r_PR (Cin + Cf), about
100 times the band's time constant R_PR Cf, so it bounds every record. The record runs 12
tau_slow after the event: the output follows that node's lift about one for one once the loop is
back, and a 300 mV lift falls to a quarter of the 1 mV band in ln(300 / 0.25) = 7.1 tau_slow; the
last two tau_slow are the two late windows. At the end of the record the reference must still be
in its window (`iref_end_na`), and a transient that stopped early fails the run.

The record, `record.txt`: time (s), v(out), v(vref), v(inp), v(inm), v(vdd) (V), and the event's
stimulus (V): v(vdd) for power-up, the stepped lead's EMF for a step.

Two ngspice settings the records need: `trtol=1` (at the default of 7, the step on `eln` of
-300 mV at tt stopped with "timestep too small" where the loop leaves saturation), and at least
100000 time points (with 20000, the same case at ss_cold stopped there too).

### The measurement (`python3 -m jujar.recovery`)
It reads `record.txt` and `op.txt` in the run's folder and measures out - vref:
- the event: the last point before the stimulus leaves its first value by 0.1 % of its change;
- the final value: the mean over the last twelfth of the record after the event (one tau_slow);
  the drift: that mean less the mean over the twelfth before it;
- a band of 10 mV or 1 mV is measured only when the drift is within a quarter of it, the late
  windows lie within a quarter of it of the final value, and the final value lies within a
  quarter of it of the op's output; a final value more than 10 mV from the op's output is another
  DC state, and neither band is measured ("did not return");
- `settle_10mv_s`, `settle_1mv_s`: the time from the event until the output stays within the band
  of the final value, with the band entry interpolated.

It also prints `final_mv`, `drift_mv`, `scatter_mv` (the late windows' largest distance from the
final value), `op_offset_mv` (final value less the op's output) and `peak_mv` (the largest
excursion from the final value after the event). It exits non-zero when a figure is not measured.

### Results
`make recovery` (2026-12-25; 3 min 47 s wall on two cores; extracted OTA and reference, schematic
for the rest). Every figure below is from that run: each row names its record by its corner and
its `signoff sim records/records.toml recovery --corner C --at ...` parameters; the waveform is
`build/records/CORNER/CASE/record.txt`, CASE being `power_up`, `elp_p300`, `elp_m300`,
`eln_p300` or `eln_m300`.

| record (run) | tau_slow (s) | record (s) | final, out - vref (mV) | final - op (mV) | peak (mV) | settle 10 mV (s) | settle 1 mV |
|---|---|---|---|---|---|---|---|
| ss_cold power-up (`--at lead=0`) | 18.33 | 219.9 | +12.78 | -2.15 | -231.3 | 0.025 | not resolved |
| ss_cold +300 mV on `elp` (`lead=1, step_mv=300`) | 18.33 | 219.9 | +12.91 | -2.03 | +239.4 | 78.24 | not resolved |
| ss_cold -300 mV on `elp` (`lead=1, step_mv=-300`) | 18.33 | 219.9 | -490.66 | -505.59 | +505.5 | did not return | did not return |
| ss_cold +300 mV on `eln` (`lead=2, step_mv=300`) | 18.33 | 219.9 | -490.64 | -505.58 | +514.7 | did not return | did not return |
| ss_cold -300 mV on `eln` (`lead=2, step_mv=-300`) | 18.33 | 219.9 | +12.82 | -2.12 | +239.1 | 1.233 | not resolved |
| tt power-up (`lead=0`) | 7.046 | 84.57 | +17.64 | +1.18 | -346.0 | 1.433 | not resolved |
| tt +300 mV on `elp` (`lead=1, step_mv=300`) | 7.046 | 84.57 | +18.24 | +1.78 | +282.5 | 18.24 | not resolved |
| tt -300 mV on `elp` (`lead=1, step_mv=-300`) | 7.046 | 84.57 | +18.21 | +1.74 | -582.0 | 3.878 | not resolved |
| tt +300 mV on `eln` (`lead=2, step_mv=300`) | 7.046 | 84.57 | +18.23 | +1.77 | -582.7 | 21.59 | not resolved |
| tt -300 mV on `eln` (`lead=2, step_mv=-300`) | 7.046 | 84.57 | +18.20 | +1.74 | +279.7 | 0.381 | not resolved |

The op's output, `vout_op_mv`, is +14.94 mV at ss_cold and +16.46 mV at tt; the pseudo-resistor's
conductance at the op gives 32.7 GOhm at ss_cold and 13.5 GOhm at tt (`r_pr_gohm`), on 560 and
521 pF (`c_node_pf`). The make target exited non-zero: no run failed, and 12 figures were not
measured (the ten 1 mV figures and the two 10 mV figures of the records that did not return).

- The 1 mV band was measured in no record. The end of each record lies 1.2 to 2.2 mV from the
  op's output, though each record has settled (drift under 0.1 mV, the late windows within
  0.15 mV of their mean): ngspice's current tolerance (abstol 1 pA) leaves a summing node of tens
  of GOhm free by millivolts (failure notes, "Channel output offset"). The same record at tt on
  5000 and on 20000 time points ended 1.4 mV apart. With abstol at 1e-13 or 1e-14 the transient
  stopped at "timestep too small", and with reltol 1e-5 the op failed.
- The 10 mV figures carry the same millivolts where the output creeps along the band's edge:
  power-up at tt read 0.0002 s on a record of 5000 points, whose end lay 0.1 mV from the op, and
  1.43 s here, where it lies 1.2 mV away.
- At ss_cold the channel does not recover from a -300 mV step on `elp` or +300 mV on `eln`: the
  output goes to the low rail, and the record ends, settled, in another DC state with the output
  at -490.7 mV from `vref` and both summing nodes near 0.73 V, 190 mV above `vref` (failure
  notes, "No recovery at ss_cold from a negative differential step").
- A step that lifts a summing node (+300 mV on either lead) takes longest: 18.2 s (`elp`) and
  21.6 s (`eln`) at tt, and 78.2 s for `elp` at ss_cold; a step that lowers one returns in 3.9 s
  (`elp`) and 0.38 s (`eln`) at tt, and 1.23 s (`eln`) at ss_cold.
- Power-up: the output reaches `vref` within milliseconds of the ramp; the summing nodes then
  climb to their pseudo-resistors' drops (about 36 mV at tt) over tens of seconds, and the output
  creeps with them by about 10 mV.

## 15. Model (`jujar/model.py`, bench `model`)

The model gives the channel's gain and band, its input-referred noise and the follower's rectified
shift under a disturbance on the supply or the input, from block runs at the same corner. The
command bench `model` (`python3 -m jujar.modelbench`) runs those blocks on the netlists that the
sign-off simulates (extracted OTA and reference, schematic pseudo-resistor and capacitors),
writes every parameter to `model_params.json` in its run folder, evaluates the model, and
compares it with its own transient of the follower. Nothing in the model is typed in from an
earlier run: its only fixed inputs are the disturbance (50 mV peak through 50 ohm), the
electrode (read from `benches/fixtures/electrode.spice`) and the central-difference step.

### Gain and band
H(f) = -(Cin / Cf) s r Cf / (1 + s r Cf) / (1 + 1 / (A(f) beta)), beta = Cf / (Cin + Cf + Cp).
- A(f): the OTA's open-loop gain, from a double-injection .ac of the follower fixture
  (`benches/model/ota.sp`, beta = 1), with the input at the summing nodes' level, 0.1 Hz to 1 GHz.
- Cin and Cf: an .ac of `jujar_caps` at 100 Hz (`benches/model/caps.sp`).
- Cp: the input device's total gate capacitance (`cgg` of the kit model at that op). The
  gate-to-tail capacitors and the gate resistors are not in Cp: the model leaves them out.
- r: the pseudo-resistor's incremental resistance at the inverting node's current
  (`benches/model/pr.sp`: the OTA as a follower whose input a pseudo-resistor holds, and a copy
  of the element carrying the inverting input's gate current to the mid-rail, at 1 mHz). The
  first cut took the non-inverting node's current, 1.64 pA at tt against 1.10 pA at the
  inverting node; r was then 38.0 GOhm against 22.1 GOhm, and the low corner read 0.84 Hz
  against the transistors' 1.43 Hz. The feedback element sets the corner.
- The buffer is not in the model: the loop's gain at 100 Hz is about 70 dB, so its 0.97 moves
  the gain by under 0.001 dB; its pole lies far above the band.

### Noise
S_in(f) = S_ota(f) ((Cin + Cf + Cp) / Cin)^2 + 2 q I_sum / (2 pi f Cin)^2
+ 2 x 4 k T Re(Z_lead). S_ota is the follower's input-referred density (same deck, `.noise`
of `out` against the input source); I_sum is the sum of the magnitudes of every current at both
summing nodes: each input device's gate-source and gate-drain overlap tunnelling
(`igs - igcs`, `igd - igcd`), its channel parts (`igcs`, `igcd`) and `igb`, from the kit model
at the op, and the two pseudo-resistors' currents. Z_lead is a lead's 51 kOhm in parallel with
its 47 nF; the body lead is common to both sides. The density is integrated from 1 Hz to 1 kHz.

### Rectified shift, second order
For every kit device of the follower with a DC current (54 at each corner: MOS, rhigh and rppd
resistors, the well junction, the pseudo-resistors and the buffer that load the reference;
capacitors carry none and dummies with all terminals on one node
are left out), and for each terminal t:

    dI_t = 1/4 sum_ij d2I_t / dv_i dv_j Re(V_i V_j*)

with V_i the phasor of terminal i less that of the last terminal, from an .ac of the follower
fixture with 50 mV on the disturbed source (`phasors.sp`, 100 kHz to 1 GHz, ten points a
decade). The second derivatives are central differences (2 mV steps, 19 points) of each
device's terminal currents, with a copy of the device alone, every terminal on its own source
at the op (`curvature.sp`). The currents are solved through the follower's DC network:
dV_out = sum_n T_n dI_n, T_n being the output's response to 1 A into node n (`transfer.sp`, an
.ac at 1 mHz for each node). The shift is signed.

### The transistors' figure and its resolution
The bench runs the follower fixture four times at 100 MHz for 25 us (2500 cycles): zero
amplitude and 50 mV, each at the base tolerances (trapezoidal rule, reltol 1e-6, abstol 1e-14,
vntol 1e-9, chgtol 1e-17, tmax one hundredth of a period) and with all of them halved. The
shift is the loud run's mean over the last 200 whole cycles less the quiet run's, and the same
200 cycles 5 us earlier must agree within 3 % or 5 nV. `resolution_pct` is the move from the
base to the halved tolerances, and the bench fails above 5 %; `agree_pct` is
|model - transistors| / |transistors| with both signed, the transistors' figure being the halved
run's.

### The follower as the channel loads its reference
The model stands for the channel only if the follower it is drawn from loads `vbp` and `vbn` as
the channel does: the 100 MHz shift on the supply comes mostly from how `vbn` follows VDD. At each
run the bench reads the channel's loads of its reference from `jujar_channel_open` in
`cells/jujar_channel.spice` (every instance other than the reference, the OTA and its well that
reaches `vbp` or `vbn`; its supplies kept, every other pin on `level`) and compares them with
`benches/fixtures/bias_loads.spice`. Where they are the same, the fixture's base transient is the
channel-loaded follower's (`channel_follower_apart = 0`); where they differ, the bench runs that
follower's quiet and loud transients apart at the base tolerances. `agree_channel_pct` is
|model - that follower| / |that follower|, held to 25 % by the project row
`model_channel_loads`. A test (`tests/test_model.py`) holds the fixture's loads equal to the
channel's.

Each deck of the follower (phasors, transfer, the four transients) stops the bench unless, at its
op, the output lies within 20 mV of the input's level and the reference's current lies inside its
window, as the OTA block's deck does: a dead follower would otherwise give the model and the
transient the same dead op, and they could agree. The bench's runs share `jujar.command` with the
`baseline` bench: the run folder's `.spiceinit` (one thread a run) and ngspice's exit status.

The 100 MHz shift on the supply is the small difference of large parts: on the fixture's
earlier stand-in loads the output first moved by -26 uV at tt (-39 uV at ss_cold) and the
reference's loop, tau about 1.4 us, brought it back to +0.57 uV. Gear integration damps the sine
at 100 points a cycle by enough to move that difference: at ss_cold, on those loads, it read
1.251 uV at those tolerances and 1.335 uV with them halved (6.3 %), and halving tmax alone moved
it as far. The trapezoidal rule does not damp, and
moved by 0.1 % (failure notes, "Model bench: the follower transient's resolution").

### Figures (`signoff sim signoff/jujar.toml model --corner C`, 2026-12-25 and 2026-12-26)
Model beside the transistors. The channel's transistor figures are the README's (CI); the shift's
are the bench's own transient on the extracted OTA and reference (the halved run;
`agree_channel_pct` takes the base run).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain at 100 Hz (dB), model / transistors | 39.82 / 39.73 | 39.81 / 39.72 | 39.73 / 39.53 |
| low corner (Hz) | 1.44 / 1.43 | 1.10 / 1.06 | 12.71 / 12.07 |
| high corner (Hz) | 3866 / 3782 | 2478 / 2423 | 6950 / 7002 |
| noise, 1 Hz to 1 kHz (uVrms) | 5.32 / 5.39 | 5.28 / 5.36 | 6.15 / 6.17 |
| supply-induced shift at 100 MHz (uV, signed) | +0.380 / +0.385 | +0.886 / +0.881 | +0.122 / +0.132 |
| `agree_pct` (row: at most 25) | 1.38 | 0.64 | 7.47 |
| `agree_channel_pct` (project row: at most 25) | 1.49 | 0.60 | 6.26 |
| `resolution_pct` (base to halved) | 0.11 | 0.04 | 1.29 |

Where the supply shift comes from at tt (each device's share of the 100 MHz model figure, from
`model_params.json` of that run): `xref.x19`, the reference's diode-connected NMOS on `vbn`,
+0.438 uV; the OTA's output device `x59` -0.050 uV, its output load `x9` +0.016 uV, its tail
`x31` -0.013 uV, the reference's `x17` +0.012 uV; the rest under 0.01 uV each, the
pseudo-resistors' and the buffer's devices among them. In the model's phasors `vbn` swings
7.49 mV at 100 MHz under 50 mV on VDD (tt).

At ff_hot the shift still creeps: the halved run's 200-cycle means rise from +0.1304 to
+0.1321 uV between cycles 1100 and 2300 (CI run of 2026-12-26), inside the bench's 3 % drift
rule; at tt they settle within 0.001 uV over the last 600 cycles.

The bench took 6.0 min alone at ff_hot, most of it the halved transients. The tt and ss_cold
runs were made before the bench shared the fixture's base transient: they ran the channel-loaded
follower apart, and its shift equalled the base run's to the last printed digit.

### Tests (`tests/test_model.py`)
A square-law device whose rectified current is K a^2 / 2 in closed form (amplitude and phase);
a bilinear device whose mean follows the relative phase (in phase, antiphase, quadrature); a
device's injections with the reference terminal; signed sums through the transfer impedances;
a single-pole OTA whose band edges are f_p A0 beta and 1 / (2 pi r Cf); white noise integrated;
each noise term; a parameter file missing, garbled, lacking a key, with a number given as text,
or with a curvature of the wrong size, which must fail; and `agree_pct` with opposite signs.
