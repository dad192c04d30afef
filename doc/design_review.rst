==========================
JUJAR design review table
==========================

This table gives you one row for each finding of the design review of the plan (DR-1 to DR-10,
its review of the revised summing-node plan, DR-11 to DR-15, and its review of the first cut, R-1
to R-4) and for the two cases of the second review of the plan. For each finding you find how
severe it is, what was done about it, the test or run that covers it now and what that shows.

How to read it:

- Severity: *high* where the finding would let a binding row be missed or pass falsely,
  *medium* where it misleads a sizing or leaves a figure unrecorded, *low* otherwise.
- "CI" is a run of ``.ci/run`` on a clean clone, which runs ``make test`` (pytest, then
  ``signoff run signoff/jujar.toml`` whole). Rows updated for the bias-tracking pseudo-resistor
  (DR-1, DR-4, DR-9, DR-12 to DR-14, R-1 to R-3, case 2) give ``signoff sim`` figures of
  2026-12-25 at tt / ss_cold / ff_hot; the others give the CI run of 2026-12-24.
- "signoff sim B" is ``signoff sim signoff/jujar.toml B`` at the corner named.
- Corners are written tt / ss_cold / ff_hot.
- Every figure in this table is from the schematic: transistors on the kit's models with
  estimated wire loads, from the runs named above, before the OTA and the reference were drawn,
  except where a row names the extracted blocks (DR-6).
  The README's results table gives the present figures, on the extracted OTA and reference, and
  says which row moved. The Python model is not built.
- "open" means that nothing fixes or covers the finding yet. Every open row of the
  specification stands in ``signoff/pending`` with its best figure.
- "design notes" is ``doc/design.md``; "failure notes" is ``doc/failures.md``.

.. list-table::
   :header-rows: 1
   :widths: 18 7 25 22 28

   * - Finding
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
     - Result now
   * - **DR-1**: gate-tunnelling shot noise and net gate current of the thin-oxide input pair at
       the TOhm summing nodes; ``noise`` and ``band_low`` fail, worst at ff_hot.
     - high
     - Node current and shot noise are budget lines. Cin 500 pF and Cf 5 pF halve the shot
       noise referred to the input; the bias-tracking pseudo-resistor is taken at the node's
       current (design notes, sections 9 and 10).
     - Bench ``pr`` (``inode_pa``, ``iinm_pa``, ``ileak_pa``, ``vdrop_mv``, ``rinc_gohm``) at
       the channel's summing-node level, every corner in CI; rows ``noise`` and ``band_low``.
     - Node current +1.55 / +2.91 / -27.0 pA. ``noise`` 5.47 / 5.38 / 6.62 uVrms, met.
       ``band_low`` 1.92 / 0.94 Hz met, 14.5 Hz at ff_hot missed: open, in ``signoff/pending``.
   * - **DR-2**: the follower fixture had no n-well on the tail, so the input-induced shift read
       low.
     - high
     - One fixture, ``benches/fixtures/ota_follower.spice``, holds ``jujar_ref``, ``jujar_ota``
       and ``jujar_nwell`` (the channel's cell and size). Magic extracts no well capacitance, so
       ``jujar_nwell`` carries the drawn pair well's size, 65.23 um x 31.38 um (design notes,
       section 13).
     - Benches ``follower``, ``split``, the three EMI benches and the model bench use the
       fixture; ``pr`` hangs the same ``jujar_nwell`` on its own OTA.
     - Done: every follower figure is taken with the well junction on the tail.
   * - **DR-3**: the input disturbance splits unequally across the pair at the tail and
       rectifies into ``shift_input_*``.
     - high
     - Inside ``jujar_ota``: matched rppd gate resistors of 25.6 kOhm and gate-to-tail
       cap_cmim capacitors of 8.23 pF a side.
     - Benches ``split`` (``split_10meg_pct`` and the others, ``shift_est_*``) and
       ``emi_input`` at every corner in CI; rows ``shift_input_*``.
     - Split at 10 MHz 0.048 / 0.035 / 0.068 % (8 to 10 % before the fix, 1.1 % with 75 kOhm
       gate resistors alone). 1 MHz input-induced shift 111.5 / 93.6 / 132.9 uV (CI). Met.
   * - **DR-4**: ``startup`` passes with a dead reference, and ``idd`` and the EMI rows pass on
       a dead circuit.
     - high
     - Fixture ``benches/fixtures/refsense.spice`` senses the reference on ``vbp`` against a
       window for the corner, supply and temperature. Every bench that starts from the op
       prints a liveness figure and stops as dead without it. ``startup`` adds the dead-state
       case.
     - Every bench's liveness figure; ``startup``; planted fault ``ref_no_startup``.
     - See case 1 below. The channel benches now need a converged op with the output within
       50 mV of the reference and the summing nodes within 10 mV: live at every corner (output
       +20.5 / +44.1 / +19.4 mV).
   * - **DR-5**: the reference loop's time constant at ss_cold, about 19 us with a 50 nA unit
       current, fails ``startup``.
     - high
     - Unit current 201 nA at tt; the stand-in load on ``vbp`` is 13 unit gates.
     - Bench ``startup`` at every corner (``settle_us``, both power-up cases); ``tau_slow`` in
       every EMI run.
     - ``settle_us`` 10.9 / 17.8 / 11.4 us against 50 us; ``tau_slow`` 1.12 / 1.62 / 0.92 us,
       inside every EMI record (CI). Met.
   * - **DR-6**: shifts of 0.1 to 50 uV read simulator error (variable steps, plain averages,
       an undisturbed run on another grid).
     - high
     - The undisturbed case runs at zero amplitude on the same tstep, tmax and options. Means
       are time integrals between interpolated cycle edges (``jujar/measure.py``). Signed
       shifts are printed; shifts are listed ``as_printed``.
     - ``tests/test_measure.py`` (uneven grids); ``make emi-resolution`` outside CI (tmax
       halved, reltol 1e-5, at tt).
     - ``make emi-resolution`` on the present cells (2026-12-25, schematic, about 13 min): every
       signed shift within its allowance. Supply case by at most 0.10 uV; input case 3.29 uV at
       1 MHz (-108.3 to -111.6, allowance 5.42 uV), 0.71 uV at 10 MHz, 1.13 uV at 100 MHz,
       0.33 uV at 1 GHz; input case at mid-rail plus 0.1 V 3.26 uV at 1 MHz (-107.4 to -110.7,
       allowance 5.37 uV), 0.77, 0.77 and 0.27 uV above. Again on the extracted OTA and
       reference (2026-12-25, with the follower's earlier stand-in loads on the reference;
       not run again on the present follower): every shift holds.
       Supply case by at most 0.18 uV; input case 3.87 uV at 1 MHz (-132.0 to -135.9,
       allowance 6.6 uV), 0.22, 0.28 and 0.07 uV above; input case at mid-rail plus 0.1 V
       3.85 uV at 1 MHz (-130.4 to -134.3, allowance 6.52 uV), 0.27, 0.20 and 0.04 uV above.
       ``model_agreement``: the bench ``model`` runs its own 100 MHz supply transient of the
       follower at its tolerances and with all of them halved, at every corner in CI, and fails
       when the move reaches 5 %; ``resolution_pct`` 0.11 / 0.04 / 1.29 % (``signoff sim``,
       2026-12-26; design notes, section 15).
   * - **DR-7**: the averaging window starts before the reference loop's slow tail has settled,
       so the shift reads low.
     - high
     - ``tau_slow`` from a 10 mV supply step with 200 ns edges; windows start at least
       7 ``tau_slow`` after the sine; drift judged between two windows ``tau_slow`` apart.
     - ``jujar/emi.py`` with ``tests/test_emi.py``; every EMI run.
     - ``tau_slow`` 1.60 / 2.28 / 1.32 us; drift at most 0.21 uV in every run, samples included
       (CI of 2026-12-26).
   * - **DR-8**: the OTA's first-stage output at ff_hot falls below 4 U_T, the mirror leaves
       saturation and the first-stage gain collapses.
     - medium
     - Short NMOS output device (1.6 um / 1 um, 2 fingers); NMOS mirror 7 um / 32 um in
       7 fingers, in moderate inversion, so its saturation voltage stays below the
       first-stage output.
     - Bench ``follower`` prints ``vo1_v`` at every corner; no row judges it.
     - 0.303 / 0.349 / 0.268 V (CI), above the 0.22 V target.
   * - **DR-9**: the ``loop`` bench cannot reach the OTA's output inside ``jujar_channel``.
     - medium
     - ``jujar_channel_open`` leaves the buffer's output ``out`` and the feedback node ``fb``
       apart; the buffer now sits inside the loop (R-3).
     - Bench ``loop`` (double injection between ``out`` and ``fb``, 2 pF on ``out``); row
       ``loop_pm``.
     - 90.3 / 90.5 / 89.4 deg, met at every corner.
   * - **DR-10**: CI run length, 40 minutes to over two hours for the EMI decks as planned.
     - medium
     - Seconds per point measured at tt; windows sized by cycle count (10 / 20 / 50 / 200
       cycles); ``minutes = 10`` on the EMI benches; the resolution check is a make target.
     - The CI run's wall time.
     - One EMI bench at one corner 3.4 to 5.8 min (``make datasheet``, two at once); the whole
       CI run of 2026-12-26 34 min 34 s wall, ``make test`` 2050 s, the spec check 1648 s: over
       30 minutes, open (``ci_time`` in ``signoff/pending``).
   * - **DR-11**: the plan's table of the gate current's null read it 23 to 45 mV too negative:
       the model's channel parts were counted twice.
     - medium
     - The net gate current is the gate terminal's current. Bench ``pr`` reads it through a
       0 V ammeter on the summing node, never as a sum of model parts.
     - Bench ``pr`` (``inode_pa``, ``iinm_pa``) at every corner in CI.
     - +3.71 / +3.89 / -54.7 pA into ``inp`` (CI). No built part depends on the null yet.
   * - **DR-12**: even with no gate current, ``f_L`` at ff_hot is 21.7 Hz: the pseudo-resistor
       is 2.9 GOhm near zero current there, and its diffusions leak 12 to 17 pA at 70 C.
     - high
     - The element is bias-tracking, its PMOS well on the low-impedance side and one 0.15 um
       NMOS drain on the node; its saturation current is set from the reference through
       replicas.
     - Bench ``pr`` prints the element's junction leakage (``ileak_pa``) apart from the gate
       current; row ``band_low``.
     - Leakage -0.22 / -0.24 / -0.37 pA. ``band_low`` at ff_hot 14.5 Hz, set by the gate
       current (-18 to -27 pA), not by the leakage: open.
   * - **DR-13**: a cascode on the pair's drains cannot reach the gate current's null at every
       corner and supply.
     - medium
     - Not built. One attempt moved the mirror's V_GS (narrower mirror): the two input devices'
       drains parted and the inverting side's element could not carry its current (failure
       notes, "band_low at ff_hot", lever 3).
     - Open: no drain bias that follows the gate is built.
     - Open, in ``signoff/pending`` under ``band_low``.
   * - **DR-14**: the plan's targets contradicted each other (node current, resistance window,
       Cin area).
     - medium
     - Cf 5 pF with Cin 500 pF (3.85 times MIM.gR, stated in the design notes, section 9); an
       element whose resistance comes from a tracking bias.
     - Bench ``pr`` prints the node current and the element at it; rows ``band_low``, ``noise``
       and the project row ``offset_mismatch``.
     - Node current under 4 pA at tt and ss_cold, -27 pA at ff_hot; offset 8.7 to 28.1 mV over
       8 samples at tt. The 2 pA target is not held at ff_hot: open.
   * - **DR-15**: after power-up or a 300 mV electrode step at ss_cold the first cut takes
       about 25 minutes to come back within 4 mV.
     - medium
     - None yet: the recovery is to be a recorded datasheet figure, and a fast-settle mode
       follows the specification.
     - Open: no bench records recovery.
     - Not recorded. Open.
   * - **R-1**: 50 mV peak on VDD moves the whole channel's baseline by about -14 mV at tt,
       while every ``shift_supply_*`` row reads a few uV on the follower.
     - high
     - The pseudo-resistors' bodies and wells are off VDD (well on ``b``, NMOS body on the
       substrate); the buffer sits inside the loop, so its DC shift is corrected by the loop.
     - Project row ``baseline_supply``: bench ``baseline``, the channel's output shift from
       every device's mean current at 1, 10, 100 MHz and 1 GHz, solved through the channel
       near DC, every corner (design notes, section 12). The input pair stands apart: its
       channel's share is the ``shift_supply_*`` rows, its gate current's share is below the
       kit model's resolution (estimated at about 1.5 uV; ``baseline_supply_pair`` in
       ``signoff/pending``).
     - 43.1 / 143.3 / 27.3 uV (tt / ss_cold / ff_hot; row 1000 uV), floor 0.04 to 0.28 uV, met.
   * - **R-2**: at ss_cold the OTA's tail leaves saturation above about 0.67 V of input common
       mode, and the first cut's summing nodes sat at 0.724 V.
     - high
     - The element's drop at ss_cold is 80 mV, so the summing nodes sit at 0.620 V.
     - Project row ``shift_input_high``: bench ``emi_input_high``, the follower's input at
       mid-rail plus 0.1 V, every corner.
     - Input-induced shift 107.4 / 96.9 / 130.4 uV at that level (row 1000 uV), met.
   * - **R-3**: the buffer's gain of 0.962 to 0.972 puts the channel at 38.96 dB at ff,
       70 C, 1.08 V.
     - high
     - Cf and the inverting pseudo-resistor return from the buffer's output ``out``.
     - Rows ``gain``, ``loop_pm`` and ``function``; ``make crossings`` at ff, 70 C, 1.08 V.
     - Gain 39.73 / 39.73 / 39.44 dB; at tt 0.27 dB under 40 dB, inside the 40 +- 0.3 dB target.
   * - **R-4**: a 100 mV step on ``elp`` keeps the output out of a 10 mV band for 3.1 s at tt;
       power-up recovery is not recorded.
     - medium
     - Recovery from power-up and from +-300 mV steps on each lead is a recorded figure at
       ss_cold and tt: ``benches/recovery.sp`` in its own configuration
       (``records/records.toml``), outside CI; the datasheet plots it.
     - ``make recovery`` (ten records, ``jujar/recovery.py`` with ``tests/test_recovery.py``);
       design notes, section 14.
     - Recorded (2026-12-25, extracted OTA and reference): every case returns to within 10 mV
       at tt, the slowest in 21.6 s (+300 mV on ``eln``); at ss_cold -300 mV on ``elp`` and
       +300 mV on ``eln`` do not return (the output stays 491 mV below ``vref``): open, in
       ``signoff/pending`` (``recovery_ss_cold``). No record resolves a 1 mV band.
   * - **Case 1** (second review): the start-up row passes a reference that never starts.
     - high
     - ``startup`` reads a failing ``settle_us`` unless the op at the same corner converged
       inside the live window and the record ends inside that window and within 2 % of the
       op. The dead-state case holds the zero-current state in the initial op and releases it.
     - Bench ``startup``; planted fault ``tests/faults/ref_no_startup.patch`` (``fails =
       "spec:startup"``).
     - The fault is caught at ss_cold only (a patched copy settles in 32 us at tt and 11 us at
       ff_hot, where leakage lifts the loop within the row). ``signoff run --only
       lock,project``: faults 1 of 1 caught; the same in CI.
   * - **Case 2** (second review): the pseudo-resistor rectifies a disturbance on an electrode
       lead.
     - high
     - None: the bias-tracking element saturates, and a saturating element rectifies a 50 mV
       sine; the plan puts this on the RF input filter of the leads, after the specification
       is built. The project's own row ``pr_rectified`` (at most 700 uV, every corner) holds it.
     - Bench ``pr`` (``rect_shift_uv``) and row ``pr_rectified`` at every corner in CI.
     - 23893 / 30609 / 1320 uV with 50 mV peak at 1 MHz. Missed. Open, in ``signoff/pending``.
   * - **Model loads**: the model's supply shift at 100 MHz missed the channel-loaded follower at tt
       by 42 %.
     - high
     - Fixture's reference carries the channel's pseudo-resistors and buffer.
     - Project row ``model_channel_loads``.
     - 1.49 / 0.60 / 6.26 %, met (CI).
   * - **Stated corners**: ``band_low`` also fails at tt, 1.32 V, 70 C and ss, 1.32 V, 0 C;
       the 122 uV baseline bound holds at three corners only.
     - medium
     - Documents name those corners.
     - None here.
     - Open, under ``band_low``.
