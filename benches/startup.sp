JUJAR startup: bias reference from all nodes at 0 through a 10 us supply ramp, sensed on vbp
*
* Prints (figure = number):
*   iref_op_na  the live operating point of this same circuit at {vdd}: liveness figure, it must
*               converge and lie inside the corner's window of the refsense fixture
*   iref_na     sensed reference current at the end of the 100 us record
*   settle_us   time from the start of the ramp until the sensed current stays within 2 % of its
*               final value, where the final value is iref_op_na. It reads 1e6 (a failure far
*               above the row's 50 us) unless the op converged inside the window and iref_na lies
*               inside the window and within 2 % of iref_op_na: a reference that never starts
*               carries a steady leakage current that would otherwise read as settled.
*
* Load on vbp and vbn: a stand-in for the channel's bias devices (9 unit PMOS gates on vbp, 3
* unit NMOS gates on vbn), plus the refsense unit PMOS: 10 unit PMOS gates on vbp in all.

.include ../cells/jujar_ref.spice
.include fixtures/refsense.spice

* supply: ramp 0 -> {vdd} in 10 us through 1 ohm; the op takes the DC value {vdd}
vsup vsupply 0 dc {vdd} pwl(0 0 10u {vdd})
rsup vsupply vdd 1

* device under test
xref vbp vbn vdd 0 jujar_ref

* stand-in for the channel's bias devices on vbp: 9 unit PMOS (OTA tail and second-stage load)
xldp vbp_load vbp vdd vdd sg13_lv_pmos w=36u l=4u ng=9
vldp vbp_load 0 0
* stand-in for the channel's bias devices on vbn: 3 unit NMOS (buffer tail)
xldn vbn_load vbn 0 0 sg13_lv_nmos w=6u l=4u ng=3
vldn vdd vbn_load 0

* the corner's live window of the refsense fixture, for the .control block
.csparam iref_lo = {iref_min_na}
.csparam iref_hi = {iref_max_na}

.control
* ---- 1. live op of the same circuit at this corner ----
let op_ok = 0
let iop_na = 0
set plot_before = $curplot
op
* a converged op makes a new plot; a failed one leaves the current plot as it was
strcmp op_same $curplot $plot_before
if $op_same ne 0
  let op_ok = 1
  let iop_na = 1e9 * i(vrefsense)
else
  echo "startup: the operating point did not converge"
end
* keep the op's figures in variables, which outlive the op's plot
set op_ok_v = "$&op_ok"
set iop_v = "$&iop_na"
echo "iref_op_na = $&iop_na"

* ---- 2. power-up from all nodes at 0 ----
save i(vrefsense) v(vdd) v(vbp)
tran 20n 100u 0 50n uic
let ii = 1e9 * i(vrefsense)
let tv = time
let n = length(ii)
let iend_na = ii[n-1]
echo "iref_na = $&iend_na"

let lo = iref_lo
let hi = iref_hi
let iop = $iop_v
let ok = $op_ok_v
let why = 0
if ok = 0
  let why = 1
  echo "startup: settle_us fails: no converged live op to settle to"
end
if ok = 1
  if iop < lo
    let why = 2
    echo "startup: settle_us fails: live op $&iop nA is below the window"
  end
  if iop > hi
    let why = 2
    echo "startup: settle_us fails: live op $&iop nA is above the window"
  end
end
if iend_na < lo
  let why = 3
  echo "startup: settle_us fails: end of record $&iend_na nA is below the live window (reference dead)"
end
if iend_na > hi
  let why = 3
  echo "startup: settle_us fails: end of record $&iend_na nA is above the live window"
end
if ok = 1
  if abs(iend_na - iop) > 0.02 * iop
    let why = 4
    echo "startup: settle_us fails: end of record is not within 2 % of the live op"
  end
end

let settle_us = 1e6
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
    let settle_us = 0
  else
    * interpolate the band crossing between the last outside sample and the next one
    let d0 = abs(ii[last] - iop) - band
    let d1 = abs(ii[last+1] - iop) - band
    let frac = d0 / (d0 - d1)
    let settle_us = 1e6 * (tv[last] + frac * (tv[last+1] - tv[last]))
  end
end
echo "settle_us = $&settle_us"
.endc
.end
