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
- "CI" is the CI run of 2026-12-24: ``.ci/run`` on a clean clone, which runs ``make test``
  (pytest, then ``signoff run signoff/jujar.toml`` whole). Its verdict was SIGNOFF OPEN.
- "signoff sim B" is ``signoff sim signoff/jujar.toml B`` at the corner named.
- Corners are written tt / ss_cold / ff_hot.
- Every figure is from the schematic: transistors on the kit's models with estimated wire loads.
  Nothing is extracted yet, and the Python model is not built.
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
     - The summing node's current and shot noise are budget lines, measured first (design notes,
       section 1). Cin 250 pF; input pair 200 um / 2 um, the least worst-corner current for its
       area. No fix at ff_hot yet: the analysis shows that no diode-type pseudo-resistor meets
       ``band_low`` there with this pair.
     - Bench ``pr`` (``inode_pa``, ``ishot``, ``isum_pa``, ``vdrop_mv``, ``rinc_gohm``,
       ``f_low_hz``) at every corner in CI; rows ``noise`` and ``band_low``.
     - Node current +3.7 / +3.9 / -55 pA (CI). ``band_low`` missed at ff_hot (19.9 Hz),
       ``noise`` missed at ff_hot (10.4 uVrms). Open, in ``signoff/pending``.
   * - **DR-2**: the follower fixture had no n-well on the tail, so the input-induced shift read
       low.
     - high
     - One fixture, ``benches/fixtures/ota_follower.spice``, holds ``jujar_ref``, ``jujar_ota``
       and ``jujar_nwell`` (the channel's cell and size).
     - Benches ``follower``, ``split`` and the three EMI benches use the fixture; ``pr`` hangs
       the same ``jujar_nwell`` on its own OTA.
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
     - See case 1 below. At ss_cold the channel benches stop as not live: the channel's DC
       state has the output 248 mV above the reference, and ngspice's op does not reach it
       (failure notes). Open for ss_cold.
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
     - ``make emi-resolution`` with the present OTA (7.8 min): every signed shift within its
       allowance. Supply case by at most 0.19 uV; input case 3.41 uV at 1 MHz (-111.5 to
       -114.9, allowance 5.57 uV), 0.71 uV at 10 MHz, 1.13 uV at 100 MHz, 0.33 uV at 1 GHz.
   * - **DR-7**: the averaging window starts before the reference loop's slow tail has settled,
       so the shift reads low.
     - high
     - ``tau_slow`` from a 10 mV supply step with 200 ns edges; windows start at least
       7 ``tau_slow`` after the sine; drift judged between two windows ``tau_slow`` apart.
     - ``jujar/emi.py`` with ``tests/test_emi.py``; every EMI run.
     - ``tau_slow`` 1.12 / 1.62 / 0.92 us; drift at most 0.16 uV in every run, samples included
       (CI).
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
     - ``jujar_channel_open`` in ``cells/jujar_channel.spice`` breaks the loop between
       ``vo_ota`` and ``vo_fb``.
     - Bench ``loop`` (double injection at the break); row ``loop_pm``.
     - 91.5 deg at tt, 91.2 deg at ff_hot (CI); not measured at ss_cold (as DR-4).
   * - **DR-10**: CI run length, 40 minutes to over two hours for the EMI decks as planned.
     - medium
     - Seconds per point measured at tt; windows sized by cycle count (10 / 20 / 50 / 200
       cycles); ``minutes = 10`` on the EMI benches; the resolution check is a make target.
     - The CI run's wall time.
     - One EMI bench at one corner 40 to 105 s; the whole CI run 390 s, ``make test`` 375 s,
       the spec check 332 s.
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
     - None yet: the pseudo-resistor is still the diode chain with its bodies on ``vdd``. The
       element is to be chosen first, with its zero-current resistance and its leakage at
       ff_hot as targets.
     - Row ``band_low`` (bench ``ac``); bench ``pr`` counts the gate current only, not the
       element's own leakage: open.
     - ``band_low`` 19.9 Hz at ff_hot (CI); 2.9 GOhm near zero current at ff_hot (failure
       notes). Open.
   * - **DR-13**: a cascode on the pair's drains cannot reach the gate current's null at every
       corner and supply.
     - medium
     - None yet: the first cut has no drain bias for the null. The drain bias is to follow the
       gate and sit near or below the mirror diode.
     - Open: no bench yet; the part will need its crossings at 1.08 V and 1.32 V.
     - Not built. Open.
   * - **DR-14**: the plan's targets contradicted each other (node current, resistance window,
       Cin area).
     - medium
     - The targets are node current at most 2 pA with Cf 2.5 pF, a resistance window per Cf
       from a tracking bias, and Cin near 250 pF. Not met yet.
     - Bench ``pr`` prints the node current; no row holds the 2 pA target: open.
     - +3.7 / +3.9 / -55 pA (CI), over 2 pA at every corner; Cin 250 pF. Open.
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
     - None yet: the pseudo-resistors' bodies sit on ``vdd`` and the buffer's mirror rides
       VDD. The planned project row on the channel's baseline under the supply disturbance is
       not written.
     - Open: no bench disturbs the whole channel's supply; the follower's rows ``shift_supply_*``
       judge the OTA only.
     - ``shift_supply_*`` 0.24 to 3.96 uV on the follower (CI); the channel's baseline is not
       measured. Open.
   * - **R-2**: at ss_cold the OTA's tail leaves saturation above about 0.67 V of input common
       mode, and the channel's summing nodes sit at 0.724 V there; the 1 MHz input-induced
       shift reads 508 uV at 0.75 V.
     - high
     - None yet: the pseudo-resistors' drop still lifts the summing nodes (281 mV in ``pr`` at
       ss_cold). The planned project row that runs the input case at the highest
       summing-node level is not written.
     - Open: ``emi_input`` runs at 0.5 V only (``signoff/pending``, row
       ``pr_bench_common_mode``).
     - ``emi_input`` 93.6 uV at ss_cold, at 0.5 V (CI). Open.
   * - **R-3**: the buffer's gain of 0.962 to 0.972 puts the channel at 38.96 dB at ff,
       70 C, 1.08 V, below the 39 dB row.
     - high
     - None yet: the buffer sits outside the loop. Cf and the pseudo-resistor are to return
       from the buffer's output.
     - Open: bench ``ac`` at that crossing (outside the CI corners), and ``loop`` with the
       break between ``out`` and ``fb``, once the buffer is inside the loop.
     - Buffer outside the loop. ``gain`` 39.49 / 39.33 dB at tt / ff_hot (CI); the crossing is
       not run. Open.
   * - **R-4**: a 100 mV step on ``elp`` keeps the output out of a 10 mV band for 3.1 s at tt;
       power-up recovery is not recorded.
     - medium
     - None yet: recovery from power-up and from +-300 mV steps on each lead is to be a
       recorded datasheet figure at each corner.
     - Open: no bench records recovery.
     - Not recorded. Open.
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
     - None yet: a gate bias that tracks the node current is the direction (failure notes).
       The project's own row ``pr_rectified`` (at most 700 uV, every corner) holds it.
     - Bench ``pr`` (``rect_shift_uv``) and row ``pr_rectified`` at every corner in CI.
     - The diode-chain pseudo-resistor shifts its drop by 17303 / 20704 / 11212 uV with 50 mV
       peak at 1 MHz (CI). Missed. Open, in ``signoff/pending``.
