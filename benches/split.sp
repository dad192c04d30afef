jujar_ota: split of an input disturbance across the input pair (design review DR-3)
* The follower fixture, closed (out tied to fb), with ac 1 on the input EMF (in series with the
* 0.5 V source, behind 50 ohm). Above the loop band the follower no longer holds fb at inp: the
* disturbance divides between the two gate-to-tail capacitances (about 0.9 pF a side) and the
* tail-to-ground capacitance (well junction, tail device).
*
* The figure: a = (|v(g1) - v(nw)|^2 - |v(g2) - v(nw)|^2) / |e|^2, with g1, g2 the gates of the
* pair (inside the OTA) and e the EMF (1 V ac). Why this one: the pair's second-order term turns
* a gate-source phasor V into a DC drain current (1/4) I'' |V|^2 per device, so the DC
* difference current that the mirror passes on, and thus the rectified input offset, goes as
* |V_gs1|^2 - |V_gs2|^2. With a tail capacitance c to ground and gate-to-tail C a side, a is
* c/(2C + c) times the gate swing squared: a counts both the split's asymmetry and any cut of
* the gate swing. In weak inversion the offset is (E^2/(4 n U_T)) a: with E = 50 mV peak and
* n U_T about 34 mV, about 18.5 mV times a (design review DR-3). shift_est_uv prints that estimate;
* the transient benches (emi_input) measure the shift itself. One transient of this fixture at
* tt, 10 MHz, 50 mV peak (tmax 1 ns, reltol 1e-4, mean over 10-15 us and 15-20 us against a
* zero-amplitude run) read -1826 uV with the OTA's gate resistors removed (estimate 1800 uV)
* and -233 uV with them (estimate 208 uV); at 100 MHz (tmax 0.1 ns) with them, -10 uV (estimate
* 7 uV).
* Liveness first (design review DR-4): the op must converge, the reference current must lie in
* its corner's window and the follower's output within 20 mV of 0.5 V; the figures print as
* failing values (-999) otherwise.
.include fixtures/ota_follower.spice

* the follower's feedback: out to the inverting input
vfb fb out dc 0
* the reference's live window at this corner and temperature (refsense_lo, refsense_hi of
* fixtures/refsense.spice), copied to nodes the control block reads
vwin_lo win_lo refsense_lo dc 0
vwin_hi win_hi refsense_hi dc 0

.control
* sentinels: every figure fails unless the analyses below ran and the circuit is live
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
alter vin acmag=1
ac dec 50 1meg 1g
* the EMF is 1 V: the squares of the gate-source phasors are already relative to it
let a = 100*(mag(v(xota.g1) - v(nw))^2 - mag(v(xota.g2) - v(nw))^2)
* a failed meas keeps its old value: start from values that fail
let a10 = -999
let a100 = -999
let a1g = -999
meas ac a10 find a at=10meg
meas ac a100 find a at=100meg
meas ac a1g find a at=1g
if live > 0
  if a10 > -999
    let split_10meg_pct = a10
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
