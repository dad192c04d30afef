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
| `jujar_ref` | self-biased beta multiplier with an rhigh resistor and a DC-sensing start-up; unit current 201 nA at tt |
| `jujar_ota` | two-stage Miller OTA: PMOS pair (200 um / 2 um) in its own well on the tail, NMOS mirror, NMOS output device, Cc + Rz to the first-stage output, matched rppd gate resistors and gate-to-tail capacitors against the input-induced shift |
| `jujar_buf` | five-transistor NMOS-input unity-gain buffer for the 2 pF sample load |
| `jujar_pr` | MOS pseudo-resistor: two anti-parallel pairs of diode-connected PMOS in series |
| `jujar_caps` | Cin (250 pF) and Cf (2.5 pF) of cap_cmim, one side of the channel |
| `jujar_nwell` | the kit's ddnwpsub junction of the OTA's isolated well |
| `jujar_channel_open`, `jujar_channel` | the level above (`cells/jujar_channel.spice`); the open form breaks the loop for the `loop` bench |

## Results

RESULTS-TABLE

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
- `docs/design.md`: how the blocks were sized, with the runs behind each number (the summing-node
  budget first).
- `docs/review.md`: the review table, one line per finding of the design review and of the second
  review of the plan.
- `docs/failures.md`: each design failure met, its cause and its fix.
