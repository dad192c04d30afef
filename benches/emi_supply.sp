JUJAR emi_supply: rectified DC shift of the OTA follower with a sine on its supply
* The OTA follower (fixtures/ota_follower.spice) at 0.5 V with its 1 pF load. The supply pin is
* fed by {vdd} plus a sine EMF of {dvdd} peak through 50 ohm, with no decoupling on chip (the
* architecture, section Benches). jujar/emi.py reads the files written here and prints the
* figures (shifts, drifts, PSRR).
*
* Runs, all from the op:
*   op       liveness (design review DR-4): the follower's output within 20 mV of 0.5 V and the
*            reference current sensed on vbp inside its corner's window; nothing else runs
*            otherwise, so every figure fails. live.txt: vout (V), iref (nA), window low and
*            high (nA), one a line.
*   step     a 10 mV supply step at 1 us (200 ns edges, so that capacitive kicks do not mask the
*            slow tail) for tau_slow, the slower decay of out and of the sensed reference current
*            (DR-7). step.txt: t, v(out), i(vrefsense).
*   1 MHz, 10 MHz, 100 MHz, 1 GHz: at zero amplitude, then disturbed, with the same tstep, tmax,
*            tstart and options (DR-6). emi_TAG_0.txt and emi_TAG_a.txt: t, v(out), v(vdd) (the
*            chip's supply pin) from tstart to the end.
* Record length: the judged windows (whole cycles, counted as in jujar/emi.py) end at the
* record's end; the earlier of the two lies tau_slow before the later one and must start at least
* 7 tau_slow after the sine. The deck takes tau_slow from its own step run (the same 1/e to 1/e^3
* rule as jujar/measure.decay_time) and runs each frequency to 12 tau + the window + two cycles,
* so the earlier window starts near 11 tau. jujar/emi.py measures tau again (six e-folds; in
* scratch runs of other OTA sizings it read up to 1.9 times this estimate, where `out` crosses
* its final value after the step) and fails the run when a window starts before 7 of its tau:
* 12 tau allows 1.5 times the estimate (8.5 tau allowed 1.06). A tau_slow above 3 us stops the
* run (DR-10: the 1 GHz runs' point count grows with it).
* Time step, fixed: tmax = period / 20 at 1, 10 and 100 MHz and period / 10 at 1 GHz, where the
* runs cost the most points (DR-10). The parameter emi_fine=1 halves every tmax and sets
* reltol=1e-5: the resolution check of design review DR-6, run outside CI.
*
* Sources: every transient below sets both of the fixture's sine sources in full with alter
* (offset, peak, frequency, no delay), so that the runs do not depend on the fixture's own sine
* values, and the zero-amplitude and disturbed runs differ only in the peak:
* vsup = vdd + amplitude * sin, vin = 0.5 V + 0 * sin.
.include fixtures/ota_follower.spice
* disturbance: 50 mV peak on the supply EMF (read back through vamp in .control)
.param dvdd=50m
vamp amp 0 dc {dvdd}
* resolution check (DR-6): 0 in CI
.param emi_fine=0
vfine fine 0 dc {emi_fine}
* unity-gain follower: the output drives the inverting input directly
vfb out fb dc 0
* the reference's live window at this corner and temperature (refsense_lo, refsense_hi of
* fixtures/refsense.spice), copied to nodes the control block reads
vwin_lo win_lo refsense_lo dc 0
vwin_hi win_hi refsense_hi dc 0

.control
set wr_singlescale
* sentinels: liveness fails unless the op ran and the circuit is live
let vout_v = -999
let voff_mv = -999
let iref_na = -999
let live = 0
op
* a failed op leaves no vectors: the lets below then fail and the sentinels stand
let vout_v = v(out)
let voff_mv = 1000*(v(out) - 0.5)
let iref_na = 1e9*i(vrefsense)
let ilo = v(win_lo)
let ihi = v(win_hi)
let vddv = v(vsup_src)
let ampv = v(amp)
let finev = v(fine)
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
echo "live = $&live"
if live < 1
  echo "dead or out of window at the op: no EMI runs"
  quit 1
end
echo "$&vout_v" > live.txt
echo "$&iref_na" >> live.txt
echo "$&ilo" >> live.txt
echo "$&ihi" >> live.txt
set vddv = "$&vddv"
set ampv = "$&ampv"
set finev = "$&finev"

* ---- step: tau_slow ----
let vstep = $vddv + 0.01
alter @vin[sin] = [ 0.5 0 1e6 0 ]
alter @vsup[pulse] = [ $vddv $&vstep 1u 200n 200n 1 2 ]
save out vrefsense#branch
tran 10n 20u 0 10n
* a transient that stopped early fails the run
let tend = time[length(time)-1]
if tend < 19.99u
  echo "the step run stopped early: no EMI runs"
  quit 1
end
wrdata step.txt v(out) i(vrefsense)
* tau of each decay as jujar/measure.decay_time: half the time from 1/e to 1/e^3 of the largest
* excursion from the final value after the step; a failed measure keeps its sentinel
let tau_est = -1
let oend = v(out)[length(v(out))-1]
let iend = i(vrefsense)[length(i(vrefsense))-1]
let odev = abs(v(out) - oend)
let idev = abs(i(vrefsense) - iend)
let opk = -1
let ipk = -1
meas tran opk max odev from=1u
meas tran ipk max idev from=1u
let olv1 = opk/exp(1)
let olv3 = opk/exp(3)
let ilv1 = ipk/exp(1)
let ilv3 = ipk/exp(3)
let ot1 = -1
let ot3 = -1
let it1 = -1
let it3 = -1
meas tran ot1 when odev=$&olv1 cross=LAST
meas tran ot3 when odev=$&olv3 cross=LAST
meas tran it1 when idev=$&ilv1 cross=LAST
meas tran it3 when idev=$&ilv3 cross=LAST
if opk > 0
  if ipk > 0
    if ot1 > 1u
      if it1 > 1u
        if ot3 > ot1
          if it3 > it1
            let tau_est = (ot3 - ot1)/2
            if (it3 - it1)/2 > tau_est
              let tau_est = (it3 - it1)/2
            end
          end
        end
      end
    end
  end
end
let tau_est_us = 1e6*tau_est
echo "tau_est_us = $&tau_est_us"
if tau_est <= 0
  echo "tau_slow not measured: no EMI runs"
  quit 1
end
if tau_est > 3u
  echo "tau_slow above 3 us: no EMI runs"
  quit 1
end
set tau = "$&tau_est"
destroy all

* ---- the four frequencies: zero amplitude, then disturbed ----
* frequencies, points per cycle (tmax = period / ppc) and window cycles, in the order of the tags
* below; cycles as jujar/emi.py (EMI_FREQS, EMI_WINDOW_CYCLES). After destroy these vectors sit
* in the const plot, which destroy leaves alone.
let freqs = vector(4)
let freqs[0] = 1e6
let freqs[1] = 1e7
let freqs[2] = 1e8
let freqs[3] = 1e9
let ppc = vector(4)
let ppc[0] = 20
let ppc[1] = 20
let ppc[2] = 20
let ppc[3] = 10
let ncyc = vector(4)
let ncyc[0] = 10
let ncyc[1] = 20
let ncyc[2] = 50
let ncyc[3] = 200
if $finev > 0.5
  let ppc = 2*ppc
  option reltol=1e-5
  echo "resolution check: tmax halved, reltol=1e-5"
end
let k = 0
foreach tag 1meg 10meg 100meg 1g
  let fq = freqs[k]
  let per = 1/fq
  let tmx = per/ppc[k]
  * record: 12 tau, the window, two more cycles (the tau gap's rounding and a spare)
  let tstop = per*ceil((12*$tau + ncyc[k]*per)/per + 2)
  * write only the part the windows can use: from 6 tau on
  let tstart = per*floor(6*$tau/per)
  set fq = "$&fq"
  set tmx = "$&tmx"
  set tstop = "$&tstop"
  set tstart = "$&tstart"
  save out vdd
  alter @vin[sin] = [ 0.5 0 $fq 0 ]
  alter @vsup[sin] = [ $vddv 0 $fq 0 ]
  tran $tmx $tstop $tstart $tmx
  let tend = time[length(time)-1]
  if tend < 0.999999*$tstop
    echo "the $tag run stopped early: no figures"
    quit 1
  end
  wrdata emi_{$tag}_0.txt v(out) v(vdd)
  destroy all
  alter @vsup[sin] = [ $vddv $ampv $fq 0 ]
  tran $tmx $tstop $tstart $tmx
  let tend = time[length(time)-1]
  if tend < 0.999999*$tstop
    echo "the $tag run stopped early: no figures"
    quit 1
  end
  wrdata emi_{$tag}_a.txt v(out) v(vdd)
  destroy all
  let k = k + 1
end
.endc
.end
