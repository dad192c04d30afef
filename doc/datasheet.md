# JUJAR recording channel: datasheet

JUJAR is one recording channel of a wearable ECG and EEG patch: a capacitive-feedback amplifier
of 40 dB between two electrode leads and a 2 pF sample load, in IHP SG13G2 with sg13_lv devices
only. It runs from 1.08 to 1.32 V and 0 to 70 C on about 3.4 uA. Its main figure is its baseline
under a 50 mV peak disturbance of 1 MHz to 1 GHz, which must move the output DC by at most 1 mV.
On the supply, with no decoupling on chip, the channel's output moves by at most 122 uV at tt,
ss_cold and ff_hot; the other crossings of supply and temperature were not run. On an
electrode lead the OTA moves by at most 157 uV, but the pseudo-resistor rectifies 50 mV at 1 MHz
across it into 24 to 27 mV: until the leads have an RF filter, which this cut does not hold, you
must keep such a disturbance off the leads.

Every figure below names the run that made it and what it was simulated on:

- extracted (X): the drawn OTA and bias reference, extracted (capacitance only), with the OTA's
  isolated well junction at the drawn well's size; the reference also carries the schematics of
  the channel's two pseudo-resistors and its buffer, as in the channel;
- extracted and schematic (XS): the same, with the schematics of the buffer, the
  pseudo-resistors and the capacitor arrays, which are not drawn;
- model: the Python model (`jujar/model.py`), from block runs at the same corner on the same
  netlists (bench `model`; design notes, section 15).

## What is inside

```
 elp --[electrode]--+-- Cin --+-- inp -----------+
                    |         +-- Cf --- vref    |        vbp            vbn
                    |         +-- PR --- vref   OTA -- vo -- BUF -- out = fb -- 2 pF
 eln --[electrode]--+-- Cin --+-- inm -----------+  nw--[n-well junction]     |
                              +-- Cf --- fb -----------------------------------+
                              +-- PR --- fb -----------------------------------+
 REF (beta multiplier, rhigh, DC start-up) -- vbp --> OTA tail and load, PR replica sources
                                           +- vbn --> buffer tail, PR replica sinks
```

The gain is the ratio of the input and feedback capacitors, Cin / Cf = 500 pF / 5 pF = 100. The
two-stage Miller OTA has an NMOS output device, its Cc and Rz return to the output and the first
stage's output, and its PMOS input pair sits in its own n-well with the bodies on the tail: nothing
couples VDD into a high-impedance node. The pseudo-resistors (PR) set the low corner; their gates
follow the bias reference through replicas, and their wells sit on the low-impedance side. A
five-transistor buffer inside the loop drives the sample load.

## Ports

`jujar_channel` in `cells/jujar_channel.spice`:

| port | direction | what you connect |
|---|---|---|
| `elp` | input | the positive electrode lead; it may carry a half-cell offset (300 mV in the benches), which Cin blocks |
| `eln` | input | the negative electrode lead |
| `vref` | input | the mid-rail reference, `vdd` / 2; the benches drive it through 10 kOhm and tie the body electrode to it |
| `out` | output | the amplified difference, `out - vref = 100 (v(elp) - v(eln))` in the band; drives 2 pF |
| `vdd` | supply | 1.08 to 1.32 V |
| `vss` | supply | ground |

`jujar_channel_open` has the same ports and `fb` beside `out`, so that a bench can break the loop
between them (the `loop` bench does). Inside, `nw` is the OTA's isolated well; the channel hangs
the kit's `ddnwpsub` junction on it (`jujar_nwell`).

## Supplies and conditions

| condition | value |
|---|---|
| supply | 1.08 to 1.32 V, behind 1 ohm in the benches, with no decoupling on chip in the EMI benches |
| temperature | 0 to 70 C |
| corners simulated | tt (1.2 V, 27 C); ss_cold (ss, 1.08 V, 0 C, resistors and capacitors wcs); ff_hot (ff, 1.32 V, 70 C, bcs) |
| electrode, each lead | 51 kOhm in parallel with 47 nF |
| sample load | 2 pF cap_cmim on `out` |
| supply current | 3.37 uA at tt (XS, CI run of 2026-12-26) |
| bias | the channel's own reference; unit current 200.5 / 127.5 / 371.1 nA at tt / ss_cold / ff_hot (`iref_na` of the `ac` bench, XS, `make datasheet` run of 2026-12-26) |

## How to run it

You need Debian with ngspice, KLayout, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff` on PATH. From the project's root:

    make channel     # the whole channel at tt: 1 mV, 40 Hz through the electrodes; prints its gain
    .ci/run          # installs the Python packages, then `make test`: pytest, signoff run, the pending list

`make sim BENCH=ac CORNER=ss_cold` runs one bench at one corner. `make layout` builds the drawn
blocks' GDS into `build/gds/`, and `make merged` extracts the OTA into the netlist that the benches
simulate; `make channel`, `make sim` and `make datasheet` run both first. `make datasheet` runs the
benches behind the plots below at tt, ss_cold and ff_hot into `build/datasheet/`, draws the plots
into `doc/img/` and prints the MIM areas; it stops when a run leaves no curve or when the model's
sweep is missing. `make emi-resolution` checks the resolution of the EMI shifts and
`make crossings` runs each block's shortest bench at the crossings of the corners; neither is in
CI.

## Figures at each corner

From the CI run of 2026-12-26 (`.ci/run`: `signoff run signoff/jujar.toml` whole, SIGNOFF OPEN
with every unmet row in `signoff/pending`), unless a row names another run. Shifts are absolute
values; a shift under about 2 uV says only that it is that small (`make emi-resolution`).
The model column gives the model's figure from the bench `model` of `make datasheet`
(2026-12-26), at the same corner; the model's supply-induced shift at 100 MHz is compared with
the bench's own transient of the extracted follower, not with the EMI bench's figure, which lies
inside that bench's 2 uV resolution.

### tt: 1.2 V, 27 C

| figure | limit | value | netlist | run | model |
|---|---|---|---|---|---|
| gain at 100 Hz (dB) | 39 to 41 | 39.73 | XS | CI | 39.82 |
| low -3 dB corner (Hz) | at most 2 | 1.43 | XS | CI | 1.44 |
| high -3 dB corner (Hz) | at least 2000 | 3782 | XS | CI | 3866 |
| input-referred noise, 1 Hz to 1 kHz (uVrms) | at most 8 | 5.39 | XS | CI | 5.32 |
| supply current at 1.2 V (uA) | at most 5 | 3.37 | XS | CI | |
| supply-induced shift at 1 / 10 / 100 MHz / 1 GHz (uV) | at most 1000 each | 1.20 / 0.36 / 0.38 / 0.41 | X | CI | 1.31 / 0.36 / 0.38 / 0.40 |
| supply-induced shift over 8 mismatch samples (uV) | at most 1000 | 1.02 to 1.44 | X | CI | |
| input-induced shift at 1 / 10 / 100 MHz / 1 GHz (uV) | at most 1000 each | 132.0 / 16.7 / 0.88 / 0.16 | X | CI | 140.5 / 16.6 / 1.34 / 0.02 |
| input-induced shift over 8 mismatch samples (uV) | at most 1000 | 129.3 to 136.7 | X | CI | |
| input-induced shift, input at mid-rail + 0.1 V (uV) | at most 1000 | 130.4 | X | CI | |
| supply-induced shift, 100 mV peak (uV, stretch) | at most 1000 | 4.77 | X | CI | |
| large-signal PSRR, 1 MHz to 1 GHz (dB, stretch) | at least 40 | 32.52 (missed) | X | CI | |
| channel baseline, 50 mV on VDD, 1 MHz to 1 GHz (uV) | at most 1000 | 46.0 | XS | CI | |
| follower phase margin (deg) | at least 55 | 75.16 | X | CI | |
| loop phase margin (deg) | at least 55 | 90.36 | XS | CI | |
| buffer phase margin (deg) | at least 55 | 81.22 | XS | CI | |
| reference start-up, 10 us ramp (us) | 0 to 50 | 15.50 | X | CI | |
| gain at 40 Hz through the electrodes (dB) | 39 to 41 | 39.84 | XS | CI | |
| output offset from `vref`, 8 mismatch samples (mV) | at most 50 | 12.2 to 22.5 | XS | CI | |
| pseudo-resistor's rectified shift, 50 mV at 1 MHz (uV) | at most 700 | 24332 (missed) | XS | CI | |
| model against the extracted OTA, supply-induced shift at 100 MHz (%) | at most 25 | 1.38 | X | `model` of `make datasheet` | 1.38 (model +0.380, transistors +0.385 uV; resolution 0.11 %) |
| the same against the follower loaded as in `jujar_channel` (%) | at most 25 | 1.49 | X | `model` of `make datasheet` | 1.49 (transistors +0.386 uV, base tolerances) |

### ss_cold: ss, 1.08 V, 0 C

| figure | limit | value | netlist | run | model |
|---|---|---|---|---|---|
| gain at 100 Hz (dB) | 39 to 41 | 39.72 | XS | CI | 39.81 |
| low -3 dB corner (Hz) | at most 2 | 1.06 | XS | CI | 1.10 |
| high -3 dB corner (Hz) | at least 2000 | 2423 | XS | CI | 2478 |
| input-referred noise, 1 Hz to 1 kHz (uVrms) | at most 8 | 5.36 | XS | CI | 5.28 |
| supply-induced shift at 1 / 10 / 100 MHz / 1 GHz (uV) | at most 1000 each | 0.49 / 0.84 / 0.88 / 0.86 | X | CI | 0.58 / 0.84 / 0.89 / 0.94 |
| input-induced shift at 1 / 10 / 100 MHz / 1 GHz (uV) | at most 1000 each | 110.8 / 16.9 / 0.57 / 0.27 | X | CI | 116.9 / 17.0 / 1.30 / 0.02 |
| input-induced shift, input at mid-rail + 0.1 V (uV) | at most 1000 | 116.0 | X | CI | |
| large-signal PSRR, 1 MHz to 1 GHz (dB, stretch) | at least 40 | 32.92 (missed) | X | CI | |
| channel baseline, 50 mV on VDD, 1 MHz to 1 GHz (uV) | at most 1000 | 122.0 | XS | CI | |
| follower phase margin (deg) | at least 55 | 80.41 | X | CI | |
| loop phase margin (deg) | at least 55 | 90.56 | XS | CI | |
| buffer phase margin (deg) | at least 55 | 83.10 | XS | CI | |
| reference start-up, 10 us ramp (us) | 0 to 50 | 22.04 | X | CI | |
| gain at 40 Hz through the electrodes (dB) | 39 to 41 | 39.85 | XS | CI | |
| pseudo-resistor's rectified shift, 50 mV at 1 MHz (uV) | at most 700 | 26641 (missed) | XS | CI | |
| model against the extracted OTA, supply-induced shift at 100 MHz (%) | at most 25 | 0.64 | X | `model` of `make datasheet` | 0.64 (model +0.886, transistors +0.881 uV; resolution 0.04 %) |
| the same against the follower loaded as in `jujar_channel` (%) | at most 25 | 0.60 | X | `model` of `make datasheet` | 0.60 (transistors +0.881 uV, base tolerances) |

### ff_hot: ff, 1.32 V, 70 C

| figure | limit | value | netlist | run | model |
|---|---|---|---|---|---|
| gain at 100 Hz (dB) | 39 to 41 | 39.53 | XS | CI | 39.73 |
| low -3 dB corner (Hz) | at most 2 | 12.07 (missed) | XS | CI | 12.71 |
| high -3 dB corner (Hz) | at least 2000 | 7002 | XS | CI | 6950 |
| input-referred noise, 1 Hz to 1 kHz (uVrms) | at most 8 | 6.17 | XS | CI | 6.15 |
| supply-induced shift at 1 / 10 / 100 MHz / 1 GHz (uV) | at most 1000 each | 1.64 / 0.12 / 0.13 / 0.11 | X | CI | 1.71 / 0.11 / 0.12 / 0.13 |
| input-induced shift at 1 / 10 / 100 MHz / 1 GHz (uV) | at most 1000 each | 156.6 / 17.0 / 1.95 / 3.32 | X | CI | 170.2 / 16.7 / 1.47 / 0.02 |
| input-induced shift, input at mid-rail + 0.1 V (uV) | at most 1000 | 156.4 | X | CI | |
| large-signal PSRR, 1 MHz to 1 GHz (dB, stretch) | at least 40 | 31.88 (missed) | X | CI | |
| channel baseline, 50 mV on VDD, 1 MHz to 1 GHz (uV) | at most 1000 | 36.1 | XS | CI | |
| follower phase margin (deg) | at least 55 | 67.55 | X | CI | |
| loop phase margin (deg) | at least 55 | 89.61 | XS | CI | |
| buffer phase margin (deg) | at least 55 | 79.01 | XS | CI | |
| reference start-up, 10 us ramp (us) | 0 to 50 | 11.22 | X | CI | |
| gain at 40 Hz through the electrodes (dB) | 39 to 41 | 39.31 | XS | CI | |
| pseudo-resistor's rectified shift, 50 mV at 1 MHz (uV) | at most 700 | no figure (missed) | XS | CI | |
| model against the extracted OTA, supply-induced shift at 100 MHz (%) | at most 25 | 7.47 | X | `model` of `make datasheet` | 7.47 (model +0.122, transistors +0.132 uV; resolution 1.29 %) |
| the same against the follower loaded as in `jujar_channel` (%) | at most 25 | 6.26 | X | `model` of `make datasheet` | 6.26 (transistors +0.130 uV, base tolerances) |

The supply current and the mismatch rows are taken at tt only. The output sits +15.9 / +12.8 /
-16.6 mV from `vref` at tt / ss_cold / ff_hot. Three rows are missed: the low corner at ff_hot,
where the input devices' gate current (-18 pA) runs through the pseudo-resistor's PMOS side at
about 2.2 GOhm; the pseudo-resistor's rectified shift, which needs an RF filter on the leads; and
the large-signal PSRR, a stretch row that gates nothing. `band_low` also fails at tt, 1.32 V, 70 C
and at ss, 1.32 V, 0 C (extracted OTA and reference; these corners are not in the crossings run).
The baseline row leaves the input pair's rectified gate current apart (about 1.5 uV, estimated).
Outside the three corners, at the crossings of process, supply and temperature, the channel was
last run on the schematic before the blocks were drawn: it stopped at four of eleven crossings and
missed the low corner at six.

## Curves

`make datasheet` drew each plot below from its own runs (`signoff sim signoff/jujar.toml BENCH
--corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/datasheet/BENCH`, 2026-12-26); every
figure that those runs printed equals the CI run's above.

![Channel gain and phase](img/gain_phase.png)

Channel gain and phase, `out / (v(elp) - v(eln))`, 1 mHz to 1 MHz through the electrode model
into the 2 pF load. Extracted and schematic (XS): bench `ac` of `make datasheet`.

![Input-referred noise density](img/noise.png)

Input-referred noise density, 1 Hz to 1 kHz, from `.noise` with the electrode model. Extracted and
schematic (XS): bench `noise` of `make datasheet`; each curve integrates to within 2 % of the
bench's `noise_uvrms` (5.39 / 5.36 / 6.17 uVrms), which the plot script checks.

![Large-signal PSRR](img/psrr.png)

Large-signal PSRR of the OTA as a unity-gain follower at 0.5 V with 1 pF: 50 mV peak on VDD
through 50 ohm, no decoupling, first harmonic of VDD over that of the output, at 1, 10, 100 MHz
and 1 GHz. Extracted (X): bench `emi_supply` of `make datasheet`.

![Reference start-up](img/startup.png)

Reference current, sensed by the bench's PMOS on `vbp`, through a 10 us supply ramp from zero
(dotted), with the OTA's and the pseudo-resistors' gate load on `vbp` and `vbn`; the first 50 us
of a 100 us record. It settles within 2 % in 15.5 / 22.0 / 11.2 us at tt / ss_cold / ff_hot. Extracted
reference (X): bench `startup` of `make datasheet` (its first case; the second, released from the
dead state at full supply, is faster at every corner).

![Supply- and input-induced shift](img/shift.png)

Supply- and input-induced output DC shift of the follower, signed, 100 kHz to 1 GHz at 50 mV
peak through 50 ohm. Lines: model (second-order sum over the devices of the extracted follower),
bench `model` of `make datasheet`, ten points a decade. Markers: extracted OTA (X), benches
`emi_supply` and `emi_input` of `make datasheet`. The grey band is the EMI benches' resolution,
2 uV; below it a marker says only that the shift is that small. At 100 MHz on the supply the
model bench's own transient, resolved to within 1.3 %, gives +0.385 / +0.881 / +0.132 uV at tt /
ss_cold / ff_hot against the model's +0.380 / +0.886 / +0.122 uV.

![Recovery from power-up and lead steps](img/recovery.png)

Recovery of the channel's output, `out - vref`, after power-up (10 us supply ramp with the
electrode's 300 mV offset in place) and after +-300 mV steps (10 us edges) on each lead through
the electrode model, at ss_cold and tt; time after the event, logarithmic. Extracted OTA and
reference, schematic for the rest (XS): `make recovery` (2026-12-26; design notes, section 14).
Time to stay within 10 mV of the final value:

| event | ss_cold (s) | tt (s) |
|---|---|---|
| power-up | 0.025 | 1.43 |
| +300 mV on `elp` | 78.2 | 18.2 |
| -300 mV on `elp` | does not return | 3.88 |
| +300 mV on `eln` | does not return | 21.6 |
| -300 mV on `eln` | 1.23 | 0.38 |

A step that drives the output to its low rail (-300 mV on `elp`, +300 mV on `eln`) leaves it
there for about a second at tt; at ss_cold the channel stays in that state (output 491 mV below
`vref`, both summing nodes near 0.73 V), and no record shows what brings it back. The cause
is open (`signoff/pending`, `recovery_ss_cold`). The 1 mV band is not resolved by the
simulator in any record.

## Layout

| block | script | size | picture |
|---|---|---|---|
| `jujar_ota` | `layout/jujar_ota.py` | 319.3 um x 81.8 um | below |
| `jujar_ref` | `layout/jujar_ref.py` | 57.3 um x 24.7 um | below |

![OTA layout](../layout/jujar_ota.png)

![Reference layout](../layout/jujar_ref.png)

The pictures are made by `klayout -zz -rd png=1 -r layout/CELL.py` with `KLAYOUT_PATH` set to the
kit's `libs.tech/klayout`. The buffer, the pseudo-resistors and the capacitor arrays are not drawn.

## MIM area

The kit's rule MIM.gR (IHP, "SG13G2 Open Source Layout Rules", Rev. 0.4, section 6.11 MIM)
recommends at most 174,800 um2 of MIM per chip. Its DRC deck applies it only with its RECOMMENDED
switch set, and it cannot see the capacitor arrays, which are not drawn; so this section states
the area.

| capacitors | where the area comes from | MIM (um2) |
|---|---|---|
| Cin, two sides: 2 x 200 units of 40.8 um x 40.8 um | `cells/jujar_caps.spice` (its unit count and size; not drawn) | 665,856 |
| Cf, two sides: 2 x 2 units of 40.8 um x 40.8 um | `cells/jujar_caps.spice` (not drawn) | 6,659 |
| OTA: two gate-to-tail capacitors of 74 um x 74 um and Cc of 64 um x 64 um | `build/gds/jujar_ota.gds`, layer MIM (36/0) of the drawn OTA, measured by `make datasheet`; the cell gives the same | 15,048 |
| reference, buffer, pseudo-resistors | none (the drawn reference's GDS holds no MIM) | 0 |
| **channel** | | **687,563 (0.688 mm2)** |

The channel holds 3.93 times MIM.gR, nearly all of it in Cin. The 2 pF sample load is the
bench's, not the channel's. Two notes for a designer who draws the arrays:

- The simulated cell puts each side's Cin in one cap_cmim of 577.7 um x 577.7 um (333,737 um2),
  sized for the area and edge capacitance of the 200 units; `make datasheet` prints that as
  337,067 um2 a side. Drawn, it is 200 units.
- The kit's rule MIM.g allows at most 5,625 um2 per MIM device: the 40.8 um unit (1,665 um2),
  the gate-to-tail capacitors (5,476 um2) and Cc (4,096 um2) keep under it.
