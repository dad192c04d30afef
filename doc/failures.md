# JUJAR design failures

Each design failure met while building the channel: what failed, its cause, the fix. Figures are
from the schematic (transistors with estimated wire loads) unless a section names the extracted
blocks; each names the bench and corner that showed it.

## Channel benches read a live reference as dead
- **What failed:** `ac` at tt printed `iref_na = 0.0065` (pA) and stopped as dead while the
  reference carried 201 nA.
- **Cause:** `vbp` is internal to `jujar_channel`; the refsense fixture's PMOS gate sat on a
  top-level node `vbp` that nothing drove.
- **Fix:** each channel bench ties the fixture's node to the channel's flattened node name with a
  0 V source (`vtap_vbp vbp xdut.xch.vbp`), outside the IP.

## Cin of 100 unit cap_cmim leaked picoamperes in the simulation
- **What failed:** the channel's operating point did not converge at tt, and a long transient
  settled the summing nodes at 0.32 V, 0.28 V from the reference, with 31 pA flowing in from the
  pseudo-resistor and the OTA gate and nowhere to go.
- **Cause:** numerical, not physical. Each kit `cap_cmim` carries a 55 mOhm series resistor and an
  inner node; 100 of them in parallel on a TOhm node leaked about 1.6 pA at 0.45 V by round-off (a
  10 s transient of `jujar_caps` alone with its summing node at 0.45 V: 0.45 -> 0.386 V; ten
  instances moved 1.45 mV, one instance of the same area 36 uV).
- **Fix:** Cin is simulated as one `cap_cmim` of the area and perimeter of the 100 units
  (408.5 um square); the drawn array stays 100 units. With it the op converges at tt and the
  summing nodes sit 15 mV from the reference.

## Channel output 248 mV from the reference at ss_cold; benches stopped there (fixed)
- **What failed:** at ss_cold every channel bench (`ac`, `noise`, `idd`, `loop`, `channel`) stops
  as not live (design review DR-4): ngspice's direct op, gmin and source stepping fail ("singular
  matrix" at the OTA's Rz node), and its default 10 us transient op leaves the output at 0.14 V,
  which is no DC state (the non-inverting summing node at 0.24 V would need tens of pA through
  its pseudo-resistor).
- **Cause, a circuit fault and not only a numerical one:** scratch decks made from the `ac` run at
  ss_cold (not kept). A 300 s transient from a 10 us power-up ramp settles by about 100 s at out
  0.7875 V, reference 0.540 V, summing nodes 0.7238 / 0.7241 V, tail 1.013 V (gmin 1e-15 or 1e-11
  moves it by 0.3 mV); an op seeded with `.nodeset` from that state converges at once to the same
  point (out 0.7882 V, I_u 127.9 nA). In a follower sweep the gate current at `inp` falls
  steadily as the common mode rises (+3.14 pA at 0.54 V, +0.63 pA at 0.72 V) and a PR's current
  rises steadily with its drop, so this DC state is the only one. Near zero current the
  pseudo-resistor's incremental resistance is about 1.75 TOhm at ss_cold (2.9 GOhm ff_hot,
  108 GOhm tt, 330 GOhm ss at 27 C, 430 GOhm tt at 0 C: +-20 mV sweeps of the cell alone), so the
  0.5 to 0.9 pA difference of the two gate currents becomes drops of +184 mV and -63 mV. Output
  minus reference in the same settled transient: tt 27 C +52 mV, ss 27 C 1.08 V +89 mV, tt 0 C
  1.2 V +168 mV, ss 0 C 1.2 V +297 mV, ss_cold +248 mV, ff_hot -28 mV: cold is the main cause,
  and tt at 0 C, inside the specification's range, would also fail.
- **Tried:** wider PR devices (scratch, `ac` at tt and the settled ss_cold transient): 4 um
  as drawn f_L 0.91 Hz, +248 mV; 8 um 1.40 Hz, +190 mV; 16 um 2.21 Hz (band_low missed), +96 mV.
  The zero-current resistance spreads about 600x over the corners; the liveness window at
  ss_cold (about 200 GOhm at most) and band_low at tt (at least about 32 GOhm) leave 6x.
  On the bench side, ngspice's transient op alone (`optran 0 0 0 10m 300 0`) reaches the true
  state at ss_cold (out 0.7876 V; 1000 s moves it 0.05 mV) but fails at tt ("timestep too
  small"; with 1 ms steps it takes 220 s and reads 53.8 mV against the direct op's 50.0 mV);
  `optran 1 1 1 10m 300 0` after the failed stepping ends at 0.697 V, which is no DC state
  either. The benches keep ngspice's default op.
- **Fix:** open. It needs a pseudo-resistor whose resistance is set by a bias that tracks a
  reference current (the direction of the pseudo-resistor's entry below), or gate currents at
  the two summing nodes matched far better than 0.5 pA; see `signoff/pending`.

## Start-up bench passed a reference without its start-up (design review DR-4, second review case 1)
- **What failed:** the first `startup` bench ramped the supply from 0 V with every node at 0 and
  read a settle time even with the start-up injector disabled.
- **Cause:** a ramp from all nodes at 0 starts the PMOS gates at 0 V, so the beta multiplier
  starts by itself; and a reference that never starts carries a steady leakage current, which a
  bare "stays within 2 % of its final value" reads as settled.
- **Fix:** a second case holds the zero-current state in the initial op (`.ic` on `vbp` and
  `vbn` without `uic`; with `uic` every other node would start at 0 too and the case would be a
  second ramp) and releases it at t = 0; settle_us is the later of the two cases, and reads a
  failing value unless the live op converged inside the reference window and the record ends
  inside that window and within 2 % of the op. Planted fault `ref_no_startup` guards it; a
  `.nodeset` on the dead state is no test, as the op leaves it (bench parameter dead_nodeset).
- **Also met:** the first liveness window was set from the supply alone, while the unit current
  follows the rhigh corner and the temperature (128 to 375 nA over the corners); the window now
  follows rsh_rhigh, the supply and the temperature (refsense fixture).

## Channel output offset of 30 to 54 mV
- **What failed:** the first liveness check (output within 50 mV of the reference) failed in the
  `loop` bench at tt (53.9 mV) while `ac` read 49.98 mV on the same circuit.
- **Cause:** the output's DC level is the reference plus the difference of the two
  pseudo-resistors' drops at their leakage currents (15 mV on the non-inverting side, 34 mV on the
  feedback side at tt) plus the OTA's and the buffer's offsets; and ngspice's current tolerance
  (abstol = 1 pA) on nodes of tens of pS leaves the op uncertain by a few mV, so two benches of the
  same circuit differ by 4 mV.
- **Fix:** the channel benches' liveness window is 100 mV (a dead OTA or bias leaves the output
  near a rail); the offset is printed as `vout_offset_mv`.
- **Now:** with the present OTA the offset reads 74.2 mV at tt and 24.5 mV at ff_hot (CI, `ac`;
  the non-inverting summing node's current at tt rose from +1.0 to +3.7 pA in `pr`), so the
  window leaves 26 mV at tt; at ss_cold the true state is 248 mV off (above). The offset is the
  same weak point as the pseudo-resistor's: open.

## Follower phase margin 37 deg tt, 46 deg ss_cold, 22 deg ff_hot (first OTA sizing)
- **Cause:** the NMOS output device (4 um / 12 um x 8, 0.31 pF of gate on the first-stage output)
  ran at moderate inversion with 11 uS: the second pole sat near 1.3 MHz, and Rz (52 kOhm) was
  below 1/gm2, so the zero lay in the right half plane.
- **Fix:** a short output device (1.2 um / 1 um, 2 fingers) with 6 load units, and Rz (rhigh,
  130 kOhm at tt) above 1/gm2. Follower PM 76 deg tt, 84 deg ss_cold, 65 deg ff_hot (`follower`).

## OTA flicker noise dominated by the mirror
- **What failed:** with the 1.5 um / 12 um NMOS mirror the follower's output noise from 1 Hz to
  1 kHz was 7.6 uVrms at tt, the mirror above the pair at 1 Hz.
- **Fix:** mirror 4 um / 32 um in 4 fingers: 5.6 uVrms. On the way, a 1 um / 24 um mirror put
  V_GS at 0.435 V and left it in triode at ff_hot (gds 655 nS, first-stage gain about 22), the
  failure of design review DR-8 in another form; W/L = 1/8 keeps 63 mV over V_DSsat.

## Input-disturbance split across the pair of 8 to 10 % (design review DR-3)
- **What failed:** the well junction on the tail made the 10 MHz disturbance divide unequally
  across the pair: estimated 1.5 to 1.8 mV of rectified shift, 1.83 mV in a scratch 10 MHz
  transient at tt.
- **Fix:** matched rppd gate resistors of 75 kOhm (a pole with the pair's gate capacitance above
  the loop band) and the larger Rz: split 1.1 % at 10 MHz at every corner (`split`). With 50 kOhm
  the split was still 2 %; with 100 kOhm the ff_hot PM fell to 47 deg. Cost: 12 deg of PM at tt,
  17 deg at ff_hot, +0.23 uVrms of noise at tt.

## The follower fixture's disturbance sources had no DC offset
- **What failed:** in any transient the fixture's supply and input fell to 0 V (the sine sources
  carried offset 0 while their DC value was set only for the op).
- **Fix:** the sine offsets repeat the DC values, `sin({vdd} ...)` and `sin(0.5 ...)`.

## EMI benches: the first transient ran at 0 V supply
- **What failed:** the first timing run of the supply case averaged the output at 0.08 V.
- **Cause:** the fixture's sources were `dc {vdd} sin(0 ...)`; ngspice takes the DC value for the
  op only, and the transient follows the sine's own offset.
- **Fix:** the decks set both sources in full with `alter`, and the fixture's sine offsets repeat
  the DC values.

## EMI benches: tau_slow read from the fast part
- **What failed:** a 1 ns supply step read the reference loop's time constant as 0.41 us against
  a slow tail of 0.75 us.
- **Cause:** the step's edge kicked the sensed current by 22 nA, so the 1/e and 1/e^3 levels of the
  peak fell inside the fast part; `jujar/measure.decay_time` then followed only the first three
  e-folds.
- **Fix:** 200 ns edges on the step; `decay_time` follows six e-folds and takes the slowest local
  time constant (tests: a tail a tenth of the fast part is found; a hundredth is a listed miss).

## EMI benches: smaller traps
- ngspice's `set list = ( 1meg ... )` turns the words into numbers (1meg -> 1000000), so the files
  were misnamed; the decks loop over literal words.
- `signoff sim` without `--samples 0` also ran the eight mismatch samples: 13 CPU-minutes for one
  look at one bench.
- The first windows (20 cycles at 1 MHz, 2 us above 10 MHz) could not fit 7 tau_slow inside the
  record and made the 1 GHz runs long (design review DR-10): windows are now 10 / 20 / 50 / 200
  cycles at 1 MHz / 10 MHz / 100 MHz / 1 GHz.

## EMI input case missed at ss_cold: 1209 uV at 1 MHz (design review DR-3)
- **What failed:** `emi_input` at 1 MHz: 1209 uV at ss_cold (row 1000 uV), 906 uV at tt, 760 uV
  at ff_hot, with the first OTA (tail 3 units, 75 kOhm gate resistors).
- **Cause:** the pair rectifies a disturbance as |v_gs1|^2 - |v_gs2|^2, which differ when the tail
  does not sit at the common mode of the two gates; the tail's capacitance to ground (well
  junction, the pair's and the tail device's junctions) draws a current the pair must supply, and
  at 1 MHz, above the follower's unity-gain frequency, the output lags, so the common mode
  carries a part in quadrature with the difference. The gate resistors' split fix (a pole at a
  few MHz) did nothing at 1 MHz.
- **Fix:** gate-to-tail cap_cmim of 8.23 pF a side, gate resistors of 25.6 kOhm, tail 5 units,
  Cc 6.15 pF, Rz 156 kOhm: 93.6 / 111.5 / 132.9 uV at ss_cold / tt / ff_hot (`emi_input`),
  follower PM 80.7 / 75.5 / 67.9 deg. On the way (scratch follower transients at 1 MHz unless
  named): 4 pF capacitors and 7 kOhm resistors read 332 uV at ss_cold (`emi_input`) and left the
  channel's op at tt unconverged in `loop` (538 mV off); 52 / 64 / 74 um capacitors 281 / 153 /
  94 uV at ss_cold; 7 kOhm resistors with the kept capacitors 179 uV; half the Rz cost PM
  (63 / 56 / 46 deg); a 3-unit tail read 75 uV but the follower's UGF fell to 163 kHz at ss_cold
  (band_high); 6-unit tails left the channel's op at tt unconverged in `ac` or `loop`. Unequal
  capacitors or a filter on `inp` alone were not tried further: they would double the shift for
  a disturbance arriving on the other lead.
- **Also met:** with shifts below 1 uV signoff took the figures for ones lacking a unit prefix and
  left them unmeasured; the EMI benches list their shifts as `as_printed`. And the EMI decks'
  record length (8.5 tau from the deck's own estimate) left the windows too early for some
  sizings once jujar/emi.py measured tau again; the decks now run 12 tau.

## Pseudo-resistor: diode chain rectifies 12 to 20 mV (open)
- **What failed:** `pr` with 50 mV peak at 1 MHz across the PR at the node's current: the drop
  shifts by -12.2 mV at tt, -20.4 mV at ss_cold, +11.8 mV at ff_hot (project row 700 uV).
- **Cause:** each conducting diode is exponential in its own source voltage against a fixed gate
  and body; a sine of peak a moves the drop by about -n U_T ln I0(a / n U_T) per pair, and adding
  fixed-gate elements adds the same second-order term for each.
- **Attempt (not kept):** back-to-back PMOS 1 um / 1 um with gates and well on their common node,
  centred by two 0.5 pF cap_cmim: 268 uV at ff_hot (drop -56 mV, r_inc 1.4 GOhm), but a drop of
  1.64 V at ss_cold, where its saturation current (0.085 pA) is far below the node current
  (3.2 pA); the saturation current of such an element spans 1100x over the corners, the node
  current 20x. A narrow variant (0.15 um / 10 um) saturated at every corner (1.6 to 2.1 V).
- **Fix:** open; a gate bias that tracks the node current is the direction.

## Pseudo-resistor bench: method traps
- A 1e12 V/A current sense made the Newton iteration resolve currents far below its tolerance:
  about 60 iterations a time point, 5 minutes a run; a 1 V/A sense fixed it.
- `abstol = 1e-17` broke the operating point; the default is kept.
- Windows of 10 to 30 us misread rectification (-9.5 pA where long runs read +0.2 pA): an inner
  node drifting over milliseconds passes capacitive current. The bench runs 2000 cycles and
  checks that two windows 500 cycles apart agree.

## band_low at ff_hot: three levers, still missed (open)
Every figure below is from the schematic, `signoff sim signoff/jujar.toml ac --corner C` (2026-12-25),
tt / ss_cold / ff_hot; "op failed" means ngspice reached no DC state and the bench stopped.
- **What failed:** `band_low` at ff_hot (row: at most 2 Hz), 19.9 Hz with the first cut.
- **Lever 1, the element (pseudo-resistor):** the diode chain gave way to a bias-tracking element:
  an NMOS (saturates for current from the summing node to `b`) in series with a PMOS (saturates
  the other way), both gates referred to `b` by diode replicas fed from the reference. Sizings:
  | element L (NMOS / PMOS) | replica sources, PMOS on vbp | f_L (Hz) | output offset (mV) |
  |---|---|---|---|
  | 200 / 200 um | 1 / 68 um | 3.88 / 3.51 / 13.2 | 8.2 / 5.6 / 21.2 |
  | 200 / 200 um | 1 / 136 um | 2.55 / op failed / 11.8 | 15.6 / - / 23.3 |
  | 200 / 200 um | 1 / 200 um | 1.97 / 0.95 / 11.3 | 19.7 / 38.4 / 23.9 |
  | 200 / 200 um | 0.5 / 100 um | 2.14 / 1.00 / 11.5 | 17.9 / 29.2 / 23.8 |
  | 240 / 200 um | 0.5 / 100 um | 2.04 / 0.90 / 13.1 | 19.7 / 35.5 / 21.3 |
  | 280 / 200 um (kept) | 0.5 / 100 um | 1.92 / 0.94 / 14.5 | 20.5 / 44.1 / 19.4 |
  Halving the PMOS side's bias (sinks 0.5 / 80 um) left the op failed at tt and ss_cold and
  ff_hot at 11.4 Hz. Node currents with the kept sizing (`signoff sim pr`): +1.55 / +2.91 /
  -27.0 pA into `inp`, +0.67 / +2.27 / -17.9 pA into `inm`; junction leakage -0.22 / -0.24 /
  -0.37 pA; element at the node current 33.7 / 165 / 1.66 GOhm.
- **Lever 2, Cf:** Cin 250 -> 500 pF and Cf 2.5 -> 5 pF (ratio kept), which halves f_L for a given
  resistance: with the kept element, f_L 14.5 Hz at ff_hot where 2.5 pF would give about 29 Hz;
  noise at ff_hot fell from 10.4 to 6.62 uVrms.
- **Lever 3, the pair's drain bias:** the NMOS mirror narrowed to 3.5 um and 2 um (its V_GS, so the
  pair's drains, up toward the gate current's null at ff_hot): the op failed at every corner, and at
  ff_hot the output sat 564 mV below the reference. The mirror's V_GS moves the diode side's
  drain but not the first-stage output's (set by the output device), so the two input devices'
  gate currents part by more than the element's saturation current, and the inverting side's
  element cannot carry its node's current.
- **Cause:** at ff_hot the input device's gate current is negative and ten times that of tt; the
  pair's drains sit at the mirror's V_GS (about 0.27 V) while the gate current's null lies near
  0.42 V (V_DG -0.24 V). The element carries -18 to -27 pA through its PMOS side well below that
  side's saturation, where it is about 1.7 GOhm. Its slope there (300 pA/V) makes any drain
  bias that differs between the two input devices move the output by several times the
  difference.
- **Also tried, for the crossings:** a lower saturation current on the non-inverting side only
  (its replica source 140 um and 200 um long in place of 100 um), so that node self-corrects first
  and the inverting side keeps a margin: ff, 0 C, 1.08 V became live (f_L 0.97 Hz), but ss_cold
  lost its op (140 um) or rose to 0.691 V with the output 137 mV off (200 um), and f_L at tt rose
  to 2.13 and 2.38 Hz. Not kept.
- **Fix:** open. What is left is a drain bias that follows the gate for both input devices alike
  (the first-stage output and the mirror diode held to the same level) and sits near the null at
  ff_hot; the row stands in `signoff/pending` with its best figure.

## Channel benches: ngspice's op on the bias-tracking element
- **What failed:** with the new element, `loop` at tt and ss_cold stopped as not live in some
  sizings: direct iteration, gmin and source stepping failed, and ngspice's 10 us transient
  fallback left the summing nodes hundreds of mV apart; a `.nodeset` of the summing nodes at
  mid-rail made it worse (tt and ss_cold failed in `ac` too).
- **Cause:** the op's Newton iteration on TOhm nodes needs more than ngspice's default 100
  iterations.
- **Fix:** `itl1=2000 srcsteps=100` in the configuration's options (`itl1=500` alone still left
  `loop` at ss_cold unconverged). The channel benches now also fail when the summing nodes lie
  more than 10 mV apart or the output more than 50 mV from the reference, which a state left by
  the transient fallback does not pass.

## Pseudo-resistor bench at the channel's level
- **What failed:** the first way to take the node current at the channel's level, a channel
  instance in the `pr` deck and a second op after moving the follower's input there, failed at
  ss_cold (the second op fell back to a transient op with a dead reference) and made the
  rectification transient stop ("timestep too small").
- **Fix:** the follower's input is held by a copy of the pseudo-resistor to mid-rail, which is the
  channel's non-inverting node at DC; one op then gives the node's level and current. The node's
  level matches the channel's within 1 mV at every corner (0.6325 / 0.6195 / 0.5873 V against the
  channel's 0.6323 / 0.6203 / 0.5868 V).
- **Also met:** after two op runs ngspice names the noise plots noise2 and noise3; the bench read
  `noise1`. The shot-noise figures of the old bench were dropped: with a copy of the element on
  the node the sensed current is no longer the gate's short-circuit noise.

## Baseline under a supply disturbance: transients gave no resolved figure (fixed by a phase-averaged network)
- **What failed:** a bench for the project's row on the channel's baseline under 50 mV peak on VDD
  (both pseudo-resistors held at the channel's levels, found by an op of a follower whose input is
  held by a copy, the supply sine on the reference and the elements' replica sources, the buffer
  as a follower with 7 pF) gave no settled figure. At tt, 1 MHz: +138 uV with 52 uV of drift
  between two 50 us windows at 300 to 400 us; 10 MHz +62 uV, 47 uV of drift. A scratch run of
  one element and the reference read +6.7 fA of rectified current over a 5 us window at 320 us
  and +29.7 fA over 100 us windows from 400 us on, for the same case.
- **Cause:** the rectified currents are femtoamperes, at the numerical floor of a reltol 1e-4
  transient, and the element's inner node settles over hundreds of microseconds, so a 1 GHz run
  long enough (about 4 million points) does not fit CI.
- **Fix:** `benches/baseline.sp` solves the mean of the node currents over a period directly
  (design notes, section 12). Three steps on the way failed and are kept here:
  1. Eight copies with free common nodes, solved by one op beside the channel: the copies at zero
     amplitude sat 1.81 mV from the channel's own op at `out` (1.15 mV at the summing nodes),
     because abstol 1e-12 A leaves a GOhm node's voltage free by millivolts; with abstol 1e-15
     to 1e-17 neither op converged (gmin and source stepping failed). Fix: every common node is
     held at the channel's op and only the held currents are read; their shift is solved by the
     channel's own linearisation near DC (an ac at 1 nHz with the currents injected).
  2. The held currents at rest were kept from one op to the next as six-digit strings; the
     rounding of the pair's gate resistors' currents (held nodes a millivolt apart) put +318 uV
     at tt in one run and -1311 uV in the next. Fix: rest copies held beside the disturbed copies
     in the same op, so each difference is taken in one plot at full precision; the linear
     resistors and capacitors stay out of the copies.
  3. With everything else exact, a run at a millionth of the rectified power (1 uV amplitude)
     still printed -754 to -904 uV at tt: the copies' differences at the OTA's input gates stepped
     by 57 fA. A scratch sweep of one input device (PMOS 200u/2u, 20 fingers) in 10 nV steps of its
     gate showed its gate current moving only in steps of 5.68e-14 A (2^-44): the kit model's
     gate current is quantised there, and on the 31 to 76 GOhm summing nodes one step is about
     2 to 4 mV. Fix: the input pair stands apart from the copies. Its channel's share of the
     shift is the follower's `shift_supply_*` rows (transient through 50 ohm, where the quantum
     does not count); its gate current's share lies below the kit model's resolution and is
     estimated in the design notes, section 12.


## The extracted OTA's forty pair fingers kept the channel's op from converging
- **What failed:** with the extracted OTA (Magic's netlist: every finger its own device, the
  pair forty instances of 10 um / 2 um) the baseline bench took over 10 minutes at tt, where it
  had taken under one, because every op fell back to gmin stepping; a scratch op of the channel
  with the extracted OTA and the schematic reference failed outright (gmin and source stepping).
- **Cause:** the kit model's gate current is quantised per instance (section 12 of the design
  notes); forty instances put forty steps of it on the TOhm summing nodes, and Newton's method
  does not settle on a current that is not continuous there. The same op converged in 0.44 s
  with the schematic OTA and in 1.6 s with each device as one instance of m = 20.
- **Fix:** `make merged` joins parallel fingers into whole devices (`jujar.fingers`), keeping
  every extracted capacitance, and the configurations simulate that netlist. The baseline bench
  also merges parallel instances in its phase copies.
- **Then:** with the phase copies still finger by finger (69 instances a copy) the baseline bench
  took about 10 minutes at tt: the channel's op never converges on Newton's first try (it needs
  gmin stepping even alone), and each of the 2000 first tries evaluates all sixteen copies.
- **Fix:** the copies merge parallel instances too (34 a copy): 186 / 192 / 183 s at tt /
  ss_cold / ff_hot. Two faster starts failed and were dropped: the first try cut to 100
  iterations (tt in 46 s, but at ss_cold gmin and source stepping failed at the first disturbed
  op; with 300 tries too), and every op seeded with the channel's op as `.nodeset` (ss_cold and
  ff_hot in about 10 s in one run, but the seeded op failed at tt, and at ss_cold too when the
  seeds came from an op with 2000 tries). The cut first try gave the same figures as the full
  one at tt and ff_hot (46.01 and 36.14 uV); at ss_cold the seeded run gave 128.3 uV against
  122.0 uV, so the figure carries about 6 uV from the solver's tolerances on the summing nodes.

## Layout: the first cuts of the drawn blocks
Each was found by the kit's DRC or by LVS through the sign-off and mended in the script.
- OTA, capacitors at the origin: `pya.DTrans(-118, -60)` with whole numbers is read as a
  rotation and a mirror code, not an offset. Fix: place with `DTrans(DVector(x, y))`.
- OTA, LVS split `g2` in two: the Metal2 link joining the two rows' gate buses reached only
  `g1`'s bus height. Fix: both links span both heights.
- OTA, pSD.b (12 errors): load units 0.6 um apart left 0.24 um gaps of pSD. Fix: one pSD
  rectangle over the whole row.
- OTA and reference, M1.d to M4.d: single-via landing pads of 0.29 um x 0.21 um are under the
  minimum area where nothing else lands. Fix: larger pads, or two-by-two via stacks.
- Reference, pSD.b, EXTB.b, EXTB.c and Sal.b (117 errors): rhigh segments at 1.0 um pitch left
  0.1 um gaps between their implant and block layers. Fix: 0.8 um pitch, so they merge.
- Reference, M1.a: a `vdd` stub overlapped the ntap's Metal1 by 0.05 um (the PCell's Metal1
  starts 0.18 um inside its active). Fix: the stub runs the tap's whole height.
- Reference, M1.b: a 0.175 um notch between a via pad and a line of the same net. Fix: via moved.
- Reference, off-grid contacts (1088): ring contacts placed by float division. Fix: every drawn
  coordinate snaps to 5 nm.
- Reference, NBL.b (found before DRC): the ntap PCell draws nBuLay 0.24 um round its active, so
  two tap pieces split for a crossing line need 2.04 um between their actives.

## No recovery at ss_cold from a negative differential step (open)
- **What failed:** `make recovery` (2026-12-25, extracted OTA and reference, schematic for the
  rest): at ss_cold, after -300 mV on `elp` or +300 mV on `eln`, the output goes to the low rail
  and stays there. The record ends settled (drift under 0.01 mV over the last two tau_slow) with
  the output 490.7 mV below `vref` and both summing nodes near 0.73 V, 190 mV above `vref`,
  where the op holds them 47 mV above it. The same steps recover at tt (3.9 and 21.6 s to 10 mV),
  and the opposite steps recover at ss_cold.
- **Cause:** not yet found. The summing nodes climb after the step, with the output at the rail,
  to a common mode above the 0.67 V at which the OTA's tail leaves saturation at ss_cold
  (design review, R-2); there the loop has no gain to pull them back. What lifts them (the pair's
  gate current in that state against the pseudo-resistors' saturation current, or the inverting
  element's replicas without headroom with `out` at 50 mV) has not been separated.
- **Fix:** open; the fast-settle mode that the plan puts after the specification would also
  clamp the summing nodes. Check first with the records' waveforms
  (`build/records/ss_cold/elp_m300/record.txt`).

## Recovery records: the 1 mV band is below ngspice's resolution
- **What failed:** no recovery record resolves the 1 mV band: each ends 1.2 to 2.2 mV from the op's
  output though settled; two records of the same case on 5000 and 20000 time points ended
  1.4 mV apart.
- **Cause:** abstol (1 pA) on summing nodes of tens of GOhm; abstol 1e-13 or 1e-14 stopped the
  transient ("timestep too small" at the n-well junction where the loop leaves saturation), and
  reltol 1e-5 broke the op.
- **Fix:** open; the records give the 10 mV figure, and the measurement refuses the 1 mV band
  whenever the final value lies more than 0.25 mV from the op's output.

## Model bench: the follower transient's resolution
- **What failed:** the model bench's 100 MHz supply transient at ss_cold (gear, reltol 1e-6,
  abstol 1e-14, vntol 1e-9, 100 points a cycle) read 1.251 uV, and 1.335 uV with every tolerance
  halved: 6.3 %, above the 5 % the bench allows. At reltol 1e-5 and 50 points a cycle it had
  read 1.366 uV.
- **Cause:** the shift is +1.3 uV left of a -39 uV first move that the reference's loop takes
  back; gear's damping of the sine changes the rectified parts by about 0.2 %, which is 6 % of
  what is left. Scratch runs of 12 us (halving one tolerance at a time) moved it by +0.094 uV for
  tmax, +0.033 uV for abstol, vntol and chgtol, and +0.009 uV for reltol; starting the sine with a
  1 us raised-cosine envelope, or at 180 degrees, changed nothing.
- **Fix:** the bench integrates its transient by the trapezoidal rule: 100 and 200 points a
  cycle then agree within 0.01 uV, and the halving check moved 0.10 % at ss_cold, 0.12 % at tt,
  0.72 % at ff_hot.

## Model bench: the follower's reference carried stand-in loads
- **What failed:** the model's supply-induced shift at 100 MHz agreed within 3 % with the
  follower fixture it was drawn from, but missed a follower whose reference carries the loads
  that `jujar_channel` gives it, two `jujar_pr` and one `jujar_buf`, by 41.6 % at tt: +0.546 uV
  against +0.386 uV (`signoff sim signoff/jujar.toml model --corner tt`, extracted OTA and
  reference; project row `model_channel_loads`).
- **Cause:** the fixture stood in for the pseudo-resistors' replica sources and sinks and the
  buffer's tail with a 24 um / 4 um PMOS on `vbp` and a 14 um / 4 um NMOS on `vbn`, matched in
  gate area, with their drains on the rails. In the model's phasors at tt and 100 MHz
  (`model_params.json` of the model bench at tt, 2026-12-25 with the stand-ins, 2026-12-26 with
  the channel's loads) `vbn` swung 9.06 mV with the stand-ins and 7.49 mV with the channel's
  loads; the likely path is the stand-in NMOS's gate-drain capacitance to VDD, which was not run
  apart. The reference's diode-connected NMOS on `vbn` makes most of the shift and rectifies that
  swing squared: its share fell from +0.640 to +0.438 uV ((7.49 / 9.06)^2 = 0.68). The model bench took its
  block runs and its transient from the same fixture, so it compared the model with a follower
  that the channel never builds.
- **Fix:** `benches/fixtures/bias_loads.spice` holds the channel's two pseudo-resistors and its
  buffer, their signal pins on the input level, and every bench of the fixture runs on it. The
  model bench derives the channel's loads from `jujar_channel_open` at each run; it runs that
  follower apart wherever the fixture's loads differ, and a test holds them equal. After the fix
  (same runs, tt / ss_cold / ff_hot): model +0.380 / +0.886 / +0.122 uV against +0.385 / +0.881 /
  +0.132 uV, `agree_pct` 1.38 / 0.64 / 7.47.

## Documents: the low corner and the supply baseline stated past the corners run
- **What failed:** the documents called `band_low` met at tt and listed no miss there, and the
  datasheet gave the channel's supply baseline as at most 122 uV with no corners. At tt, 1.32 V,
  70 C and at ss, 1.32 V, 0 C (extracted OTA and reference) the low -3 dB corner lies above
  2 Hz, and at tt, 1.08 V, 0 C the settled baseline under 50 mV on VDD lies above 122 uV, though
  within the 1 mV row. This project holds no run of these cases.
- **Cause:** "met at tt" and the 122 uV bound were read off the three corners of CI (tt at 1.2 V
  and 27 C); the crossings run holds no tt corner at 70 C and no ss corner at 1.32 V and 0 C, and
  the baseline bench runs at the three corners only.
- **Fix:** the `band_low` entry of `signoff/pending`, the datasheet and the README name the two
  corners where the low corner fails; the datasheet bounds the baseline at tt, ss_cold and ff_hot
  and says that the other crossings were not run.
