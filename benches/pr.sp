JUJAR pseudo-resistor at the summing node's current: drop, incremental resistance, rectified shift
* Part 1, the summing-node current (design review DR-1). jujar_ref + jujar_ota + jujar_nwell as a
* unity-gain follower at {vdd}/2, the channel's operating point: inp is held at {vdd}/2 through
* the 0 V ammeter vamp, inm at out through vamm. inode_pa = -i(vamp) is the current that leaves
* the gate of the input device xp1 and enters the summing node inp (signed); iinm_pa the same for
* xp2 and inm. ishot is the current-noise density into vamp from .noise at 10 Hz, read through the
* noiseless CCVS hsense (A/rtHz): the white floor of the kit model's gate shot noise (ishot_1hz,
* at 1 Hz, also carries the pair's flicker noise through its gate capacitance). isum_pa =
* ishot^2 / (2 q) is the sum of the magnitudes of the gate current's parts that it stands for.
* Liveness: the op converged, the follower's output within 20 mV of {vdd}/2 and the reference
* current (fixtures/refsense.spice) in its corner's window; the rectified shift prints only then.
*
* Part 2, the pseudo-resistor at that current: a copy xprd of jujar_pr from pa to pb ({vdd}/2),
* inode copied into pa by the CCCS fpa. vdrop_mv = v(pa) - v(pb); rinc_gohm from .ac at 1 mHz
* with a 1 A ac current into pa; f_low_hz = 1 / (2 pi rinc Cf), Cf = 2.5 pF.
*
* Part 3, rect_shift_uv: the change of the PR's DC drop when a 50 mV peak, 1 MHz sine lies across
* it at the node's mean current. Three more copies, from v(pa) to pb, are driven with the sine
* added (+amp), subtracted (-amp) and absent. The a side's mean current over whole cycles,
* (I(+amp) + I(-amp))/2 - I(none), is the rectified current di; the capacitive (linear) current
* and its numerical error cancel between +amp and -amp. The shift at a fixed mean current is
* -di * rinc (second order: right while the shift is small against n U_T; a figure of several mV
* is an estimate that says the row is missed, not by how much). rect_signed_uv is signed,
* rect_shift_uv its magnitude.
* Why a direct transient is right at 1 MHz: the copies are driven by voltage, so each inner node
* takes the split that its capacitances (the kit's device and wire capacitances) give it, not a
* split of conductances; its DC level then drifts, by rectification, with its own time constant
* (inner node capacitance over GOhm conductances, hundreds of us here). The run is 2000 cycles and
* di is taken over cycles 1950-2000; it counts only if the window of cycles 1450-1500 agrees
* within 3 % or 2 fA (rect_settled = 1), else the figures print as failing values. A cell whose
* inner nodes settle more slowly than that gets no figure from this deck.
.include ../cells/jujar_ref.spice
.include ../cells/jujar_ota.spice
.include ../cells/jujar_nwell.spice
.include ../cells/jujar_pr.spice

.param amp=50m fdist=1meg

* supply {vdd} behind 1 ohm
vsup vsup_src 0 dc {vdd}
rsup vsup_src vdd 1

* ---- part 1: the OTA pair at the channel's operating point ----
xref vbp vbn vdd 0 jujar_ref
.include fixtures/refsense.spice
vwin_lo win_lo 0 dc {iref_min_na}
vwin_hi win_hi 0 dc {iref_max_na}
vcm cm 0 dc {vdd/2}
vamp cm inp dc 0
vamm out inm dc 0
xota inp inm out vbp nw vdd 0 jujar_ota
xnw nw 0 jujar_nwell
* the follower's 1 pF cap_cmim load
xcl out 0 cap_cmim w=25.8u l=25.8u
* noiseless current sense: v(isense) = i(vamp), 1 V per A (a larger gain makes the Newton
* iteration resolve i(vamp) far below its tolerance: about 60 iterations a time point were seen)
hsense isense 0 vamp 1

* ---- part 2: the pseudo-resistor carrying inode ----
* iac is also the .noise run's input source (its ac current reaches nothing in part 1)
vpb pb 0 dc {vdd/2}
xprd pa pb vdd 0 jujar_pr
fpa 0 pa vamp -1
iac 0 pa dc 0 ac 1

* ---- part 3: the rectified shift ----
* Three copies from the DC level v(pa) to pb: the sine added (+amp), subtracted (-amp), and none.
* Each has a 0 V ammeter at both ends (a side vi*a, b side vi*b). The sources follow v(pa), which
* holds its DC value through the transient.
bpp tpp 0 v = v(pa) + amp*sin(2*pi*fdist*time)
vipa tpp tppa dc 0
xprp tppa tppb vdd 0 jujar_pr
vipb tppb pb dc 0
bpm tpm 0 v = v(pa) - amp*sin(2*pi*fdist*time)
vima tpm tpma dc 0
xprm tpma tpmb vdd 0 jujar_pr
vimb tpmb pb dc 0
bp0 tp0 0 v = v(pa)
vi0a tp0 tp0a dc 0
xpr0 tp0a tp0b vdd 0 jujar_pr
vi0b tp0b pb dc 0

.control
* every vector is made here, before the first analysis, so that it lives in the const plot and
* every later plot reaches it; each figure starts at a value that fails
let rect_shift_uv = -999
let rect_signed_uv = -999
let rect_est_uv = -999
let v0 = 0
let ok = 0
let tol = 0
let dw1 = 0
let dw2 = 0
let dia = 0
let dib = 0
let di_fa = -999
let di_drift_fa = -999
let di_aside_fa = -999
let di_bside_fa = -999
let pa1 = 1
let pb1 = 1
let ma1 = 1
let mb1 = 1
let za1 = 1
let zb1 = 1
let pa2 = 1
let pb2 = 1
let ma2 = 1
let mb2 = 1
let za2 = 1
let zb2 = 1
let inode_pa = -999
let iinm_pa = -999
let ishot = -999
let ishot_1hz = -999
let isum_pa = -999
let vdrop_mv = -999
let rinc_gohm = -999
let f_low_hz = -999
let iref_na = -999
let live = 0
op
let iref_na = 1e9*i(vrefsense)
let voff_mv = 1000*(v(out) - v(cm))
let inode_pa = -1e12*i(vamp)
let iinm_pa = -1e12*i(vamm)
let vdrop_mv = 1000*(v(pa) - v(pb))
let v0 = v(pa)
let ilo = v(win_lo)
let ihi = v(win_hi)
if abs(voff_mv) < 20
  if iref_na > ilo
    if iref_na < ihi
      let live = 1
    end
  end
end
echo "iref_na = $&iref_na"
echo "voff_mv = $&voff_mv"
echo "live = $&live"
noise v(isense) iac lin 2 1 10
setplot noise1
let ishot_1hz = onoise_spectrum[0]
let ishot = onoise_spectrum[1]
if ishot > 0
  let isum_pa = 1e12*ishot^2/(2*1.602e-19)
end
ac lin 1 1m 1m
let rinc_gohm = 1e-9*real(v(pa) - v(pb))
if rinc_gohm > 0
  let f_low_hz = 1/(2*pi*1e9*rinc_gohm*2.5e-12)
end
* ---- rectified shift (see the header) ----
save vipa#branch vipb#branch vima#branch vimb#branch vi0a#branch vi0b#branch
tran 31.25n 2000u 0 31.25n
* a failed measure keeps its old value: each starts from 1 (far above any mean charge here) and
* is tested below
meas tran pa1 integ i(vipa) from=1450u to=1500u
meas tran pb1 integ i(vipb) from=1450u to=1500u
meas tran ma1 integ i(vima) from=1450u to=1500u
meas tran mb1 integ i(vimb) from=1450u to=1500u
meas tran za1 integ i(vi0a) from=1450u to=1500u
meas tran zb1 integ i(vi0b) from=1450u to=1500u
meas tran pa2 integ i(vipa) from=1950u to=2000u
meas tran pb2 integ i(vipb) from=1950u to=2000u
meas tran ma2 integ i(vima) from=1950u to=2000u
meas tran mb2 integ i(vimb) from=1950u to=2000u
meas tran za2 integ i(vi0a) from=1950u to=2000u
meas tran zb2 integ i(vi0b) from=1950u to=2000u
let ok = 1
if abs(pa1) > 1e-6
  let ok = 0
end
if abs(pb1) > 1e-6
  let ok = 0
end
if abs(ma1) > 1e-6
  let ok = 0
end
if abs(mb1) > 1e-6
  let ok = 0
end
if abs(za1) > 1e-6
  let ok = 0
end
if abs(zb1) > 1e-6
  let ok = 0
end
if abs(pa2) > 1e-6
  let ok = 0
end
if abs(pb2) > 1e-6
  let ok = 0
end
if abs(ma2) > 1e-6
  let ok = 0
end
if abs(mb2) > 1e-6
  let ok = 0
end
if abs(za2) > 1e-6
  let ok = 0
end
if abs(zb2) > 1e-6
  let ok = 0
end
* rectified current (A) into the a side in each 50-cycle window: +amp and -amp averaged, less
* the undisturbed copy; the b side's in the last window for the record
let dw1 = ((pa1 + ma1)/2 - za1)/50u
let dw2 = ((pa2 + ma2)/2 - za2)/50u
let dia = ((pa2 + ma2)/2 - za2)/50u
let dib = ((pb2 + mb2)/2 - zb2)/50u
* settled: the a side's rectified current of the two windows, 450 us apart, agrees within 3 %
* or 2 fA (a slower internal node fails this test: its run gives no figure)
let tol = 0.03*abs(dw2) + 2e-15
if abs(dw1 - dw2) > tol
  let ok = 0
end
let di_fa = 1e15*dw2
let di_drift_fa = 1e15*(dw2 - dw1)
let di_aside_fa = 1e15*dia
let di_bside_fa = 1e15*dib
echo "di_fa = $&di_fa"
echo "di_drift_fa = $&di_drift_fa"
echo "di_aside_fa = $&di_aside_fa"
echo "di_bside_fa = $&di_bside_fa"
echo "rect_settled = $&ok"
* the drop's shift at the node's mean current: the rectified current over the incremental
* conductance (second order); a figure only from a complete, settled run of a live circuit
if rinc_gohm > 0
  let rect_est_uv = -1e6*dw2*1e9*rinc_gohm
end
if ok > 0
  if live > 0
    if rinc_gohm > 0
      let rect_signed_uv = rect_est_uv
      let rect_shift_uv = abs(rect_signed_uv)
    end
  end
end
* every figure depends on the live state: a dead or unconverged circuit prints failing values
if live < 1
  let inode_pa = -999
  let iinm_pa = -999
  let vdrop_mv = -999
  let ishot = -999
  let ishot_1hz = -999
  let isum_pa = -999
  let rinc_gohm = -999
  let f_low_hz = -999
  let rect_est_uv = -999
  let rect_shift_uv = -999
  let rect_signed_uv = -999
end
echo "inode_pa = $&inode_pa"
echo "iinm_pa = $&iinm_pa"
echo "vdrop_mv = $&vdrop_mv"
echo "ishot = $&ishot"
echo "ishot_1hz = $&ishot_1hz"
echo "isum_pa = $&isum_pa"
echo "rinc_gohm = $&rinc_gohm"
echo "f_low_hz = $&f_low_hz"
echo "rect_est_uv = $&rect_est_uv"
echo "rect_shift_uv = $&rect_shift_uv"
echo "rect_signed_uv = $&rect_signed_uv"
.endc
.end
