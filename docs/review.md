# JUJAR review table

One line per finding of the design review of the plan (DR-1 to DR-10) and of the second review of
the plan (cases 1 and 2): the test or run that covers it, and what it shows now. Figures are from
the schematic; "signoff sim B --corner C" is one bench at one corner (docs/design.md, top), "CI"
is `signoff run signoff/jujar.toml` as `make test` runs it.

| finding | test or run | result now |
|---|---|---|
| DR-1 summing-node current, shot noise, PR at that current | bench `pr` (inode_pa, ishot, isum_pa, vdrop_mv, rinc_gohm, f_low_hz) at every corner in CI; analysis in the design notes, section 1 | Node current +3.7 / +3.9 / -55 pA (tt / ss_cold / ff_hot; CI). band_low missed at ff_hot (19.9 Hz), noise missed at ff_hot (10.4 uVrms); the analysis shows a diode-type PR cannot meet band_low at ff_hot with this input pair. Open, listed in signoff/pending. |
| DR-2 follower fixture carries the n-well | `benches/fixtures/ota_follower.spice` holds `jujar_ref`, `jujar_ota` and `jujar_nwell` (same cell and size as the channel); used by `follower`, `split`, `pr` and the three EMI benches | Done: every follower figure is taken with the well junction on the tail. |
| DR-3 split of the input disturbance at the tail | benches `split` (split_10meg_pct ... and an estimate of the shift) and `emi_input` at every corner in CI | 8 to 10 % before the fix; with matched 75 kOhm rppd gate resistors 1.1 % at 10 MHz; with gate-to-tail capacitors of 8.23 pF and 25.6 kOhm gate resistors 0.048 / 0.035 / 0.068 % at 10 MHz (tt / ss_cold / ff_hot), and the 1 MHz input-induced shift 111.5 / 93.6 / 132.9 uV (`emi_input`). |
| DR-4 liveness; dead reference in `startup` | every bench from the op prints its liveness figure (refsense current in its corner's window; follower output within 20 mV of 0.5 V; channel output within 100 mV of the reference) and stops as dead without it; `startup` fails unless the record ends inside the window and within 2 % of the live op; planted fault `ref_no_startup` | See case 1 below. Channel benches at ss_cold stop as not live: the channel's DC state there has the output 248 mV above the reference, and ngspice's op does not reach it (failures notes). |
| DR-5 reference loop time constant at ss_cold | bench `startup` at every corner (settle_us, both power-up cases); tau_slow in every EMI run | settle_us 11.55 / 14.42 / 11.12 us (tt / ss_cold / ff_hot), row 50 us; tau_slow 0.87 / 1.33 / 0.72 us, inside every EMI record (design notes, sections 4 and 6). |
| DR-6 numerical floor of the shifts | the EMI decks run the undisturbed case at zero amplitude on the same tstep, tmax and options; means are time integrals between interpolated cycle edges (`jujar/measure.py`, tested on uneven grids); signed shifts printed; resolution run by hand at tt (`signoff sim emi_supply --corner tt --samples 0 --at emi_fine=1`, tmax halved, reltol 1e-5) | With the present OTA (`make emi-resolution`, 7.8 min): every signed shift moved within its allowance; supply case by at most 0.19 uV, input case 3.41 uV at 1 MHz (-111.5 -> -114.9, allowance 5.57 uV), 1.13 uV at 100 MHz, 0.71 uV at 10 MHz, 0.33 uV at 1 GHz. With the first OTA the input case at 100 MHz had moved 2.4 uV, over its allowance. |
| DR-7 settling before the window | the EMI decks measure tau_slow from a 10 mV supply step (200 ns edges), start the windows at least 7 tau_slow after the sine, and judge drift between two windows tau_slow apart (`jujar/emi.py`, tests in `tests/test_emi.py`) | tau_slow 1.12 / 1.62 / 0.92 us (CI); drift at most 0.16 uV in every run, samples included. |
| DR-8 first-stage output at ff_hot | bench `follower` prints vo1_v at every corner | 0.303 / 0.349 / 0.268 V (CI), above 0.22 V. |
| DR-9 loop-break point | `jujar_channel_open` in `cells/jujar_channel.spice`; bench `loop` (double injection between `vo_ota` and `vo_fb`) | Loop PM 91.5 deg at tt, 91.2 deg at ff_hot (CI); not measured at ss_cold (as DR-4). |
| DR-10 CI run length | seconds per point measured at tt on the supply case (0.29 ms a point at 1 GHz, 0.27 ms at 1 MHz); windows sized by cycle count (10 / 20 / 50 / 200 cycles); `minutes = 10` on the EMI benches | One EMI bench at one corner takes 40 to 105 s; the whole CI run (`.ci/run` on a clean clone, 8 cores) took 390 s, `make test` 375 s, signoff's spec check 332 s. |
| Case 1: start-up row passes a reference that never starts | `benches/startup.sp`: settle_us reads a failing value unless the op at the same corner converged inside the live window and the record ends inside that window and within 2 % of the op; planted fault `tests/faults/ref_no_startup.patch` ([[fault]] fails = "spec:startup") | Held for the plan; handled by the bench's dead-state case. The fault is caught at ss_cold only (a patched copy: settle 32 us at tt and 11 us at ff_hot, where leakage lifts the loop within the row); `signoff run --only lock,project` gave faults 1 of 1 caught, and so did the CI run. |
| Case 2: pseudo-resistor rectifies a disturbance on a lead | bench `pr` (rect_shift_uv) and the project's row `pr_rectified` (max 700 uV, every corner) | Held: the diode-chain PR shifts its drop by 17.3 / 20.7 / 11.2 mV (tt / ss_cold / ff_hot, CI) with 50 mV peak at 1 MHz. Still open, listed in signoff/pending. |
