JUJAR input disturbance split
.include fixtures/ota_follower.spice

* unity feedback
vfb fb out dc 0
* reference live window
vwin_lo win_lo refsense_lo dc 0
vwin_hi win_hi refsense_hi dc 0

.control
* failing sentinels
let vout_v = -999
let iref_na = -999
let split_10meg_pct = -999
let split_100meg_pct = -999
let split_1g_pct = -999
let shift_est_10meg_uv = -999
let shift_est_100meg_uv = -999
let shift_est_1g_uv = -999
let live = 0
op
let vout_v = v(out)
let iref_na = 1e9*i(vrefsense)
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
echo "iref_na = $&iref_na"
echo "live = $&live"
* ac 1 on the input EMF
alter vin acmag=1
ac dec 50 1meg 1g
* split in %: |Vgs1|^2 - |Vgs2|^2 against a 1 V EMF
let a = 100*(mag(v(xota.g1) - v(nw))^2 - mag(v(xota.g2) - v(nw))^2)
* a failed meas keeps its old value
let a10 = -999
let a100 = -999
let a1g = -999
meas ac a10 find a at=10meg
meas ac a100 find a at=100meg
meas ac a1g find a at=1g
if live > 0
  if a10 > -999
    let split_10meg_pct = a10
    * shift estimate: 18.5 mV times the split
    let shift_est_10meg_uv = 185*abs(a10)
  end
  if a100 > -999
    let split_100meg_pct = a100
    let shift_est_100meg_uv = 185*abs(a100)
  end
  if a1g > -999
    let split_1g_pct = a1g
    let shift_est_1g_uv = 185*abs(a1g)
  end
end
echo "split_10meg_pct = $&split_10meg_pct"
echo "split_100meg_pct = $&split_100meg_pct"
echo "split_1g_pct = $&split_1g_pct"
echo "shift_est_10meg_uv = $&shift_est_10meg_uv"
echo "shift_est_100meg_uv = $&shift_est_100meg_uv"
echo "shift_est_1g_uv = $&shift_est_1g_uv"
.endc
.end
