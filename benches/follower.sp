jujar_ota: loop gain of the OTA as a unity-gain follower at 0.5 V with 1 pF (ota_follower)
* The fixture leaves the OTA's output out and its inverting input fb apart; this deck joins them
* through the loop-break probe and takes the loop gain by Middlebrook's double injection at that
* point: a series voltage (vprobe, + on the forward side fb), then a current into fb (iprobe).
*   Tv = -v(out)/v(fb)                        voltage injected
*   Ti = -i_ret/i_fwd                         current injected; i_ret flows from out into fb,
*                                             i_fwd = i_ret + 1 from fb into the OTA's input
*   T  = (Tv Ti - 1) / (Tv + Ti + 2)          exact for any impedance on either side
* pm_deg is 180 + phase(T) at the first fall of |T| through 1 (ugf_hz).
* The same two injections written out and read by `python3 -m jujar.post loop` gave the same
* pm_deg within 0.001 deg and ugf_hz within 0.03 % (one run at tt, an earlier sizing of the OTA).
* Liveness first (design review DR-4): the op must converge, the reference current sensed on vbp
* must lie in its corner's window and the output must sit within 20 mV of 0.5 V; pm_deg and
* ugf_hz print as failing values (-999) otherwise. The op also prints the OTA's first-stage
* output vo1_v (design review DR-8: >= 0.22 V at ff_hot) and the OTA's own supply current.
.include fixtures/ota_follower.spice

* the break: 0 V at DC, so the follower is closed for the op
vprobe fb out dc 0 ac 1
* the current injection into fb, off in the first run
iprobe 0 fb dc 0 ac 0
* the reference's live window at this corner and temperature (refsense_lo, refsense_hi of
* fixtures/refsense.spice), copied to nodes the control block reads
vwin_lo win_lo refsense_lo dc 0
vwin_hi win_hi refsense_hi dc 0

.control
* sentinels: every figure fails unless the analyses below ran and the circuit is live
let vout_v = -999
let vo1_v = -999
let iref_na = -999
let idd_ua = -999
let pm_deg = -999
let ugf_hz = -999
let live = 0
op
* a failed op leaves no vectors: the lets below then fail and the sentinels stand
let vout_v = v(out)
let vo1_v = v(xota.o1)
let iref_na = 1e9*i(vrefsense)
let idd_ua = 1e6*i(vidd_ota)
let ilo = v(win_lo)
let ihi = v(win_hi)
if abs(vout_v - 0.5) < 0.02
  if iref_na > ilo
    if iref_na < ihi
      let live = 1
    end
  end
end
echo "vout_v = $&vout_v"
echo "vo1_v = $&vo1_v"
echo "iref_na = $&iref_na"
echo "idd_ua = $&idd_ua"
echo "live = $&live"
* first injection: series voltage
ac dec 50 1 1g
let tv = -v(out)/v(fb)
set tvplot = $curplot
* second injection: current into fb
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1 1g
* i(vprobe) flows from fb through the probe to out: the current from out into fb is its negative
let iret = -i(vprobe)
let ti = -iret/(iret + 1)
let tv2 = {$tvplot}.tv
let t = (tv2*ti - 1)/(tv2 + ti + 2)
let tdb = db(t)
let tph = 180 + 180/pi*cph(t)
* a failed meas keeps its old value: start from values that fail
let f0 = -1
let p0 = -999
meas ac f0 when tdb=0 fall=1
meas ac p0 find tph at=f0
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
