jujar_buf: unity-gain follower with the 2 pF sample load, loop gain and phase margin
* The buffer's feedback is inside the cell, so the loop gain comes from the closed-loop
* response of the unity follower: H = v(out)/v(in), L = H / (1 - H), from .ac at the op.
* Liveness first (design review DR-4): the op must converge, the output must sit within 20 mV of
* the input's DC, and the reference current sensed on vbp must lie in the refsense fixture's
* window at the run's temperature; pm_deg and ugf_hz print as failing values (-999) otherwise.
.include ../cells/jujar_ref.spice
.include ../cells/jujar_buf.spice

* supply {vdd} behind 1 ohm
vsup vsup_src 0 dc {vdd}
rsup vsup_src vdd 1
* ammeter for the buffer's own supply current
vibuf vdd vdd_buf dc 0

* bias: the channel's reference; refsense copies I_u from vbp into its ammeter
xref vbp vbn vdd 0 jujar_ref
.include fixtures/refsense.spice
* the live window at this corner and temperature: nodes refsense_lo and refsense_hi of refsense

* input: mid-rail through 50 ohm, ac 1 for the closed-loop response
vin vin_src 0 dc {vdd/2} ac 1
rin vin_src in 50
xdut in out vbn vdd_buf 0 jujar_buf
* sample load: 2 pF cap_cmim (36.5 um x 36.5 um at 1.5 fF/um2)
xcload out 0 cap_cmim w=36.5u l=36.5u

.control
* sentinels: every figure fails unless the analyses below ran and the circuit is live
let vout_v = -999
let voff_mv = -999
let iref_na = -999
let ibuf_ua = -999
let pm_deg = -999
let ugf_hz = -999
let live = 0
let ilo = -999
let ihi = -999
op
* a failed op leaves no vectors: the lets below then fail and the sentinels stand
let vout_v = v(out)
let voff_mv = 1000*(v(out) - v(in))
let iref_na = 1e9*i(vrefsense)
let ibuf_ua = 1e6*i(vibuf)
let ilo = v(refsense_lo)
let ihi = v(refsense_hi)
if abs(voff_mv) < 20
  if iref_na > ilo
    if iref_na < ihi
      let live = 1
    end
  end
end
echo "vout_v = $&vout_v"
echo "voff_mv = $&voff_mv"
echo "iref_na = $&iref_na"
echo "iref_lo_na = $&ilo"
echo "iref_hi_na = $&ihi"
echo "ibuf_ua = $&ibuf_ua"
echo "live = $&live"
ac dec 100 10 1g
let h = v(out)/v(in)
let lg = h/(1 - h)
let lgdb = db(lg)
let lgph = 180 + 180/pi*cph(lg)
* a failed meas keeps its old value: start from values that fail
let f0 = -1
let p0 = -999
meas ac f0 when lgdb=0 fall=1
meas ac p0 find lgph at=f0
if live > 0
  if f0 > 0
    let pm_deg = p0
    let ugf_hz = f0
  end
end
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
.endc
.end
