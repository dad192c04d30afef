JUJAR pseudo-resistor at the summing node's current
.include ../cells/jujar_ref.spice
.include ../cells/jujar_ota.spice
.include ../cells/jujar_pr.spice
.include ../cells/jujar_nwell.spice

.param amp=50m fdist=1meg

* supply
vsup vsup_src 0 dc {vdd}
rsup vsup_src vdd 1

* part 1: OTA follower whose input is held by a copy, as the channel's non-inverting node
xref vbp vbn vdd 0 jujar_ref
.include fixtures/refsense.spice
vwin_lo win_lo 0 dc {iref_min_na}
vwin_hi win_hi 0 dc {iref_max_na}
xprn pn pb vbp vbn vdd 0 jujar_pr
vamp pn inp dc 0
vamm out inm dc 0
xota inp inm out vbp nw vdd 0 jujar_ota
xnw nw 0 jujar_nwell
xcl out 0 cap_cmim w=25.8u l=25.8u

* part 2: a copy carrying the node current, b at the mid-rail
vpb pb 0 dc {vdd/2}
xprd pa pb vbp vbn vdd 0 jujar_pr
fpa 0 pa vamp -1
iac 0 pa dc 0 ac 1
* junction leakage: a copy with both ends at the node level
bla la 0 v = v(inp)
vlb la lb dc 0
xprl la lb vbp vbn vdd 0 jujar_pr

* part 3: copies with the sine added, subtracted and absent
bpp tpp 0 v = v(pa) + amp*sin(2*pi*fdist*time)
vipa tpp tppa dc 0
xprp tppa tppb vbp vbn vdd 0 jujar_pr
vipb tppb pb dc 0
bpm tpm 0 v = v(pa) - amp*sin(2*pi*fdist*time)
vima tpm tpma dc 0
xprm tpma tpmb vbp vbn vdd 0 jujar_pr
vimb tpmb pb dc 0
bp0 tp0 0 v = v(pa)
vi0a tp0 tp0a dc 0
xpr0 tp0a tp0b vbp vbn vdd 0 jujar_pr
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
let vdrop_mv = -999
let rinc_gohm = -999
let f_low_hz = -999
let iref_na = -999
let live = 0
let vnode_v = -999
let ileak_pa = -999
op
let vnode_v = v(inp)
echo "vnode_v = $&vnode_v"
let ileak_pa = -1e12*i(bla) - 1e12*i(vlb)
let iref_na = 1e9*i(vrefsense)
let voff_mv = 1000*(v(out) - v(inp))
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
ac lin 1 1m 1m
let rinc_gohm = 1e-9*real(v(pa) - v(pb))
if rinc_gohm > 0
  let f_low_hz = 1/(2*pi*1e9*rinc_gohm*5e-12)
end
* ---- rectified shift: 2000 cycles, judged over the last 50 ----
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
  let ileak_pa = -999
  let iinm_pa = -999
  let vdrop_mv = -999
  let rinc_gohm = -999
  let f_low_hz = -999
  let rect_est_uv = -999
  let rect_shift_uv = -999
  let rect_signed_uv = -999
end
echo "inode_pa = $&inode_pa"
echo "ileak_pa = $&ileak_pa"
echo "iinm_pa = $&iinm_pa"
echo "vdrop_mv = $&vdrop_mv"
echo "rinc_gohm = $&rinc_gohm"
echo "f_low_hz = $&f_low_hz"
echo "rect_est_uv = $&rect_est_uv"
echo "rect_shift_uv = $&rect_shift_uv"
echo "rect_signed_uv = $&rect_signed_uv"
.endc
.end
