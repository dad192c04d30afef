# JUJAR: microwatt ECG/EEG recording channel in IHP SG13G2

JUJAR is one recording channel of a wearable patch: a capacitive-feedback amplifier of 40 dB for
ECG and EEG electrodes, in IHP SG13G2 with sg13_lv devices only, from 1.08 to 1.32 V and 0 to 70 C,
drawing a few microamperes. Its main figure is a baseline that moves by at most 1 mV when RF or
switching interference lands on the supply or on an electrode lead. The technique behind it is a
two-stage Miller OTA whose output device is NMOS, whose Cc and Rz return to the output and the
first-stage output (nothing couples VDD into a high-impedance node), and whose PMOS input pair sits
in its own n-well with the bodies on the tail.

This is the third cut: every block as hand-written SPICE on the kit's transistors, with the OTA
and the bias reference drawn in KLayout from the kit's PCells, extracted (capacitance only) and
put back into every bench of the channel and of the follower. The buffer, the pseudo-resistors
and the capacitor arrays are simulated as schematics. A Python model (`jujar/model.py`) gives the
gain, band, noise and rectified shift from block runs at each corner, and is checked against the
transistors on the supply-induced shift at 100 MHz. The datasheet, `doc/datasheet.md`, is the
user guide to the channel, with its figures at each corner and its plots.

## Block diagram

```
 elp --[electrode]--+-- Cin --+-- inp -----------+
                    |         +-- Cf --- vref    |        vbp            vbn
                    |         +-- PR --- vref   OTA -- vo -- BUF -- out = fb -- 2 pF
 eln --[electrode]--+-- Cin --+-- inm -----------+  nw--[n-well junction]     |
                              +-- Cf --- fb -----------------------------------+
                              +-- PR --- fb -----------------------------------+
 REF (beta multiplier, rhigh, DC start-up) -- vbp --> OTA tail and load, PR replica sources
                                           +- vbn --> buffer tail, PR replica sinks
 out - vref = (Cin / Cf) (v(elp) - v(eln)), Cin / Cf = 500 pF / 5 pF = 100 (40 dB)
```

| cell (`cells/`) | what |
|---|---|
| `jujar_ref` | self-biased beta multiplier with an rhigh resistor and a DC-sensing start-up; unit current 201 nA at tt |
| `jujar_ota` | two-stage Miller OTA: PMOS pair (200 um / 2 um) in its own well on the tail, NMOS mirror, NMOS output device, Cc + Rz to the first-stage output, matched rppd gate resistors and gate-to-tail capacitors against the input-induced shift |
| `jujar_buf` | five-transistor NMOS-input unity-gain buffer for the 2 pF sample load, inside the loop |
| `jujar_pr` | bias-tracking pseudo-resistor: an NMOS and a PMOS in series whose gates are referred to the low-impedance side by replicas fed from the reference; its well is on that side, so nothing on it sees VDD |
| `jujar_caps` | Cin (200 units, 500 pF) and Cf (2 units, 5 pF) of cap_cmim, one side of the channel; 0.673 mm2 of MIM for both sides, 3.85 times the kit's recommended total (MIM.gR) |
| `jujar_nwell` | the kit's ddnwpsub junction of the OTA's isolated well |
| `jujar_channel_open`, `jujar_channel` | the level above (`cells/jujar_channel.spice`); the open form leaves `out` and `fb` apart for the `loop` bench |

## Results

Every locked row and every project row at each corner, from the CI run of 2026-12-26 (`.ci/run`
on a clean clone with an empty HOME: `signoff/jujar.toml` SIGNOFF OPEN with 25 of 27 spec items
met and both its planted faults caught; `signoff/ota.toml` and `signoff/ref.toml` SIGNOFF PASS, with
zero DRC errors, an LVS match and the OTA's layout fault caught; `make test` 2050 s, 34 min 34 s
wall, over the 30 minutes that CI aims at: `ci_time` in `signoff/pending`). The column "netlist" says what each bench simulates:

- X: the extracted OTA and reference (capacitance only; the OTA with its fingers merged, design
  notes section 13) and the well junction `jujar_nwell` at the drawn well's size; the reference
  also carries the schematics of the channel's two pseudo-resistors and its buffer, as in
  `jujar_channel`.
- XS: the same, with the schematics of the buffer, the pseudo-resistors and the capacitor arrays
  (not drawn).

The last column gives the same row on the schematic with estimated wire loads, before the blocks
were drawn (CI run of 2026-12-25 before the blocks were drawn, tt / ss_cold / ff_hot; the X rows
then had stand-in loads on the reference, design notes section 15). No row's figure comes from the
model except model_agreement and model_channel_loads, which compare it with the transistors. The
reason and the best figure of each open row stand in `signoff/pending`.

| row | limit | netlist | tt | ss_cold | ff_hot | status | schematic before drawing |
|---|---|---|---|---|---|---|---|
| gain (dB, 100 Hz) | 39 to 41 | XS | 39.73 | 39.72 | 39.53 | met | 39.73 / 39.73 / 39.44 |
| band_low (Hz) | at most 2 | XS | 1.43 | 1.06 | 12.07 | open: missed at ff_hot (a) | 1.92 / 0.94 / 14.5 |
| band_high (Hz) | at least 2000 | XS | 3782 | 2423 | 7002 | met | 3802 / 2418 / 7185 |
| noise (uVrms, 1 Hz to 1 kHz, input) | at most 8 | XS | 5.39 | 5.36 | 6.17 | met | 5.47 / 5.38 / 6.62 |
| supply_current (uA) | at most 5, tt only | XS | 3.37 | | | met | 3.38 |
| shift_supply_1meg / 10meg / 100meg / 1g (uV) | at most 1000 each | X | 1.20 / 0.36 / 0.38 / 0.41 | 0.49 / 0.84 / 0.88 / 0.86 | 1.64 / 0.12 / 0.13 / 0.11 | met (c) | 1MHz: 1.97 / 1.26 / 2.18 |
| shift_supply_mismatch (uV, 8 samples at tt) | at most 1000 | X | 1.02 to 1.44 | | | met | 1.70 to 2.18 |
| shift_input_1meg / 10meg / 100meg / 1g (uV) | at most 1000 each | X | 132.0 / 16.7 / 0.88 / 0.16 | 110.8 / 16.9 / 0.57 / 0.27 | 156.6 / 17.0 / 1.95 / 3.32 | met (c) | 1MHz: 108.3 / 91.0 / 129.5 |
| shift_input_mismatch (uV, 8 samples at tt) | at most 1000 | X | 129.3 to 136.7 | | | met | 106.6 to 111.5 |
| follower_pm (deg) | at least 55 | X | 75.16 | 80.41 | 67.55 | met | 75.5 / 80.7 / 67.9 |
| loop_pm (deg) | at least 55 | XS | 90.36 | 90.56 | 89.61 | met | 90.3 / 90.5 / 89.4 |
| buffer_pm (deg) | at least 55 | XS (reference and buffer) | 81.22 | 83.10 | 79.01 | met | 81.2 / 83.1 / 79.0 |
| startup (us) | 0 to 50 | X (reference) | 15.50 | 22.04 | 11.22 | met | 16.0 / 22.4 / 11.0 |
| function_tt (dB, 40 Hz through the electrodes) | 39 to 41 | XS | 39.84 | | | met | 39.83 |
| function (dB) | 39 to 41 | XS | 39.84 | 39.85 | 39.31 | met | 39.83 / 39.86 / 39.09 |
| model_agreement (%, model against the transistors, supply-induced shift at 100 MHz) | at most 25 | X | 1.38 | 0.64 | 7.47 | met (e) | |
| model_channel_loads (%, project, the same against the follower loaded as in `jujar_channel`) | at most 25 | X | 1.49 | 0.60 | 6.26 | met (e) | |
| psrr_large_signal (dB), stretch | at least 40 | X | 32.52 | 32.92 | 31.88 | missed, gates nothing | 30.7 / 30.8 / 30.6 |
| shift_supply_100mv (uV), stretch | at most 1000, tt | X | 4.77 | | | met, gates nothing | 7.86 |
| offset_mismatch (mV, project, 8 samples at tt) | at most 50 | XS | 12.2 to 22.5 | | | met | 8.7 to 28.1 |
| shift_input_high (uV, project, input at mid-rail + 0.1 V) | at most 1000 | X | 130.4 | 116.0 | 156.4 | met | 107.4 / 96.9 / 130.4 |
| pr_rectified (uV, project) | at most 700 | XS (OTA, reference, element) | 24332 | 26641 | no figure | open: missed (b) | 23893 / 30609 / 1320 |
| baseline_supply (uV, project, 50 mV on VDD, 1 MHz to 1 GHz) | at most 1000 | XS | 46.0 | 122.0 | 36.1 | met (d) | 43.1 / 143.3 / 27.3 |
| OTA follower_pm (deg; `signoff/ota.toml`) | at least 55 | X | 75.13 | 80.37 | 67.54 | met | |
| reference startup (us; `signoff/ref.toml`) | 0 to 50 | X | 15.50 | 22.04 | 11.22 | met | |

Every row met on the schematic is met on the extracted blocks. The input-induced shift at 1 MHz
grew by about a fifth (108 to 132 uV at tt): the extraction adds wiring capacitance, and the
gate-to-tail coupling is not quite symmetric (design notes, section 13). (a) The input device's
gate current at ff_hot (-18 pA in this run) runs through the pseudo-resistor's PMOS side at about
2.2 GOhm; three levers are recorded in `doc/failures.md`. `band_low` also fails at tt, 1.32 V, 70 C
and at ss, 1.32 V, 0 C (extracted OTA and reference; these corners are not in the crossings run).
(b) A saturating element rectifies a 50 mV sine across it; the plan puts this on an RF filter on
the leads, after the specification is built. At ff_hot the bench's rectified current did not settle
within its record (22 fA of drift), so it printed its no-figure value. (c) Shifts below about 2 uV
lie inside the movement that the resolution check (`make emi-resolution`: tmax halved and reltol
1e-5 at tt) allowed when it was last run, on the extracted blocks with the follower's earlier
stand-in loads on the reference; it was not run again on the present follower. Such a shift says
only that it is that small. Every signed shift held its allowance there (review table, DR-6). (d)
From the phase-averaged network of the channel (design notes, section 12), floor 0.007 to 0.15 uV;
the input pair stands apart, its channel's share being the `shift_supply_*` rows and its gate
current's share, below the kit model's resolution, estimated at about 1.5 uV
(`baseline_supply_pair` in `signoff/pending`); two converged runs at ss_cold differed by 6 uV. The
channel's output sits +15.9 / +12.8 / -16.6 mV from `vref` (tt / ss_cold / ff_hot). The crossings
of the corners (`make crossings`, outside CI) were last run on the schematic: the reference,
follower and buffer met their rows everywhere, while the channel stopped at four of the eleven
crossings and missed band_low at six (design notes, section 11). (e) The bench `model` runs the
model's block runs and its own 100 MHz transient of the follower on the extracted OTA and
reference, at its tolerances and with all of them halved (`resolution_pct` 0.11 / 0.04 / 1.29 %);
model / transistors, signed: +0.380 / +0.385, +0.886 / +0.881, +0.122 / +0.132 uV (design notes,
section 15). For model_channel_loads it reads the channel's loads of its reference from
`jujar_channel_open` at each run; they equal the follower fixture's, so the fixture's base
transient stands for that follower.

### Model against the transistors
From the bench `model` (`signoff sim signoff/jujar.toml model --corner C`, 2026-12-25 and
2026-12-26, and the same figures from `make datasheet`): the model's figures beside the rows above
(XS, CI).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain at 100 Hz (dB), model / transistors | 39.82 / 39.73 | 39.81 / 39.72 | 39.73 / 39.53 |
| band_low (Hz) | 1.44 / 1.43 | 1.10 / 1.06 | 12.71 / 12.07 |
| band_high (Hz) | 3866 / 3782 | 2478 / 2423 | 6950 / 7002 |
| noise (uVrms) | 5.32 / 5.39 | 5.28 / 5.36 | 6.15 / 6.17 |
| supply-induced shift at 100 MHz (uV, signed; transistors: the bench's own transient) | +0.380 / +0.385 | +0.886 / +0.881 | +0.122 / +0.132 |

## Commands

Two commands set up a fresh machine (Debian with ngspice, KLayout, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff` on PATH):

    make channel     # the whole channel at the typical corner: 1 mV, 40 Hz through the electrodes; prints its gain
    .ci/run          # installs what the project uses, then `make test`: pytest, signoff run, the pending list

`make sim BENCH=ac CORNER=ss_cold` runs one bench at one corner; `make emi-resolution` runs the
resolution check of the EMI shifts outside CI; `make crossings` runs each block's shortest bench
at the crossings of the corners (`crossings/crossings.toml`) outside CI, about 15 minutes.
`make recovery` records the channel's recovery from power-up and from +-300 mV lead steps at
ss_cold and tt (`records/records.toml`, outside CI, about 4 minutes on two cores); `make
datasheet`, after it, runs the benches behind the datasheet's plots at the three corners and
draws them into `doc/img/` (about 25 minutes).
`make layout` builds the drawn blocks' GDS into `build/gds/` (KLayout, with the kit's PCells),
`make merged` extracts the OTA and merges its parallel fingers into the netlist that the benches
simulate, and `make rules` measures two of the kit's layout rules on the GDS; `make test` runs
all three.

## Layout

| block | script | area | picture |
|---|---|---|---|
| `jujar_ota` | `layout/jujar_ota.py` | 319.3 um x 81.8 um | `layout/jujar_ota.png` |
| `jujar_ref` | `layout/jujar_ref.py` | 57.3 um x 24.7 um | `layout/jujar_ref.png` |

![OTA layout](layout/jujar_ota.png)

![Reference layout](layout/jujar_ref.png)

Each script places the kit's SG13_dev PCells one at a time and wires them by hand-written
coordinates; the GDS is built, never committed. The PNG beside each script is made by
`klayout -zz -rd png=1 -r layout/CELL.py`, with `KLAYOUT_PATH` set to the kit's `libs.tech/klayout`.
The OTA's input pair is common-centroid (ABBA over BAAB, with dummies) in one n-well tied to `nw`;
the reference's 1 : 8 pair is one row with the unit in the middle. Design notes, section 13.

## Sign-off

`signoff` is a tool this project needs: `make test` runs `signoff run` whole on each
configuration in `signoff/`: `signoff/jujar.toml` (the channel, kind models, which includes the
specification's locked rows and corners, `signoff/jujar.limits.toml`), and `signoff/ota.toml` and
`signoff/ref.toml` (the drawn blocks, kind analog: the kit's DRC, LVS, the extraction, and one row
each on the same three corners). Only a last line of SIGNOFF PASS is signed off. A
last line of SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the one
list of unmet figures and parts not built, which CI prints; CI fails on SIGNOFF FAIL or ERROR.

## Documents
- `doc/datasheet.md`: the datasheet, a user guide to the channel: ports, supplies, figures at
  each corner (model, schematic or extracted layout), plots.
- `doc/design.md`: how the blocks were sized, with the runs behind each number (the summing-node
  budget first).
- `doc/design_review.rst`: the review table, one row per finding of the design review of the plan
  (DR-1 to DR-15, R-1 to R-4) and of the second review of the plan, with its severity, its fix,
  the test or run that covers it and the result now.
- `doc/failures.md`: each design failure met, its cause and its fix.
