# JUJAR: microwatt ECG/EEG recording channel in IHP SG13G2

JUJAR is one recording channel of a wearable patch: a capacitive-feedback amplifier of 40 dB for
ECG and EEG electrodes, in IHP SG13G2 with sg13_lv devices only, from 1.08 to 1.32 V and 0 to 70 C,
drawing a few microamperes. Its main figure is a baseline that moves by at most 1 mV when RF or
switching interference lands on the supply or on an electrode lead. The technique behind it is a
two-stage Miller OTA whose output device is NMOS, whose Cc and Rz return to the output and the
first-stage output (nothing couples VDD into a high-impedance node), and whose PMOS input pair sits
in its own n-well with the bodies on the tail.

This is the first cut: every block as hand-written SPICE on the kit's transistors, with estimated
wire loads, judged on the schematic. Nothing is drawn yet, and the Python model is not built.

## Block diagram

```
 elp --[electrode]--+-- Cin --+-- inp -----------+
                    |         +-- Cf --- vref    |        vbp               vbn
                    |         +-- PR --- vref   OTA -- vo_ota = vo_fb -- BUF -- out -- 2 pF
 eln --[electrode]--+-- Cin --+-- inm -----------+  nw--[n-well junction]  |
                              +-- Cf --- vo_fb ------------------------------+
                              +-- PR --- vo_fb ------------------------------+
 REF (beta multiplier, rhigh, DC start-up) -- vbp --> OTA tail and second-stage load
                                           +- vbn --> buffer tail
 out - vref = (Cin / Cf) (v(elp) - v(eln)), Cin / Cf = 250 pF / 2.5 pF = 100 (40 dB)
```

| cell (`cells/`) | what |
|---|---|
| `jujar_ref` | self-biased beta multiplier with an rhigh resistor and a DC-sensing start-up; unit current 201 nA at tt (schematic, `startup` bench in the CI run below) |
| `jujar_ota` | two-stage Miller OTA: PMOS pair (200 um / 2 um) in its own well on the tail, NMOS mirror, NMOS output device, Cc + Rz to the first-stage output, matched rppd gate resistors and gate-to-tail capacitors against the input-induced shift |
| `jujar_buf` | five-transistor NMOS-input unity-gain buffer for the 2 pF sample load |
| `jujar_pr` | MOS pseudo-resistor: two anti-parallel pairs of diode-connected PMOS in series |
| `jujar_caps` | Cin (250 pF) and Cf (2.5 pF) of cap_cmim, one side of the channel |
| `jujar_nwell` | the kit's ddnwpsub junction of the OTA's isolated well |
| `jujar_channel_open`, `jujar_channel` | the level above (`cells/jujar_channel.spice`); the open form breaks the loop for the `loop` bench |

## Results

Every locked row of the specification at each corner, from the CI run of 2026-12-24 (`.ci/run`
on a clean clone, SIGNOFF OPEN; `make test` 375 s wall). All figures are from the schematic
(transistors with estimated wire loads); nothing is extracted yet, and the model is not built.
"not measured" means the bench ran and stopped; the reason and the best figure of each open row
stand in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| gain (dB, 100 Hz) | 39 to 41 | 39.49 | not measured (a) | 39.33 | open: ss_cold |
| band_low (Hz) | at most 2 | 0.97 | not measured (a) | 19.9 | open: missed at ff_hot (b) |
| band_high (Hz) | at least 2000 | 3748 | not measured (a) | 6909 | open: ss_cold |
| noise (uVrms, 1 Hz to 1 kHz, input) | at most 8 | 6.35 | not measured (a) | 10.4 | open: missed at ff_hot (c) |
| supply_current (uA) | at most 5, tt only | 3.38 | | | met |
| shift_supply_1meg / 10meg / 100meg / 1g (uV) | at most 1000 each | 3.57 / 0.90 / 0.56 / 0.47 | 2.23 / 1.91 / 1.02 / 0.90 | 3.96 / 0.32 / 0.26 / 0.24 | met |
| shift_supply_mismatch (uV, 8 samples at tt) | at most 1000 | 2.92 to 3.78 | | | met |
| shift_input_1meg / 10meg / 100meg / 1g (uV) | at most 1000 each | 111.5 / 14.9 / 1.12 / 0.78 | 93.6 / 15.4 / 1.23 / 0.96 | 132.9 / 14.1 / 0.32 / 2.38 | met |
| shift_input_mismatch (uV, 8 samples at tt) | at most 1000 | 108.3 to 114.8 | | | met |
| follower_pm (deg) | at least 55 | 75.5 | 80.7 | 67.9 | met |
| loop_pm (deg) | at least 55 | 91.5 | not measured (a) | 91.2 | open: ss_cold |
| buffer_pm (deg) | at least 55 | 81.2 | 83.1 | 79.0 | met |
| startup (us) | 0 to 50 | 10.9 | 17.8 | 11.4 | met |
| function_tt (dB, 40 Hz through the electrodes) | 39 to 41 | 39.54 | | | met |
| function (dB) | 39 to 41 | 39.54 | not measured (a) | 38.27 | open: missed at ff_hot (b) |
| model_agreement (%) | at most 25 | | | | open: model not built |
| psrr_large_signal (dB), stretch | at least 40 | 28.2 | 28.5 | 28.0 | missed, gates nothing |
| shift_supply_100mv (uV), stretch | at most 1000, tt | 14.3 | | | met |
| pr_rectified (uV), the project's own row | at most 700 | 17303 | 20704 | 11212 | open: missed (d) |

(a) At ss_cold the channel's only DC state has the output 248 mV above the mid-rail reference,
outside the benches' 100 mV liveness window, and ngspice's op does not reach it (design notes,
section 3). (b) The pseudo-resistor's incremental resistance at the -55 pA summing-node current
of ff_hot. (c) Shot noise of the input pair's gate current at the summing nodes. (d) Each diode
of the pseudo-resistor rectifies a disturbance across it. (b), (c) and (d) are the summing-node
budget of the design notes, section 1. Shifts below about 2 uV lie inside the movement that
the resolution check (`make emi-resolution`, tmax halved and reltol 1e-5 at tt) allows: they
say only that the shift is that small.

## Commands

Two commands set up a fresh machine (Debian with ngspice, the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff` on PATH):

    make channel     # the whole channel at the typical corner: 1 mV, 40 Hz through the electrodes; prints its gain
    .ci/run          # installs what the project uses, then `make test`: pytest, signoff run, the pending list

`make sim BENCH=ac CORNER=ss_cold` runs one bench at one corner; `make emi-resolution` runs the
resolution check of the EMI shifts (design review DR-6) outside CI.

## Sign-off

`signoff` is a tool this project needs: `make test` runs `signoff run` whole on each
configuration in `signoff/` (now `signoff/jujar.toml`, which includes the specification's locked
rows and corners, `signoff/jujar.limits.toml`). Only a last line of SIGNOFF PASS is signed off. A
last line of SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the one
list of unmet figures and parts not built, which CI prints; CI fails on SIGNOFF FAIL or ERROR.

## Documents
- `doc/design.md`: how the blocks were sized, with the runs behind each number (the summing-node
  budget first).
- `doc/design_review.rst`: the review table, one row per finding of the design review of the plan
  (DR-1 to DR-15, R-1 to R-4) and of the second review of the plan, with its severity, its fix,
  the test or run that covers it and the result now.
- `doc/failures.md`: each design failure met, its cause and its fix.
