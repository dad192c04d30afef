JUJAR buffer loop gain
.include ../cells/jujar_ref.spice
.include ../cells/jujar_buf.spice

* supply, 1 ohm
vsup vsup_src 0 dc {vdd}
rsup vsup_src vdd 1
* buffer supply ammeter
vibuf vdd vdd_buf dc 0

* bias reference and its sense
xref vbp vbn vdd 0 jujar_ref
.include fixtures/refsense.spice

* input, mid-rail, 50 ohm
vin vin_src 0 dc {vdd/2} ac 1
rin vin_src in 50
xdut in out vbn vdd_buf 0 jujar_buf
* sample load, 2 pF at 1.5 fF/um2
xcload out 0 cap_cmim w=36.5u l=36.5u

.control
* failing sentinels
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
* a failed op leaves no vectors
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
* loop gain from the closed-loop response
let lg = h/(1 - h)
let lgdb = db(lg)
let lgph = 180 + 180/pi*cph(lg)
* a failed meas keeps its old value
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
