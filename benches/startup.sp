JUJAR startup: bias reference power-up, ramp from 0 and dead state released, sensed on vbp
*
* Two power-up cases, each recorded to 90 us past the end of the ramp (100 us by default):
*   case 0  the specification's case: the supply ramps from 0 to {vdd}, every node starting at 0
*           (uic). The PMOS gates start at 0 V, so this case can start a beta multiplier without
*           any help from its start-up.
*   case 1  the dead state: the supply is at {vdd} throughout; the initial op holds vbp at the
*           supply and vbn at ground (the zero-current state, .ic without uic), and the hold is
*           released at t = 0. Only the start-up (or, slowly, leakage) lifts the loop out of it.
*
* Prints (figure = number):
*   iref_op_na  the live operating point of this same circuit at {vdd}: liveness figure, it must
*               converge and lie inside the live window
*   iref_lo_na, iref_hi_na  the live window at this corner and temperature (refsense fixture)
*   iref_na, iref_dead_na   sensed reference current at the end of the record, cases 0 and 1
*   settle_ramp_us, settle_dead_us  time from t = 0 (the start of the ramp in case 0, the release
*               in case 1) until the sensed current stays within 2 % of its final value, where
*               the final value is iref_op_na. Each reads 1e6 (a failure far above the row's
*               50 us) unless the op converged inside the window and that case's end-of-record
*               current lies inside the window and within 2 % of iref_op_na: a reference that
*               never starts carries a steady leakage current that would otherwise read as settled.
*   settle_us   the later of the two: the reference must settle from either initial state.
*
* The live window is the refsense fixture's window at the run's temperature (nodes refsense_lo,
* refsense_hi, read after the op).
*
* Load on vbp and vbn: a stand-in for the channel's bias devices (13 unit PMOS gates on vbp, 3
* unit NMOS gates on vbn), plus the refsense unit PMOS: 14 unit PMOS gates on vbp in all.
*
* Parameters (defaults give the specification's case; `signoff sim ... --at NAME=VALUE` sets them):
*   ramp_us       supply ramp time, 0 -> {vdd} (default 10); the record runs 90 us past the ramp
*   dead_nodeset  1 puts a .nodeset on the dead state (vbp at {vdd}, vbn at 0) before the op, to
*                 show that the op leaves it (default 0: no nodeset)

.include ../cells/jujar_ref.spice
.include fixtures/refsense.spice

.param ramp_us = 10
.param dead_nodeset = 0
* power-up case, set by the .control block: 0 = ramp from all nodes at 0, 1 = dead state
* released at the full supply
.param dead_start = 0
* supply: ramp 0 -> {vdd} in {ramp_us} through 1 ohm (case 1: {vdd} throughout); the op takes
* the DC value {vdd}
vsup vsupply 0 dc {vdd} pwl(0 {vdd * dead_start} {ramp_us * 1e-6} {vdd})
rsup vsupply vdd 1
* initial state of the transients. Case 0 (uic): all nodes at 0. Case 1 (no uic): the initial
* op is solved with the beta multiplier held in its zero-current state, vbp at the supply and vbn
* at ground, and the hold is released at t = 0; every other node, the start-up's included, starts
* from that op, so the start-up sees the dead state as it would sense it in DC
.ic v(vbp)={vdd * dead_start} v(vbn)=0

* device under test
xref vbp vbn vdd 0 jujar_ref

* stand-in for the channel's bias devices on vbp: 13 unit PMOS (OTA tail 5 and second-stage load 8)
xldp vbp_load vbp vdd vdd sg13_lv_pmos w=76u l=4u ng=19
vldp vbp_load 0 0
* stand-in for the channel's bias devices on vbn: 3 unit NMOS (buffer tail)
xldn vbn_load vbn 0 0 sg13_lv_nmos w=14u l=4u ng=7
vldn vdd vbn_load 0

* the dead state of the beta multiplier: no current, so vbp sits at the supply and vbn at ground
.if (dead_nodeset == 1)
.nodeset v(vbp)={vdd} v(vbn)=0
.endif
* the conditions of this run, printed with its figures
.csparam cond_nodeset = {dead_nodeset}
.csparam cond_ramp_us = {ramp_us}

* record: 90 us past the end of the ramp; step at most 50 ns, or 1/2000 of a long ramp
.csparam rec_s = {(ramp_us + 90) * 1e-6}
.csparam tmax_s = {max(50e-9, ramp_us * 1e-6 / 2000)}
.csparam tstep_s = {max(50e-9, ramp_us * 1e-6 / 2000) / 2.5}

.control
echo "ramp_us = $&cond_ramp_us"
echo "dead_nodeset = $&cond_nodeset"
* ---- 1. live op of the same circuit at this corner ----
let op_ok = 0
let iop_na = 0
let lo_na = 0
let hi_na = 0
set plot_before = $curplot
op
* a converged op makes a new plot; a failed one leaves the current plot as it was
strcmp op_same $curplot $plot_before
if $op_same ne 0
  let op_ok = 1
  let iop_na = 1e9 * i(vrefsense)
  let lo_na = v(refsense_lo)
  let hi_na = v(refsense_hi)
else
  echo "startup: the operating point did not converge"
end
* keep the op's figures in variables, which outlive the op's plot
set op_ok_v = "$&op_ok"
set iop_v = "$&iop_na"
set lo_v = "$&lo_na"
set hi_v = "$&hi_na"
echo "iref_op_na = $&iop_na"
echo "iref_lo_na = $&lo_na"
echo "iref_hi_na = $&hi_na"

* ---- 2. two power-ups: case 0, the ramp from all nodes at 0 (the specification's case);
* ----    case 1, the dead state released at the full supply ----
let ok = $op_ok_v
let iop = $iop_v
let lo = $lo_v
let hi = $hi_v
let why_op = 0
if ok = 0
  let why_op = 1
  echo "startup: settle_us fails: no converged live op to settle to"
end
if ok = 1
  if iop < lo
    let why_op = 2
    echo "startup: settle_us fails: live op $&iop nA is below the window"
  end
  if iop > hi
    let why_op = 2
    echo "startup: settle_us fails: live op $&iop nA is above the window"
  end
end
set why_op_v = "$&why_op"

foreach case 0 1
  alterparam dead_start = $case
  reset
  save i(vrefsense) v(vdd) v(vbp)
  let c = $case
  if c = 0
    tran $&tstep_s $&rec_s 0 $&tmax_s uic
  else
    tran $&tstep_s $&rec_s 0 $&tmax_s
  end
  let ii = 1e9 * i(vrefsense)
  let tv = time
  let n = length(ii)
  let iend_na = ii[n-1]
  let lo = $lo_v
  let hi = $hi_v
  let iop = $iop_v
  let ok = $op_ok_v
  let why = $why_op_v
  if iend_na < lo
    let why = 3
    echo "startup: case $case fails: end of record $&iend_na nA is below the live window (reference dead)"
  end
  if iend_na > hi
    let why = 3
    echo "startup: case $case fails: end of record $&iend_na nA is above the live window"
  end
  if ok = 1
    if abs(iend_na - iop) > 0.02 * iop
      let why = 4
      echo "startup: case $case fails: end of record is not within 2 % of the live op"
    end
  end
  let settle = 1e6
  if why = 0
    * last sample outside the 2 % band, searched back from the end of the record
    let band = 0.02 * iop
    let k = n - 1
    let last = -1
    while k >= 0
      if abs(ii[k] - iop) > band
        let last = k
        break
      end
      let k = k - 1
    end
    if last < 0
      let settle = 0
    else
      * interpolate the band crossing between the last outside sample and the next one
      let d0 = abs(ii[last] - iop) - band
      let d1 = abs(ii[last+1] - iop) - band
      let frac = d0 / (d0 - d1)
      let settle = 1e6 * (tv[last] + frac * (tv[last+1] - tv[last]))
    end
  end
  set settle_$case = "$&settle"
  set iend_$case = "$&iend_na"
end

let settle_ramp_us = $settle_0
let settle_dead_us = $settle_1
let iref_na = $iend_0
let iref_dead_na = $iend_1
let settle_us = settle_ramp_us
if settle_dead_us > settle_us
  let settle_us = settle_dead_us
end
echo "iref_na = $&iref_na"
echo "iref_dead_na = $&iref_dead_na"
echo "settle_ramp_us = $&settle_ramp_us"
echo "settle_dead_us = $&settle_dead_us"
echo "settle_us = $&settle_us"
.endc
.end
