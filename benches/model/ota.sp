JUJAR model: OTA block
.include ../fixtures/ota_follower.spice

* loop break, closed at DC
vprobe fb out dc 0 ac 1
iprobe 0 fb dc 0 ac 0
* reference live window
vwin_lo win_lo refsense_lo dc 0
vwin_hi win_hi refsense_hi dc 0

.control
let live = 0
op
let vout_v = v(out)
let vin_v = v(level)
let iref_na = 1e9*i(vrefsense)
if abs(vout_v - vin_v) < 0.02
  if iref_na > v(win_lo)
    if iref_na < v(win_hi)
      let live = 1
    end
  end
end
echo "vout_v = $&vout_v"
echo "iref_na = $&iref_na"
echo "live = $&live"
if live < 1
  echo "dead or out of window at the op: no OTA figures"
  quit 1
end
* input devices' gate current parts at this level
.include gate_parts.spice
* open-loop gain: Middlebrook double injection, beta = 1
ac dec 20 0.1 1g
let tv = -v(out)/v(fb)
set tvplot = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 0.1 1g
let iret = -i(vprobe)
let ti = -iret/(iret + 1)
let tv2 = {$tvplot}.tv
let a = (tv2*ti - 1)/(tv2 + ti + 2)
wrdata ota_gain.txt a
* input-referred noise, loop closed
alter iprobe acmag=0
alter vin acmag=1
noise v(out) vin dec 20 0.1 1g
* the density is the plot before the integrated one
setplot previous
wrdata ota_noise.txt inoise_spectrum
.endc
.end
