JUJAR reference start-up
.include ../cells/jujar_ref.spice
.include fixtures/refsense.spice

.param ramp_us = 10
.param dead_nodeset = 0
* case: 0 ramp from zero, 1 dead state released
.param dead_start = 0
* supply ramp, 1 ohm
vsup vsupply 0 dc {vdd} pwl(0 {vdd * dead_start} {ramp_us * 1e-6} {vdd})
rsup vsupply vdd 1
* case 1 holds the dead state in the initial op (no uic), released at t = 0
.ic v(vbp)={vdd * dead_start} v(vbn)=0

* device under test
xref vbp vbn vdd 0 jujar_ref

* vbp load: OTA tail and load (13 units) and pseudo-resistor sources (gate area of 6 units)
xldp vbp_load vbp vdd vdd sg13_lv_pmos w=76u l=4u ng=19
vldp vbp_load 0 0
* vbn load: buffer tail (2 units) and pseudo-resistor sinks (gate area of 5 units)
xldn vbn_load vbn 0 0 sg13_lv_nmos w=14u l=4u ng=7
vldn vdd vbn_load 0

* optional nodeset on the dead state
.if (dead_nodeset == 1)
.nodeset v(vbp)={vdd} v(vbn)=0
.endif
* run conditions
.csparam cond_nodeset = {dead_nodeset}
.csparam cond_ramp_us = {ramp_us}

* record and time step
.csparam rec_s = {(ramp_us + 90) * 1e-6}
.csparam tmax_s = {max(50e-9, ramp_us * 1e-6 / 2000)}
.csparam tstep_s = {max(50e-9, ramp_us * 1e-6 / 2000) / 2.5}

.control
echo "ramp_us = $&cond_ramp_us"
echo "dead_nodeset = $&cond_nodeset"
* ---- live op ----
let op_ok = 0
let iop_na = 0
let lo_na = 0
let hi_na = 0
set plot_before = $curplot
op
* a failed op makes no new plot
strcmp op_same $curplot $plot_before
if $op_same ne 0
  let op_ok = 1
  let iop_na = 1e9 * i(vrefsense)
  let lo_na = v(refsense_lo)
  let hi_na = v(refsense_hi)
else
  echo "startup: the operating point did not converge"
end
* op figures kept as variables
set op_ok_v = "$&op_ok"
set iop_v = "$&iop_na"
set lo_v = "$&lo_na"
set hi_v = "$&hi_na"
echo "iref_op_na = $&iop_na"
echo "iref_lo_na = $&lo_na"
echo "iref_hi_na = $&hi_na"

* ---- two power-ups ----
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
  * record for the datasheet
  set wr_singlescale
  wrdata startup_{$case}.txt ii v(vdd)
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
  * 1e6 fails: dead or unsettled
  let settle = 1e6
  if why = 0
    * last sample outside the 2 % band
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
      * interpolated band crossing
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
