JUJAR follower loop gain
.include fixtures/ota_follower.spice

* loop break, closed at DC
vprobe fb out dc 0 ac 1
* current injection, off first
iprobe 0 fb dc 0 ac 0
* reference live window
vwin_lo win_lo refsense_lo dc 0
vwin_hi win_hi refsense_hi dc 0

.control
* failing sentinels
let vout_v = -999
let vo1_v = -999
let iref_na = -999
let idd_ua = -999
let pm_deg = -999
let ugf_hz = -999
let live = 0
op
* a failed op leaves no vectors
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
* voltage injection
ac dec 50 1 1g
let tv = -v(out)/v(fb)
set tvplot = $curplot
* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1 1g
* return current: -i(vprobe)
let iret = -i(vprobe)
let ti = -iret/(iret + 1)
let tv2 = {$tvplot}.tv
* Middlebrook double injection
let t = (tv2*ti - 1)/(tv2 + ti + 2)
let tdb = db(t)
let tph = 180 + 180/pi*cph(t)
* a failed meas keeps its old value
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
